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
    headroom_swing_mvpp sense_w_um sense_gain sense_on_vds_v sense_on_vdsat95_v
    latch_w_um latch_gain latch_ratio latch_on_vds_v latch_on_vdsat95_v
    pair_source_v clock_w_um clock_steered tail_node_v clock_vds_v
    tail_w_um tail_l_um tail_vdsat95_v node_cap_ff f_free_ghz rules_broken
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
} -result {8 9 1.125 16 16 0.3}

test default-load {load_ohm equals swing / (2 itail)} -body {
    expr {abs([dict get $default load_ohm] - 0.86 / (2 * 150e-6)) < 0.05}
} -result 1

test default-vocm {vocm_v equals vdd - itail R / 2} -body {
    expr {abs([dict get $default vocm_v] - (1.08 - 0.86 / 4)) < 1e-4}
} -result 1

test default-gains {the sense pair reaches 1.55 and the latch pair 1.63} -body {
    list [expr {[dict get $default sense_gain] >= 1.55}] [expr {[dict get $default latch_gain] >= 1.63}]
} -result {1 1}

test default-tail {the tail's saturation edge sits at least the margin below the tail node} -body {
    expr {[dict get $default tail_vdsat95_v] <= [dict get $default tail_node_v] - 0.06}
} -result 1

test default-clock {the clock pair holds the tail node at 0.27 V and steers 0.65 at the clock's peak} -body {
    dict with default {}
    list [expr {$tail_node_v >= 0.27}] [expr {$clock_steered >= 0.65}] [expr {$clock_vds_v > 0}]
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

# Return gm R at the default point of a pair of width w with load R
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

# Checks of fixed widths

set widths {-sense_w 8 -latch_w 9 -clock_w 16 -tail_w 16}

test check-default {the schematic's widths at the default point break no rule and print the sizing's figures} -body {
    set checked [figures [run_sizing {*}$widths]]
    list [dict get $checked rules_broken] [expr {$checked eq $default}]
} -result {0 1}

test check-tt {at tt 27 C the check names the headroom rule it breaks and still exits 0} -body {
    lassign [run_sizing {*}$widths -corner tt -temp 27] code out err
    set checked [figures [list $code $out $err]]
    list $code [dict get $checked rules_broken] [string match "*check: swing 860.0 mVpp exceeds the headroom limit*9 um latch pair*" $err]
} -result {0 1 1}

test check-narrow-sense {a 6 um sense pair at the default point breaks its gain rule} -body {
    lassign [run_sizing -sense_w 6 -latch_w 9 -clock_w 16 -tail_w 16] code out err
    list $code [expr {[dict get [figures [list $code $out $err]] rules_broken] >= 1}] [string match "*the 6 um sense pair reaches gm R*below 1.55*" $err]
} -result {0 1 1}

test check-narrow-tail {an 8 um tail at ss -40 C breaks the tail margin} -body {
    lassign [run_sizing -sense_w 8 -latch_w 9 -clock_w 16 -tail_w 8 -corner ss -temp -40] code out err
    list $code [string match "*the 8 um tail's saturation edge*" $err]
} -result {0 1}

test check-partial {giving some widths but not all is refused} -body {
    lassign [refusal [run_sizing -sense_w 8 -latch_w 9]] code message out
    list $code [string match "*give all four of -sense_w -latch_w -clock_w -tail_w*" $message] $out
} -result {1 1 {}}

test check-negative {a negative width is refused} -body {
    lassign [refusal [run_sizing -sense_w -8 -latch_w 9 -clock_w 16 -tail_w 16]] code message out
    list $code [string match "*-sense_w must not be negative*" $message] $out
} -result {1 1 {}}

# Swing

test wider-swing-larger-load {a wider swing gives a larger load} -body {
    set narrow [figures [run_sizing -swing 0.8]]
    expr {[dict get $narrow load_ohm] < [dict get $default load_ohm]}
} -result 1

test headroom-below {a swing 1 % below the headroom limit is accepted} -body {
    set limit [expr {[dict get $default headroom_swing_mvpp] / 1000}]
    set below [figures [run_sizing -swing [expr {0.99 * $limit}]]]
    expr {[dict get $below headroom_swing_mvpp] == [dict get $default headroom_swing_mvpp]}
} -result 1

test headroom-above {a swing 0.1 % above the headroom limit is refused with the reason} -body {
    set limit [expr {[dict get $default headroom_swing_mvpp] / 1000}]
    lassign [refusal [run_sizing -swing [expr {1.001 * $limit}]]] code message out
    list $code [string match "*exceeds the headroom limit*on device of the 9 um latch pair*saturation edge" $message] $out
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
    lassign [refusal [run_sizing -tail_node_min 0.32]] code message out
    list $code [string match "*no clock width up to 100 um holds the tail node at 0.32 V*" $message] $out
} -result {1 1 {}}

test clock-steer {a steering floor above the clock pair's is refused} -body {
    lassign [refusal [run_sizing -clock_steer 0.7]] code message out
    list $code [string match "*16 um clock pair*steers 0.668*below 0.7 (tail node*" $message] $out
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

test suffixes {150e-6 and 860m give the default load} -body {
    set plain [figures [run_sizing -itail 150e-6 -swing 860m]]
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
        [string match "*one finger 2 um wide (w=2u ng=1)*" $text] [dict size $count] $short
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
    set n [regsub -all -line {^(XMS[PN] .*) w=8u l=0.13u ng=4 } $text {\1 w=16u l=0.13u ng=8 } text]
    set path [file join $work doubled.spice]
    spit $path $text
    lassign [run_check $path] code out err
    list $n $code [string match "*XMSP (sense pair) is 16.0 um wide, the script sizes 8 um*" $err] \
        [string match "*XMSN (sense pair)*" $err] [string match "*check: fail*" $out]
} -result {2 1 1 1 1}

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

cleanupTests
