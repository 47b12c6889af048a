# cmldiv2 sizing script

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set script [file join $root sizing cmldiv2.tcl]
set check [file join $root sizing check.tcl]
set table [file join $root sizing nmos_table.txt]
set netlist [file join $root build sch cmldiv2.spice]
set work [file join $root build test sizing]
file delete -force $work
file mkdir $work

set figure_names {
    itail_ua vdd_v vicm_v clock_mvpp cload_ff load_ohm swing_mvpp vocm_v
    headroom_swing_mvpp finger_um finger_tolerance_um
    sense_w_um sense_fingers sense_gain sense_on_vds_v sense_on_vdsat95_v
    latch_w_um latch_fingers latch_gain latch_ratio latch_on_vds_v latch_on_vdsat95_v
    pair_source_v clock_w_um clock_fingers clock_steered tail_node_v clock_vds_v
    tail_w_um tail_units tail_fingers ibias_ua tail_l_um tail_vdsat95_v node_cap_ff f_free_ghz rules_broken
}

# Read and write a whole file
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Run a Tcl script with arguments, return {exit stdout stderr}
proc run_tcl {what path args} {
    global work
    puts "sizing: $what $args"
    set out [file join $work stdout.txt]
    set err [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $path {*}$args >$out 2>$err </dev/null}]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {error "$what did not run: $::errorCode"}
        set code [lindex $::errorCode 2]
    }
    return [list $code [slurp $out] [slurp $err]]
}

# Run the sizing script or its check
proc run_sizing {args} {
    return [run_tcl cmldiv2.tcl $::script {*}$args]
}

proc run_check {args} {
    return [run_tcl check.tcl $::check {*}$args]
}

# Return the figures of a run that must have succeeded, as a dict
# A figure that is not a plain number, or printed twice, is an error.
proc figures {run} {
    lassign $run code out err
    if {$code} {error "cmldiv2.tcl exited $code: $err"}
    set result [dict create]
    foreach line [split $out \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {error "unparsed line: $line"}
        if {![string is double -strict $value]} {error "figure $name is not a number: $value"}
        if {[dict exists $result $name]} {error "figure $name printed twice"}
        dict set result $name $value
    }
    return $result
}

# Return {exit first-stderr-line stdout} of a run that must refuse
proc refusal {run} {
    lassign $run code out err
    return [list $code [lindex [split [string trim $err] \n] 0] $out]
}

# Write a copy of the table with its lines passed through command
proc table_copy {name command} {
    global table work
    set lines [split [slurp $table] \n]
    set path [file join $work $name]
    spit $path [join [{*}$command $lines] \n]
    return $path
}

# Return the 1-based number of the first line that matches pattern
proc line_of {lines pattern} {
    set n 0
    foreach line $lines {
        incr n
        if {[regexp $pattern $line]} {return $n}
    }
    error "no line matches $pattern"
}

# Load a script's procedures into a fresh interpreter
proc procedures {path} {
    set child [interp create]
    $child eval [list source $path]
    return $child
}

# Default point

set default [figures [run_sizing]]

test default-figures {the default point prints every figure, each once} -body {
    lsort [dict keys $default]
} -result [lsort $figure_names]

test default-schematic {the default point gives the schematic's widths} -body {
    dict with default {}
    list $sense_w_um $latch_w_um $latch_ratio $clock_w_um $tail_w_um $tail_l_um
} -result {14 14 1.000 28 21 0.3}

test default-fingers {the default point gives the schematic's fingers and mirror units} -body {
    dict with default {}
    list $finger_um $finger_tolerance_um $sense_fingers $latch_fingers $clock_fingers \
        $tail_units $tail_fingers $ibias_ua
} -result {4 0.5 4 4 8 3 6 75}

test default-load {load_ohm equals swing / (2 itail)} -body {
    expr {abs([dict get $default load_ohm] - 0.84 / (2 * 225e-6)) < 0.05}
} -result 1

test default-vocm {vocm_v equals vdd - itail R / 2} -body {
    expr {abs([dict get $default vocm_v] - (1.08 - 0.84 / 4)) < 1e-4}
} -result 1

test default-gains {the sense pair reaches 1.55 and the latch pair 1.63} -body {
    list [expr {[dict get $default sense_gain] >= 1.55}] [expr {[dict get $default latch_gain] >= 1.63}]
} -result {1 1}

test default-tail {the tail's saturation edge sits at least the margin below the tail node} -body {
    expr {[dict get $default tail_vdsat95_v] <= [dict get $default tail_node_v] - 0.06}
} -result 1

test default-clock {the clock pair holds the tail node at 0.29 V and steers 0.65 at the clock's peak} -body {
    dict with default {}
    list [expr {$tail_node_v >= 0.29}] [expr {$clock_steered >= 0.65}] [expr {$clock_vds_v > 0}]
} -result {1 1 1}

test default-headroom {the on devices sit above their saturation edge at the designed swing} -body {
    dict with default {}
    list [expr {$sense_on_vds_v >= $sense_on_vdsat95_v}] [expr {$latch_on_vds_v >= $latch_on_vdsat95_v}] \
        [expr {$headroom_swing_mvpp >= $swing_mvpp}]
} -result {1 1 1}

# Gain targets against the evidence

set sizing [procedures $script]
$sizing eval {
    set o [parse_options {}]
    load_table [dict get $o table]
    set key [select_curves ss 85 0.13]
}

# Return gm R of a pair of width w with load R at the probes' 150 uA
# The probes ran at the old point, 150 uA and 2867 ohm, so the evidence
# keeps that current and not the default's.
proc gain_of {w load} {
    set vocm [expr {1.08 - 150e-6 * $load / 2}]
    set key [$::sizing eval {set key}]
    return [lindex [$::sizing eval [list pair_gain $key $vocm 150.0 $load $w test]] 0]
}

test evidence-gains {the probes that did not toggle fall below the sense target, the design reaches it} -body {
    list [expr {[gain_of 4 1670] < 1.55}] [expr {[gain_of 6 2200] < 1.55}] \
        [expr {[gain_of 8 [expr {0.86 / 300e-6}]] >= 1.55}]
} -result {1 1 1}

test evidence-latch {the latch target lies between the 8 um and the 9 um latch, below the 10 um} -body {
    set load [expr {0.86 / 300e-6}]
    list [expr {[gain_of 6.4 2900] < 1.63}] [expr {[gain_of 8 $load] < 1.63}] \
        [expr {[gain_of 9 $load] >= 1.63}] [expr {[gain_of 10 $load] > [gain_of 9 $load]}]
} -result {1 1 1 1}

interp delete $sizing

# Fingers and mirror units

set fingers [procedures $script]
$fingers eval {
    set o [parse_options {}]
    set ::grid_step [dict get $o grid]
    set ::width_max [dict get $o wmax]
}

# Return the result of a script in the sizing interpreter
# A refusal returns {refused reason}.
proc in_sizing {command} {
    if {[$::fingers eval [list refused $command result]]} {
        return [list refused [$::fingers eval {set result}]]
    }
    return [$::fingers eval {set result}]
}

test pair-fingers-split {16 um splits into 4 fingers of 4 um and 28 um into 8 of 3.5 um} -body {
    list [in_sizing {pair_fingers $o 16}] [in_sizing {pair_fingers $o 28}]
} -result {4 8}

test pair-fingers-upper {18 um splits into 4 fingers of 4.5 um, 18.1 um and 19 um split into none} -body {
    list [in_sizing {pair_fingers $o 18}] [in_sizing {pair_fingers $o 18.1}] [in_sizing {pair_fingers $o 19}]
} -result {4 {} {}}

test pair-fingers-lower {14 um and 28 um split into fingers of 3.5 um, 13.9 um and 27.9 um into none} -body {
    lmap w {14 13.9 28 27.9} {in_sizing "pair_fingers \$o $w"}
} -result {4 {} 8 {}}

test pair-fingers-least {72 um splits as 16 fingers of 4.5 um or 20 of 3.6 um, and takes 16} -body {
    in_sizing {pair_fingers $o 72}
} -result 16

test drawable-round-up {23 um rounds up to 28 um of 8 fingers, 18 um stays} -body {
    lassign [in_sizing {drawable_pair $o 23 clock}] w23 nf23
    lassign [in_sizing {drawable_pair $o 18 latch}] w18 nf18
    list [format %g $w23] $nf23 [format %g $w18] $nf18
} -result {28 8 18 4}

test drawable-wmax {a 23 um clock pair draws at 28 um under a 28 um wmax and is refused under 27 um} -body {
    $fingers eval {set ::width_max 28}
    lassign [in_sizing {drawable_pair $o 23 clock}] w nf
    $fingers eval {set ::width_max 27}
    list [format %g $w] $nf [in_sizing {drawable_pair $o 23 clock}]
} -cleanup {
    $fingers eval {set ::width_max [dict get $o wmax]}
} -result {28 8 {refused {no clock width up to 27 um splits into fingers of 4 +- 0.5 um}}}

test drawable-wmax-option {-wmax 27 is refused naming the clock pair's split} -body {
    lassign [refusal [run_sizing -wmax 27]] code message out
    list $code $message $out
} -result {1 {cmldiv2: no clock width up to 27 um splits into fingers of 4 +- 0.5 um} {}}

test tail-widths-least {at 300 uA and 75 uA the least tail is 28 um, 4 units of two 3.5 um fingers} -body {
    set widths [in_sizing {tail_widths [dict replace $o itail 300e-6]}]
    list [lmap value [lindex $widths 0] {format %g $value}] [lmap candidate $widths {format %g [lindex $candidate 0]}]
} -result {{28 2 3.5} {28 32 36 56 64 72 84 96}}

# A tolerance of 1.5 um makes two-finger units of 5 and 5.5 um fingers come
# after four-finger units of 2.5 um, so the list must be sorted.
test tail-widths-sorted {at 300 uA tail widths of unequal unit fingers come out least first} -body {
    set widths [in_sizing {tail_widths [dict replace $o itail 300e-6 finger_tolerance 1.5]}]
    lmap candidate [lrange $widths 0 7] {lmap value $candidate {format %g $value}}
} -result {{20 2 2.5} {24 2 3} {28 2 3.5} {32 2 4} {36 2 4.5} {40 2 5} {40 4 2.5} {44 2 5.5}}

# The 300 uA point with its 0.27 V floor holds the tail node at 0.2818 V,
# which sets the two margins.
test tail-margin-next {at 300 uA a margin the 28 um tail keeps takes it, one it misses takes the 32 um tail} -body {
    set keeps [figures [run_sizing -itail 300u -tail_node_min 0.27 -tail_margin 72m]]
    set misses [figures [run_sizing -itail 300u -tail_node_min 0.27 -tail_margin 73m]]
    list [dict get $keeps tail_w_um] [dict get $keeps tail_fingers] [dict get $misses tail_w_um] [dict get $misses tail_fingers]
} -result {28 8 32 8}

test itail-units {300 uA is four mirror units of 75 uA and is accepted} -body {
    in_sizing {expr {[dict get [parse_options {-itail 300u}] itail] * 1e6}}
} -result 300.0

test itail-not-units {250 uA is not a whole number of 75 uA units and is refused naming it} -body {
    lassign [refusal [run_sizing -itail 250u]] code message out
    list $code $message $out
} -result {1 {cmldiv2: itail 250 uA is not a whole number of mirror units of 75 uA} {}}

interp delete $fingers

# Checks of fixed widths

set widths {-sense_w 14 -latch_w 14 -clock_w 28 -tail_w 21}

test check-default {the schematic's widths at the default point break no rule and print the sizing's figures} -body {
    set checked [figures [run_sizing {*}$widths]]
    list [dict get $checked rules_broken] [expr {$checked eq $default}]
} -result {0 1}

test check-tt {at tt 27 C the check names the headroom rule it breaks and still exits 0} -body {
    lassign [run_sizing {*}$widths -corner tt -temp 27] code out err
    set checked [figures [list $code $out $err]]
    list $code [dict get $checked rules_broken] [string match "*check: swing 840.0 mVpp exceeds the headroom limit*14 um sense pair*" $err]
} -result {0 1 1}

# Both pairs are 14 um at the default point, so unequal widths show which
# pair the headroom rule names.
test check-headroom-worst {at tt 27 C the headroom rule names the wider pair, in either order} -body {
    lmap {sense latch wider} {14 18 latch 18 14 sense} {
        lassign [run_sizing -sense_w $sense -latch_w $latch -clock_w 28 -tail_w 21 -corner tt -temp 27] code out err
        list $code [dict get [figures [list $code $out $err]] rules_broken] \
            [string match "*check: swing 840.0 mVpp exceeds the headroom limit*the 18 um $wider pair*" $err]
    }
} -result {{0 1 1} {0 1 1}}

# At 225 uA the sense gain rule sizes 12 um and the least drawable pair is
# 14 um, so no drawable sense pair breaks the gain rule alone. The 300 uA
# point with its 0.27 V floor keeps the case, 15 um against its 16 um.
test check-narrow-sense {at 300 uA a 15 um sense pair, one step below the design, breaks its gain rule alone} -body {
    lassign [run_sizing -itail 300u -tail_node_min 0.27 -sense_w 15 -latch_w 18 -clock_w 28 -tail_w 28] code out err
    list $code [dict get [figures [list $code $out $err]] rules_broken] [string match "*the 15 um sense pair reaches gm R*below 1.55*" $err]
} -result {0 1 1}

# The 11 um tail's edge is 0.2365 V against 0.2360 V of room. Both widths
# also split into no mirror units, which the test leaves aside.
test check-narrow-tail {at the default point an 11 um tail breaks the tail margin and a 12 um tail keeps it} -body {
    lmap w {11 12} {
        lassign [run_sizing -sense_w 14 -latch_w 14 -clock_w 28 -tail_w $w] code out err
        list $code [string match "*the $w um tail's saturation edge*" $err]
    }
} -result {{0 1} {0 0}}

# 25 um is the least clock width that holds the 0.29 V floor.
test check-clock-split {a 25 um clock pair names its split as the broken rule and prints 0 fingers} -body {
    lassign [run_sizing -sense_w 14 -latch_w 14 -clock_w 25 -tail_w 21] code out err
    set checked [figures [list $code $out $err]]
    list $code [dict get $checked rules_broken] [dict get $checked clock_fingers] \
        [string match "*check: the 25 um clock pair splits into no multiple of 4 fingers of 4 +- 0.5 um*" $err]
} -result {0 1 0 1}

test check-tail-split {a 26 um tail names its split as the broken rule and prints 0 fingers} -body {
    lassign [run_sizing -sense_w 14 -latch_w 14 -clock_w 28 -tail_w 26] code out err
    set checked [figures [list $code $out $err]]
    list $code [dict get $checked rules_broken] [dict get $checked tail_fingers] \
        [string match "*check: the 26 um tail splits into no 3 units of fingers of 4 +- 0.5 um*" $err]
} -result {0 1 0 1}

test check-wmax-past {given widths past -wmax are named, and the tail still splits into its units} -body {
    lassign [run_sizing -sense_w 14 -latch_w 14 -clock_w 28 -tail_w 21 -wmax 20.9] code out err
    set checked [figures [list $code $out $err]]
    list $code [dict get $checked rules_broken] [dict get $checked tail_fingers] \
        [string match "*check: the 28 um clock pair is wider than -wmax, 20.9 um*" $err] \
        [string match "*check: the 21 um tail is wider than -wmax, 20.9 um*" $err] \
        [string match "*splits into no*" $err]
} -result {0 2 6 1 1 0}

test check-wmax-at {a given width equal to -wmax is no broken rule} -body {
    lassign [run_sizing -sense_w 14 -latch_w 14 -clock_w 28 -tail_w 21 -wmax 28] code out err
    list $code [dict get [figures [list $code $out $err]] rules_broken]
} -result {0 0}

test check-partial {giving some widths but not all is refused} -body {
    lassign [refusal [run_sizing -sense_w 14 -latch_w 14]] code message out
    list $code [string match "*give all four of -sense_w -latch_w -clock_w -tail_w*" $message] $out
} -result {1 1 {}}

test check-negative {a negative width is refused} -body {
    lassign [refusal [run_sizing -sense_w -14 -latch_w 14 -clock_w 28 -tail_w 21]] code message out
    list $code [string match "*-sense_w must not be negative*" $message] $out
} -result {1 1 {}}

# Swing

test wider-swing-larger-load {a wider swing gives a larger load} -body {
    set narrow [figures [run_sizing -swing 0.8]]
    expr {[dict get $narrow load_ohm] < [dict get $default load_ohm]}
} -result 1

test headroom-below {a swing 0.1 % below the headroom limit is accepted} -body {
    set limit [expr {[dict get $default headroom_swing_mvpp] / 1000}]
    set below [figures [run_sizing -swing [expr {0.999 * $limit}]]]
    expr {[dict get $below headroom_swing_mvpp] == [dict get $default headroom_swing_mvpp]}
} -result 1

test headroom-above {a swing 0.1 % above the headroom limit is refused with the reason} -body {
    set limit [expr {[dict get $default headroom_swing_mvpp] / 1000}]
    lassign [refusal [run_sizing -swing [expr {1.001 * $limit}]]] code message out
    list $code [string match "*exceeds the headroom limit*on device of the 14 um sense pair*saturation edge" $message] $out
} -result {1 1 {}}

test headroom-well-above {a swing of 1 V is refused with the reason} -body {
    lassign [refusal [run_sizing -swing 1.0]] code message out
    list $code [string match "*exceeds the headroom limit*on device*saturation edge" $message] $out
} -result {1 1 {}}

test swing-too-small {a swing too small for the gain target is refused} -body {
    lassign [refusal [run_sizing -swing 0.3]] code message out
    list $code [string match "*no sense width up to 100 um reaches gm R 1.55*" $message] $out
} -result {1 1 {}}

test tail-margin {a tail margin no tail width can meet is refused} -body {
    lassign [refusal [run_sizing -tail_margin 0.3]] code message out
    list $code [string match "*no tail width*" $message] $out
} -result {1 1 {}}

test tail-node-floor {a tail node floor no clock width can hold is refused} -body {
    lassign [refusal [run_sizing -tail_node_min 0.33]] code message out
    list $code [string match "*no clock width up to 100 um holds the tail node at 0.33 V*" $message] $out
} -result {1 1 {}}

test clock-steer {a steering floor above the clock pair's is refused} -body {
    lassign [refusal [run_sizing -clock_steer 0.7]] code message out
    list $code [string match "*28 um clock pair*steers 0.691*below 0.7 (tail node*" $message] $out
} -result {1 1 {}}

# Options

test unknown-option {an unknown option is refused and named} -body {
    lassign [refusal [run_sizing -itial 150u]] code message out
    list $code [string match "*unknown option -itial*" $message] $out
} -result {1 1 {}}

test non-numeric-option {a non-numeric value is refused and named} -body {
    lassign [refusal [run_sizing -itail 150x]] code message out
    list $code [string match "*-itail*150x*not a number*" $message] $out
} -result {1 1 {}}

test unknown-temperature {a temperature not in the table is refused} -body {
    lassign [refusal [run_sizing -temp 50]] code message out
    list $code [string match "*no points for corner ss, 50 C*" $message] $out
} -result {1 1 {}}

test unknown-corner {the made-up corner nokit is refused} -body {
    lassign [refusal [run_sizing -corner nokit]] code message out
    list $code [string match "*no points for corner nokit*" $message] $out
} -result {1 1 {}}

test finger-tolerance {a finger tolerance equal to the finger is refused, 3.9 um under 4 um is accepted} -body {
    lassign [refusal [run_sizing -finger_tolerance 4]] code message out
    set sizing [procedures $::script]
    set accepted [$sizing eval {dict get [parse_options {-finger_tolerance 3.9}] finger_tolerance}]
    interp delete $sizing
    list $code $message $out $accepted
} -result {1 {cmldiv2: option -finger_tolerance must lie below -finger} {} 3.9}

test whole-fingers {a pair_fingers of 4.5 and a unit_fingers of 2.5 are refused, 8 and 4 are accepted} -body {
    set result {}
    foreach {name value} {pair_fingers 4.5 unit_fingers 2.5} {
        lappend result {*}[refusal [run_sizing -$name $value]]
    }
    set sizing [procedures $::script]
    lappend result [$sizing eval {dict get [parse_options {-pair_fingers 8 -unit_fingers 4}] pair_fingers}]
    interp delete $sizing
    set result
} -result {1 {cmldiv2: option -pair_fingers must be a whole number} {} 1 {cmldiv2: option -unit_fingers must be a whole number} {} 8.0}

test suffixes {225e-6 and 840m give the default load} -body {
    set plain [figures [run_sizing -itail 225e-6 -swing 840m]]
    expr {[dict get $plain load_ohm] == [dict get $default load_ohm]}
} -result 1

test every-corner {each corner and temperature at 1.08 V sizes or refuses with a reason} -body {
    set bad {}
    foreach corner {tt ss ff} {
        foreach temp {-40 27 85} {
            lassign [run_sizing -corner $corner -temp $temp] code out err
            if {$code == 0} {
                figures [list $code $out $err]
            } elseif {$out ne "" || ![string match "cmldiv2: *" $err] || [string match "*internal error*" $err]} {
                lappend bad "$corner $temp: $err"
            }
        }
    }
    join $bad \n
} -result {}

# Table

test table-committed {the committed table names its generator, its finger and holds every point} -body {
    set text [slurp $table]
    set count [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(tt|ss|ff)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> corner temp l vsb]} continue
        dict incr count "$corner $temp $l $vsb"
    }
    set short {}
    foreach corner {tt ss ff} {
        foreach temp {-40 27 85} {
            foreach l {0.13 0.30} {
                foreach vsb {0.00 0.40 0.80} {
                    set n [expr {[dict exists $count "$corner $temp $l $vsb"] ? [dict get $count "$corner $temp $l $vsb"] : 0}]
                    if {$n != 13} {lappend short "$corner $temp $l $vsb: $n points"}
                }
            }
        }
    }
    list [string match "*Generated by benches/char/table.tcl*" $text] \
        [string match "*one finger 4 um wide (w=4u ng=1)*" $text] [dict size $count] $short
} -result {1 1 54 {}}

test table-missing {a missing table is refused and named} -body {
    set path [file join $work none.txt]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "*$path: no such table*" $message] $out
} -result {1 1 {}}

# Put a word in place of a number
proc garble {lines} {
    set n [line_of $lines {^ss\s+85\s+0\.13\s}]
    set fields [lindex $lines [expr {$n - 1}]]
    lset fields 5 text
    lset lines [expr {$n - 1}] [join $fields { }]
    return $lines
}

test table-garbled {a text field in the table is refused, naming the file and line} -body {
    set path [table_copy garbled.txt garble]
    set n [line_of [split [slurp $path] \n] {\stext\s}]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "cmldiv2: $path line $n: id_ua_per_um 'text' is not a number" $message] $out
} -result {1 1 {}}

# Drop a field from one line
proc shorten {lines} {
    set n [line_of $lines {^tt\s+27\s+0\.30\s}]
    lset lines [expr {$n - 1}] [lrange [lindex $lines [expr {$n - 1}]] 0 end-1]
    return $lines
}

test table-short-line {a short line is refused, naming the file and line} -body {
    set path [table_copy short.txt shorten]
    set n [line_of [split [slurp $table] \n] {^tt\s+27\s+0\.30\s}]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "*$path line $n: expected 14 fields*" $message] $out
} -result {1 1 {}}

# Drop the column line
proc drop_header {lines} {
    set n [line_of $lines {^corner\s}]
    return [lreplace $lines [expr {$n - 1}] [expr {$n - 1}]]
}

test table-no-header {a table without its column line is refused, naming the line} -body {
    set path [table_copy noheader.txt drop_header]
    set n [line_of [split [slurp $path] \n] {^tt\s}]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "*$path line $n: the column line lacks corner*" $message] $out
} -result {1 1 {}}

# Drop the ss corner
proc drop_ss {lines} {
    return [lsearch -all -inline -not -regexp $lines {^ss\s}]
}

test table-no-corner {a table lacking the requested corner is refused} -body {
    set path [table_copy noss.txt drop_ss]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "*$path: no points for corner ss, 85 C*holds corners ff tt*" $message] $out
} -result {1 1 {}}

# Drop one point
proc drop_point {lines} {
    set n [line_of $lines {^ss\s+85\s+0\.13\s+0\.40\s+0\.600\s}]
    return [lreplace $lines [expr {$n - 1}] [expr {$n - 1}]]
}

test table-missing-point {a table lacking one point of the requested combination is refused} -body {
    set path [table_copy nopoint.txt drop_point]
    lassign [refusal [run_sizing -table $path]] code message out
    list $code [string match "*$path: the points of ss 85 C L 0.13 um at Vsb 0.4 do not form the same Vgs grid*" $message] $out
} -result {1 1 {}}

# Check against the schematic

set checker [procedures $check]

test within-sim-above {a simulation just inside and just past 10 % above the script's value} -body {
    lmap pair {{100 109.99} {100 110.01} {90.92 100} {90.90 100}} {
        lindex [$checker eval [list within {*}$pair 0.10]] 1
    }
} -result {1 0 1 0}

test within-sim-below {a simulation just inside and just past 10 % below the script's value} -body {
    lmap pair {{100 90.01} {100 89.99} {111.10 100} {111.12 100}} {
        lindex [$checker eval [list within {*}$pair 0.10]] 1
    }
} -result {1 0 1 0}

test within-zero {a script value of zero never passes} -body {
    lindex [$checker eval [list within 0 0 0.10]] 1
} -result 0

interp delete $checker

test check-schematic {the check passes on the schematic's netlist} -body {
    puts "sizing: make --no-print-directory sch"
    exec make --no-print-directory sch 2>@1
    lassign [run_check] code out err
    set rows [regexp -all -line {^(load_ohm|swing_mvpp|sense_gain|latch_gain|clock_steered|tail_node_v|pair_source_v)\s.*\syes$} $out]
    set devices [regexp -all -line {^XM(SP|SN|LP|LN|CS|CH|T)\s.*\syes$} $out]
    list $code $rows $devices [string match "*check: pass*" $out] $err
} -result {0 7 7 1 {}}

test check-sense-doubled {a netlist with the sense pair doubled fails, naming the sense pair} -body {
    set text [slurp $netlist]
    set n [regsub -all -line {^(XMS[PN] .*) w=14u l=0.13u ng=4 } $text {\1 w=28u l=0.13u ng=8 } text]
    set path [file join $work doubled.spice]
    spit $path $text
    lassign [run_check $path] code out err
    list $n $code [string match "*XMSP (sense pair) is 28.0 um wide, the script sizes 14 um*" $err] \
        [string match "*XMSN (sense pair)*" $err] [string match "*check: fail*" $out]
} -result {2 1 1 1 1}

test check-sense-fingers {a netlist whose sense pair keeps 14 um drawn as ng=8 fails naming the fingers} -body {
    set text [slurp $netlist]
    set n [regsub -all -line {^(XMS[PN] .*) w=14u l=0.13u ng=4 } $text {\1 w=14u l=0.13u ng=8 } text]
    set path [file join $work sense_ng8.spice]
    spit $path $text
    lassign [run_check $path] code out err
    list $n $code [string match "*XMSP (sense pair) has 8* fingers, the script draws 4*" $err] \
        [string match "*XMSN (sense pair) has 8* fingers, the script draws 4*" $err] \
        [string match "*XMSP (sense pair) has fingers of 1.75 um, the table describes 4 um (+- 0.5)*" $err] \
        [string match "*um wide, the script sizes*" $err] [string match "*check: fail*" $out]
} -result {2 1 1 1 1 0 1}

# Load check.tcl with a stand-in for the sizing run
# The stand-in prints the default figures less one, and fail raises an
# error instead of leaving the test.
proc check_without {figure} {
    global check default netlist
    set checker [procedures $check]
    $checker eval {proc fail {message} {return -code error "check: $message"}}
    $checker eval [list proc run_sizing {} [list return [list ss 85 [dict remove $default $figure]]]]
    set code [catch {$checker eval [list main $netlist]} message]
    interp delete $checker
    return [list $code $message]
}

test check-no-finger {the check fails, naming it, when the script prints no finger or tolerance} -body {
    list [check_without finger_um] [check_without finger_tolerance_um]
} -result {{1 {check: sizing/cmldiv2.tcl printed no finger_um}} {1 {check: sizing/cmldiv2.tcl printed no finger_tolerance_um}}}

test check-no-sense-fingers {the check fails when the script prints no sense_fingers} -body {
    lindex [check_without sense_fingers] 0
} -result 1

test check-no-tail {a netlist whose cml_latch lacks the tail fails, naming it} -body {
    set text [regsub -all -line {^XMT .*$} [slurp $netlist] {}]
    set path [file join $work notail.spice]
    spit $path $text
    lassign [run_check $path] code out err
    list $code [string match "*cml_latch lacks XMT (tail)*" $err]
} -result {1 1}

test check-missing {a missing netlist fails} -body {
    set path [file join $work none.spice]
    lassign [run_check $path] code out err
    list $code [string match "*$path: no such netlist*" $err]
} -result {1 1}

# Run the check on a PATH of one empty folder
# tclsh is still found, since the test and the check call it by its full path.
test check-no-ngspice {with no ngspice on PATH the check fails, naming it} -setup {
    set saved_path $env(PATH)
    set empty [file join $work no_ngspice]
    file mkdir $empty
    set env(PATH) $empty
} -body {
    lassign [run_check $netlist] code out err
    list $code [string match "*check: benches/char/latch_dc.sp: ngspice is not on PATH*" $err] \
        [string match "*check: pass*" $out]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 1 0}

cleanupTests
