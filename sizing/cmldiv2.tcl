# CML divide-by-2 sizing

set script_dir [file dirname [info script]]

# Options and their defaults
set defaults [dict create]
# Tail current 225 uA
# The least current whose extraction divides across the band and needs at
# most 150 mVpp at each band edge, chosen in the datasheet's section on the
# tail current.
dict set defaults itail 225u

# Swing 0.84 V
# The swing is the full-steering differential swing, 2 itail R. 0.84 V gives
# the schematic's load, one rppd bar of 1868 ohm, and keeps the 14 um pairs
# inside their headroom limit of 842 mVpp.
dict set defaults swing 0.84

# Load, point, corner, table and lengths
dict set defaults cload 20f
dict set defaults vdd 1.08
dict set defaults vicm 0.88
dict set defaults clock 0.2
dict set defaults corner ss
dict set defaults temp 85
dict set defaults table [file join $script_dir nmos_table.txt]
dict set defaults lsense 0.13
dict set defaults llatch 0.13
dict set defaults lclock 0.13
dict set defaults ltail 0.3

# Sense gain target 1.55
# The targets come from probes at 150 uA a tail with 2 um fingers, and the
# gains quoted are those of the 2 um table. The probes that did not toggle had
# sense gains of 0.75 (4 um, 1.67 kohm) and 1.12 (6 um, 2.2 kohm). An 8 um
# pair with 2917 ohm has 1.62 and divides in all 90 transients of row 1. No
# probe varied the sense pair alone.
dict set defaults sense_gain 1.55

# Latch gain target 1.63
# The latch sets where the lock range sits in the band. At 100 mVpp over the
# 15 corners of row 1, an 8 um latch (gain 1.59 at 2867 ohm) locked 1.6 GHz in
# only 4 of 15, a 10 um latch (1.70) lost 2.08 GHz at 200 mVpp with 8 fF of
# wiring, and the 9 um latch (1.65) locked the whole set of row 1 at 200 and
# 800 mVpp with and without that wiring. A 6.4 um latch (1.50) missed ff 85 C
# at 1.6 GHz.
dict set defaults latch_gain 1.63

# Clock steering floor 0.65
# The 150 uA schematic's 16 um clock pair steered 0.67 of the tail at the
# 100 mV peak of a 200 mVpp clock, and the 225 uA schematic's 28 um pair
# steers 0.69. The pair is a switch in triode and steers less as it widens,
# so the floor caps its width.
dict set defaults clock_steer 0.65

# Tail node floor 0.29 V
# The 150 uA schematic's 16 um clock pair held the tail node at 0.274 V in
# simulation, against a floor of 0.27 V. At 225 uA that floor gives a 16 um
# pair, whose tail node falls to 0.217 V at ss -40 C and leaves the tail
# 24 mV short of its margin there. At 0.29 V the pair is 28 um, the tail node
# 0.239 V at ss -40 C and the tail 2 mV short.
dict set defaults tail_node_min 0.29

# Tail margin 60 mV
# The 150 uA schematic's 16 um tail kept this under that node (edge 0.206 V).
# It also covers the rppd wcs sheet, 10 % above typical, which lowers the tail
# node by 11 mV.
dict set defaults tail_margin 60m

# Width step 1 um
dict set defaults grid 1

# Finger width 4 um, the table's
# A drawn finger may lie 0.5 um either side of it: a 3.5 um finger carries
# 4 % less current per um than the table's and a 4.5 um finger 4 % more, from
# the narrow-width effect (benches/char/nmos.sp).
dict set defaults finger 4
dict set defaults finger_tolerance 0.5

# Pair fingers in fours, ABBA
dict set defaults pair_fingers 4

# Mirror unit current 75 uA
# The benches' reference current, which one unit of the bias mirror carries.
# Each tail is a whole number of units.
dict set defaults ibias 75u

# Mirror units in twos of fingers, the least fk::mirror draws
dict set defaults unit_fingers 2

# Tail finger step 0.5 um
dict set defaults tail_grid 0.5

# Widest device, um
dict set defaults wmax 100

# Fixed widths in um, 0 to size the device
# With all four given the script checks the design at the corner and names
# each rule it breaks instead of refusing.
dict set defaults sense_w 0
dict set defaults latch_w 0
dict set defaults clock_w 0
dict set defaults tail_w 0

# Text options and table columns
set text_options {corner table}
set required_columns {corner temp l_um vsb vgs id_ua_per_um gm_id vdsat95
    id50mv_ua_per_um id100mv_ua_per_um id200mv_ua_per_um id400mv_ua_per_um}
set capacitance_columns {cgg_ff_per_um cdd_ff_per_um}

# Drain current columns and their Vds, V
set vds_columns {id50mv_ua_per_um 0.05 id100mv_ua_per_um 0.1 id200mv_ua_per_um 0.2
    id400mv_ua_per_um 0.4 id_ua_per_um 0.6}

# Stop with a reason, printing nothing else
proc refuse {message} {
    return -code error -errorcode {CMLDIV2 REFUSE} $message
}

# Run command in the caller, return 1 when it refuses
# The reason goes in the result variable. Any other error goes on up.
proc refused {command result_name} {
    upvar 1 $result_name result
    try {
        set result [uplevel 1 $command]
    } trap {CMLDIV2 REFUSE} {message} {
        set result $message
        return 1
    }
    return 0
}

# Parse a number with an optional engineering suffix
proc parse_number {name text} {
    set scale [dict create f e-15 p e-12 n e-9 u e-6 m e-3 k e3 {} {}]
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+))([eE][-+]?[0-9]+)?([fpnumk]?)$} $text -> mantissa - exponent suffix]} {
        refuse "option -$name: '$text' is not a number"
    }
    if {$exponent ne "" && $suffix ne ""} {
        refuse "option -$name: '$text' has both an exponent and a suffix"
    }
    return [expr {double("$mantissa$exponent[dict get $scale $suffix]")}]
}

# Read the command line over the defaults
proc parse_options {argv} {
    global defaults text_options
    set options $defaults
    if {[llength $argv] % 2} {refuse "options come in pairs, -name value: $argv"}
    foreach {flag value} $argv {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $defaults $name]} {
            refuse "unknown option $flag (known: -[join [dict keys $defaults] { -}])"
        }
        dict set options $name $value
    }

    # Convert the numeric options
    dict for {name value} $options {
        if {$name ni $text_options} {dict set options $name [parse_number $name $value]}
    }

    # Check their ranges
    dict with options {}
    foreach name {itail swing vdd vicm clock grid tail_grid wmax sense_gain latch_gain tail_node_min
        finger finger_tolerance pair_fingers ibias unit_fingers} {
        if {[set $name] <= 0} {refuse "option -$name must be positive"}
    }
    if {$cload < 0} {refuse "option -cload must not be negative"}
    if {$clock_steer <= 0.5 || $clock_steer >= 1} {refuse "option -clock_steer must lie between 0.5 and 1"}
    if {$tail_margin < 0} {refuse "option -tail_margin must not be negative"}
    if {$vicm >= $vdd} {refuse "option -vicm must lie below -vdd"}
    if {$wmax < $grid} {refuse "option -wmax must be at least -grid"}
    if {$finger_tolerance >= $finger} {refuse "option -finger_tolerance must lie below -finger"}
    foreach name {pair_fingers unit_fingers} {
        if {[set $name] != round([set $name])} {refuse "option -$name must be a whole number"}
    }
    set units [expr {$itail / $ibias}]
    if {abs($units - round($units)) > 1e-6} {
        refuse [format "itail %g uA is not a whole number of mirror units of %g uA" [expr {$itail * 1e6}] [expr {$ibias * 1e6}]]
    }
    set fixed 0
    foreach name {sense_w latch_w clock_w tail_w} {
        if {[set $name] < 0} {refuse "option -$name must not be negative"}
        if {[set $name] > 0} {incr fixed}
    }
    if {$fixed != 0 && $fixed != 4} {refuse "give all four of -sense_w -latch_w -clock_w -tail_w, or none"}
    dict set options checking [expr {$fixed == 4}]
    return $options
}

# Table

# Read the table into ::rows, keyed by corner, temperature and length
proc load_table {path} {
    global required_columns capacitance_columns
    if {![file readable $path]} {refuse "$path: no such table (run make char)"}
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    # Find the column line
    set n 0
    set columns {}
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set columns $line
        break
    }
    if {$columns eq ""} {refuse "$path: no column line"}
    foreach name $required_columns {
        if {$name ni $columns} {refuse "$path line $n: the column line lacks $name"}
    }
    set ::has_capacitance 1
    foreach name $capacitance_columns {
        if {$name ni $columns} {set ::has_capacitance 0}
    }
    set header_line $n

    # Read each point
    array unset ::rows
    array unset ::grids
    array unset ::values
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set n 0
    foreach line $lines {
        incr n
        if {$n <= $header_line} continue
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != [llength $columns]} {
            refuse "$path line $n: expected [llength $columns] fields: $line"
        }
        set point [dict create]
        foreach name $columns value $line {
            if {$name ne "corner" && ![regexp $number $value]} {
                refuse "$path line $n: $name '$value' is not a number"
            }
            dict set point $name $value
        }
        foreach {name vds} $::vds_columns {
            if {[dict get $point $name] <= 0} {refuse "$path line $n: $name not positive"}
        }
        set key [list [dict get $point corner] [expr {double([dict get $point temp])}] \
            [expr {double([dict get $point l_um])}]]
        lappend ::rows($key) [list [expr {double([dict get $point vsb])}] \
            [expr {double([dict get $point vgs])}] $point $n]
    }
    set ::table_path $path
}

# Build the grid of one corner, temperature and length, or refuse
proc select_curves {corner temp l} {
    set key [list $corner [expr {double($temp)}] [expr {double($l)}]]
    if {![info exists ::rows($key)]} {
        set corners {}
        set temps {}
        set lengths {}
        foreach k [array names ::rows] {
            lassign $k c t ll
            if {$c ni $corners} {lappend corners $c}
            if {$t ni $temps} {lappend temps $t}
            if {$ll ni $lengths} {lappend lengths $ll}
        }
        set temps [lmap t [lsort -real $temps] {format %g $t}]
        set lengths [lmap ll [lsort -real $lengths] {format %g $ll}]
        refuse [format "%s: no points for corner %s, %g C, L %g um (the table holds corners %s,\
            temperatures %s C, lengths %s um)" $::table_path $corner $temp $l [lsort $corners] $temps $lengths]
    }
    if {[info exists ::grids($key)]} {return $key}
    set where [format "%s %g C L %g um" $corner $temp $l]

    # Group the points by Vsb and sort each group by Vgs
    set groups [dict create]
    foreach row $::rows($key) {
        lassign $row vsb vgs point n
        dict lappend groups $vsb [list $vgs $point $n]
    }
    set vsbs [lsort -real [dict keys $groups]]
    if {[llength $vsbs] < 2} {refuse "$::table_path: $where has one Vsb, interpolation needs two"}
    set grid {}
    set names [list gm_id vdsat95 {*}[dict keys $::vds_columns]]
    if {$::has_capacitance} {lappend names {*}$::capacitance_columns}
    foreach vsb $vsbs {
        set points [lsort -real -index 0 [dict get $groups $vsb]]
        set vgss [lmap p $points {lindex $p 0}]
        if {$grid eq ""} {set grid $vgss}
        if {[llength [lsort -unique -real $vgss]] != [llength $vgss]} {
            refuse "$::table_path: $where holds a point twice at Vsb [format %g $vsb] (line [lindex $points end 2])"
        }
        if {$vgss ne $grid || [llength $vgss] < 2} {
            refuse "$::table_path: the points of $where at Vsb [format %g $vsb]\
                do not form the same Vgs grid as the others (line [lindex $points 0 2])"
        }

        # Store each column over Vgs, the currents as logarithms
        foreach name $names {
            set values {}
            foreach p $points {
                set v [expr {double([dict get [lindex $p 1] $name])}]
                if {[string match id* $name]} {
                    set v [expr {log($v)}]
                    if {[llength $values] && $v <= [lindex $values end]} {
                        refuse "$::table_path line [lindex $p 2]: $name does not rise with Vgs"
                    }
                }
                lappend values $v
            }
            lappend ::values($key,$name) $values
        }
    }
    set ::grids($key) [list $vsbs $grid]
    return $key
}

# Interpolation

# Return the index and weight of x between the entries of a sorted list
# Outside the list the first or last segment extends.
proc bracket {xs x} {
    set last [expr {[llength $xs] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x < [lindex $xs $i+1]} break
    }
    set x0 [lindex $xs $i]
    return [list $i [expr {($x - $x0) / ([lindex $xs $i+1] - $x0)}]]
}

# Return a column at Vgs and Vsb
# Currents blend in their logarithm, which is linear in Vgs in weak
# inversion and almost linear in Vsb. Outside the table the end segments
# extend, for the solvers' trial points only: check_point judges the result.
proc value_at {key name vgs vsb} {
    lassign $::grids($key) vsbs grid
    lassign [bracket $vsbs $vsb] i t
    lassign [bracket $grid $vgs] j u
    set rows $::values($key,$name)
    set a [lindex $rows $i]
    set b [lindex $rows $i+1]
    set ya [expr {[lindex $a $j] + $u * ([lindex $a $j+1] - [lindex $a $j])}]
    set yb [expr {[lindex $b $j] + $u * ([lindex $b $j+1] - [lindex $b $j])}]
    set y [expr {$ya + $t * ($yb - $ya)}]
    if {[string match id* $name]} {return [expr {exp($y)}]}
    return $y
}

# Return the drain current density (uA/um) at Vgs, Vds and Vsb
# Vds blends linearly between the table's points from 0 V, and the current
# stays at its 0.6 V value above 0.6 V.
proc current_at {key vgs vds vsb} {
    if {$vds >= 0.6} {return [value_at $key id_ua_per_um $vgs $vsb]}
    set x0 0.0
    set previous ""
    foreach {name x1} $::vds_columns {
        if {$vds <= $x1} break
        set x0 $x1
        set previous $name
    }
    set y0 [expr {$previous eq "" ? 0.0 : [value_at $key $previous $vgs $vsb]}]
    set y1 [value_at $key $name $vgs $vsb]
    return [expr {$y0 + ($vds - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# Refuse a solved point outside the table
proc check_point {key vgs vsb what} {
    lassign $::grids($key) vsbs grid
    set where [format "%s needs Vgs %.3f V at Vsb %.3f V" $what $vgs $vsb]
    if {$vsb < [lindex $vsbs 0] - 1e-6 || $vsb > [lindex $vsbs end] + 1e-6} {
        refuse [format "%s, outside the table's Vsb range, %g to %g V" $where [lindex $vsbs 0] [lindex $vsbs end]]
    }
    if {$vgs > [lindex $grid end] + 1e-6} {
        refuse [format "%s, above the table's %g V" $where [lindex $grid end]]
    }
}

# Devices

# Return {source vgs} of a device carrying a current density (uA/um) with its
# gate at vg and its drain at vd, or saturated when vd is "saturated"
proc source_at {key vg vd density} {
    set low [expr {$vg - 1.5}]
    set high $vg
    for {set k 0} {$k < 40} {incr k} {
        set vs [expr {($low + $high) / 2}]
        set vds [expr {$vd eq "saturated" ? 0.6 : $vd - $vs}]
        if {[current_at $key [expr {$vg - $vs}] $vds $vs] > $density} {
            set low $vs
        } else {
            set high $vs
        }
    }
    return [list $vs [expr {$vg - $vs}]]
}

# Return the Vgs at which a saturated device carries a current density
# (uA/um) at Vsb
proc vgs_at {key density vsb} {
    set low -0.5
    set high 2.0
    for {set k 0} {$k < 40} {incr k} {
        set vgs [expr {($low + $high) / 2}]
        if {[value_at $key id_ua_per_um $vgs $vsb] > $density} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    return $vgs
}

# Return {gain source vgs} of a pair of width w at balance: each device
# carries itail/4 with its gate and drain at the output common mode
proc pair_gain {key vocm itail_ua load w what} {
    set current [expr {$itail_ua / 4}]
    lassign [source_at $key $vocm $vocm [expr {$current / $w}]] vs vgs
    check_point $key $vgs $vs "the $what pair at balance"
    set gain [expr {[value_at $key gm_id $vgs $vs] * $current * 1e-6 * $load}]
    return [list $gain $vs $vgs]
}

# Return the least width on the grid up to wmax whose pair reaches a gain
# gm/Id rises as the density falls, so the gain rises with the width.
proc gain_width {key vocm itail_ua load target what} {
    set widest ""
    for {set w $::grid_step} {$w <= $::width_max + 1e-9} {set w [expr {$w + $::grid_step}]} {
        if {[refused {pair_gain $key $vocm $itail_ua $load $w $what} result]} {
            set widest $result
            continue
        }
        set widest [format "gm R %.3f at %g um" [lindex $result 0] $w]
        if {[lindex $result 0] >= $target} {return $w}
    }
    refuse [format "no %s width up to %g um reaches gm R %.3g (%s)" $what $::width_max $target $widest]
}

# Return {node current} of one side of the stack at a tail node vt: a pair
# of width wp at balance over a clock device of width wc with its gate at vg
proc stack_side {pair clock vocm wp wc vg vt} {
    set low $vt
    set high $vocm
    for {set k 0} {$k < 30} {incr k} {
        set node [expr {($low + $high) / 2}]
        set pair_ua [expr {2 * $wp * [current_at $pair [expr {$vocm - $node}] [expr {$vocm - $node}] $node]}]
        set clock_ua [expr {$wc * [current_at $clock [expr {$vg - $vt}] [expr {$node - $vt}] $vt]}]
        if {$pair_ua > $clock_ua} {
            set low $node
        } else {
            set high $node
        }
    }
    return [list $node $clock_ua]
}

# Return {tail_node sense_node hold_node sense_ua hold_ua} of the stack with
# the data inputs at the output common mode and the clock gates at ck and ckb
# The clock pair is a switch here, in triode at balance, so its drain
# currents come from the table's low-Vds columns.
proc stack {o pair clock ws wl wc ck ckb} {
    set vocm [dict get $o vocm]
    set itail_ua [dict get $o itail_ua]
    lassign [stack_side $pair $clock $vocm $ws $wc $ck 0.0] - sense_ua
    lassign [stack_side $pair $clock $vocm $wl $wc $ckb 0.0] - hold_ua
    if {$sense_ua + $hold_ua < $itail_ua} {
        refuse [format "the %g um clock pair passes only %.1f uA with the tail node at 0 V" $wc [expr {$sense_ua + $hold_ua}]]
    }
    set low 0.0
    set high $vocm
    for {set k 0} {$k < 30} {incr k} {
        set vt [expr {($low + $high) / 2}]
        lassign [stack_side $pair $clock $vocm $ws $wc $ck $vt] sense_node sense_ua
        lassign [stack_side $pair $clock $vocm $wl $wc $ckb $vt] hold_node hold_ua
        if {$sense_ua + $hold_ua > $itail_ua} {
            set low $vt
        } else {
            set high $vt
        }
    }
    check_point $clock [expr {max($ck, $ckb) - $vt}] $vt "the clock pair"
    return [list $vt $sense_node $hold_node $sense_ua $hold_ua]
}

# Return the least width on the grid up to wmax whose clock pair holds the
# tail node at balance at or above the floor
# The tail node rises with the clock width, so bisect over the grid.
proc clock_width {o pair clock ws wl} {
    set vicm [dict get $o vicm]
    set floor [dict get $o tail_node_min]
    set steps [expr {int(floor($::width_max / $::grid_step + 1e-9))}]
    set low 0
    set high $steps
    set node [lindex [stack $o $pair $clock $ws $wl [expr {$high * $::grid_step}] $vicm $vicm] 0]
    if {$node < $floor} {
        refuse [format "no clock width up to %g um holds the tail node at %g V (%.3f V at %g um)" \
            $::width_max $floor $node [expr {$high * $::grid_step}]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[refused {stack $o $pair $clock $ws $wl [expr {$middle * $::grid_step}] $vicm $vicm} result]
            || [lindex $result 0] < $floor} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$high * $::grid_step}]
}

# Return the fingers of a pair device w um wide, or "" if none fits
# The count is the least multiple of pair_fingers whose finger lies within
# the tolerance of the table's.
proc pair_fingers {o w} {
    dict with o {}
    for {set nf $pair_fingers} {$w / $nf >= $finger - $finger_tolerance - 1e-9} {set nf [expr {$nf + $pair_fingers}]} {
        if {abs($w / $nf - $finger) <= $finger_tolerance + 1e-9} {return [expr {int($nf)}]}
    }
    return ""
}

# Return {w nf} of the least drawable pair width at or above w
proc drawable_pair {o w what} {
    for {} {$w <= $::width_max + 1e-9} {set w [expr {$w + $::grid_step}]} {
        set nf [pair_fingers $o $w]
        if {$nf ne ""} {return [list $w $nf]}
    }
    refuse [format "no %s width up to %g um splits into fingers of %g +- %g um" $what $::width_max \
        [dict get $o finger] [dict get $o finger_tolerance]]
}

# Return the tail's drawable widths as a sorted list of {w unit_fingers finger}
# Each of the tail's units is a multiple of unit_fingers fingers of finger
# um, on the tail finger step within the tolerance of the table's finger.
# The widths end at widest, -wmax unless given.
proc tail_widths {o {widest ""}} {
    if {$widest eq ""} {set widest $::width_max}
    dict with o {}
    set units [expr {round($itail / $ibias)}]
    set widths {}
    set low [expr {ceil(($finger - $finger_tolerance) / $tail_grid - 1e-9)}]
    set high [expr {floor(($finger + $finger_tolerance) / $tail_grid + 1e-9)}]
    for {set k [expr {int($unit_fingers)}]} {$units * $k * ($finger - $finger_tolerance) <= $widest + 1e-9} {incr k [expr {int($unit_fingers)}]} {
        for {set step $low} {$step <= $high} {set step [expr {$step + 1}]} {
            set f [expr {$step * $tail_grid}]
            set w [expr {$units * $k * $f}]
            if {$w <= $widest + 1e-9} {lappend widths [list $w $k $f]}
        }
    }
    return [lsort -real -index 0 $widths]
}

# Return {limit vds vdsat95} of the on device of a pair of width w at full
# steering: gate at vdd, drain at vdd - itail R, the whole tail through it
# Its Vgs does not depend on the load, so its Vds, Vgs - itail R, stays at
# or above vdsat95 up to a swing of 2 (Vgs - vdsat95).
proc on_device {o key w what} {
    set vdd [dict get $o vdd]
    lassign [source_at $key $vdd saturated [expr {[dict get $o itail_ua] / $w}]] vs vgs
    check_point $key $vgs $vs "the on device of the $what pair at full steering"
    set vdsat [value_at $key vdsat95 $vgs $vs]
    set vds [expr {$vdd - [dict get $o itail] * [dict get $o load] - $vs}]
    return [list [expr {2 * ($vgs - $vdsat)}] $vds $vdsat]
}

# Divider

# Size the divider and return its figures as a list of name value
proc size {o} {
    dict with o {}
    set itail_ua [expr {$itail * 1e6}]
    set sense [select_curves $corner $temp $lsense]
    set latch [select_curves $corner $temp $llatch]
    set clk [select_curves $corner $temp $lclock]
    set tail [select_curves $corner $temp $ltail]

    # Set the load for full steering
    set load [expr {$swing / (2 * $itail)}]
    set vocm [expr {$vdd - $itail * $load / 2}]
    dict set o load $load
    dict set o vocm $vocm
    dict set o itail_ua $itail_ua

    # Size the sense and latch pairs for their gains
    # In a check the widths are given, and each rule they break is noted.
    set broken {}
    if {$checking} {
        set w_sense $sense_w
        set w_latch $latch_w

        # Name each given width past -wmax
        foreach {what w} [list "sense pair" $sense_w "latch pair" $latch_w "clock pair" $clock_w tail $tail_w] {
            if {$w > $::width_max + 1e-9} {
                lappend broken [format "the %g um %s is wider than -wmax, %g um" $w $what $::width_max]
            }
        }
    } else {
        set w_sense [lindex [drawable_pair $o [gain_width $sense $vocm $itail_ua $load $sense_gain sense] sense] 0]
        set w_latch [lindex [drawable_pair $o [gain_width $latch $vocm $itail_ua $load $latch_gain latch] latch] 0]
    }

    # Split each pair into fingers
    # A given width that splits into no fingers of the table's is a broken
    # rule, and the figures name 0 fingers.
    foreach what {sense latch} {
        set nf_$what [pair_fingers $o [set w_$what]]
        if {[set nf_$what] eq ""} {
            set nf_$what 0
            lappend broken [format "the %g um %s pair splits into no multiple of %g fingers of %g +- %g um" \
                [set w_$what] $what $pair_fingers $finger $finger_tolerance]
        }
    }
    lassign [pair_gain $sense $vocm $itail_ua $load $w_sense sense] sense_gain_real
    lassign [pair_gain $latch $vocm $itail_ua $load $w_latch latch] latch_gain_real latch_source latch_vgs
    if {$sense_gain_real < $sense_gain} {
        lappend broken [format "the %g um sense pair reaches gm R %.3f, below %g" $w_sense $sense_gain_real $sense_gain]
    }
    if {$latch_gain_real < $latch_gain} {
        lappend broken [format "the %g um latch pair reaches gm R %.3f, below %g" $w_latch $latch_gain_real $latch_gain]
    }

    # Check the swing against the on devices of both pairs
    # This is the headroom rule: refuse a swing that takes the on device of
    # either pair below its saturation edge at full steering. The clock pair
    # may sit in triode, where it works as a switch, and the room under the
    # tail node is sized below from the tail node floor and the tail margin.
    lassign [on_device $o $sense $w_sense sense] sense_limit sense_on_vds sense_on_vdsat
    lassign [on_device $o $latch $w_latch latch] latch_limit latch_on_vds latch_on_vdsat
    set limit [expr {min($sense_limit, $latch_limit)}]
    set which [expr {$sense_limit <= $latch_limit ? "sense" : "latch"}]
    if {$swing > $limit} {
        set reason [format "swing %.1f mVpp exceeds the headroom limit %.1f mVpp at %s %g C, %g V, %g uA:\
            the on device of the %g um %s pair (gate at vdd, drain at vdd - itail R) falls below its saturation edge" \
            [expr {$swing * 1000}] [expr {$limit * 1000}] $corner $temp $vdd $itail_ua \
            [expr {$which eq "sense" ? $w_sense : $w_latch}] $which]
        if {!$checking} {refuse $reason}
        lappend broken $reason
    }

    # Size the clock pair for the tail node floor, then check its steering
    if {$sense ne $latch} {refuse "the stack needs the sense and latch pairs at one length"}
    if {$checking} {
        set w_clock $clock_w
    } else {
        set w_clock [lindex [drawable_pair $o [clock_width $o $sense $clk $w_sense $w_latch] clock] 0]
    }
    set nf_clock [pair_fingers $o $w_clock]
    if {$nf_clock eq ""} {
        set nf_clock 0
        lappend broken [format "the %g um clock pair splits into no multiple of %g fingers of %g +- %g um" \
            $w_clock $pair_fingers $finger $finger_tolerance]
    }
    lassign [stack $o $sense $clk $w_sense $w_latch $w_clock $vicm $vicm] tail_node pair_source
    if {$tail_node < $tail_node_min} {
        lappend broken [format "the %g um clock pair holds the tail node at %.3f V, below %g V" $w_clock $tail_node $tail_node_min]
    }
    set peak [expr {$clock / 4}]
    lassign [stack $o $sense $clk $w_sense $w_latch $w_clock [expr {$vicm + $peak}] [expr {$vicm - $peak}]] - - - sense_ua
    set clock_fraction [expr {$sense_ua / $itail_ua}]
    if {$clock_fraction < $clock_steer} {
        set reason [format "the %g um clock pair steers %.3f of the tail at the %.0f mV peak of the\
            clock, below %g (tail node %.3f V)" $w_clock $clock_fraction [expr {$clock * 500}] $clock_steer $tail_node]
        if {!$checking} {refuse $reason}
        lappend broken $reason
    }

    # Size the tail for its saturation edge below the tail node
    # The tail is a whole number of mirror units, each of unit_fingers
    # fingers, so the least drawable width that keeps the margin is taken.
    set room [expr {$tail_node - $tail_margin}]
    set units [expr {round($itail / $ibias)}]
    set w_tail ""
    if {$checking} {
        set tail_vgs [vgs_at $tail [expr {$itail_ua / $tail_w}] 0.0]
        if {$tail_vgs > [lindex $::grids($tail) 1 end]} {
            refuse [format "the %g um tail needs Vgs %.3f V, above the table" $tail_w $tail_vgs]
        }
        set tail_vdsat [value_at $tail vdsat95 $tail_vgs 0.0]
        set w_tail $tail_w
        if {$tail_vdsat > $room} {
            lappend broken [format "the %g um tail's saturation edge %.3f V sits above %.3f V\
                (tail node %.3f V less the %.0f mV margin)" $tail_w $tail_vdsat $room $tail_node [expr {$tail_margin * 1000}]]
        }
        set unit_fingers 0
        foreach candidate [tail_widths $o $tail_w] {
            lassign $candidate w k
            if {abs($w - $tail_w) < 1e-6} {
                set unit_fingers $k
                break
            }
        }
        if {!$unit_fingers} {
            lappend broken [format "the %g um tail splits into no %d units of fingers of %g +- %g um" \
                $tail_w $units $finger $finger_tolerance]
        }
    }
    foreach candidate [expr {$checking ? {} : [tail_widths $o]}] {
        lassign $candidate w k
        set tail_vgs [vgs_at $tail [expr {$itail_ua / $w}] 0.0]
        if {$tail_vgs > [lindex $::grids($tail) 1 end]} continue
        set tail_vdsat [value_at $tail vdsat95 $tail_vgs 0.0]
        if {$tail_vdsat <= $room} {
            set w_tail $w
            set unit_fingers $k
            break
        }
    }
    if {$w_tail eq ""} {
        refuse [format "no tail width up to %g um at L %g um keeps its saturation edge below %.3f V\
            (tail node %.3f V less the %.0f mV margin)" $::width_max $ltail $room $tail_node [expr {$tail_margin * 1000}]]
    }

    # Sum the output node capacitance
    # The table's capacitances are taken at Vds 0.6 V on one finger,
    # whose drain junction is larger than a shared drain's.
    set node_ff [expr {$cload * 1e15}]
    if {$::has_capacitance} {
        lassign [pair_gain $sense $vocm $itail_ua $load $w_sense sense] - sense_source sense_vgs
        set node_ff [expr {$node_ff
            + $w_sense * [value_at $sense cgg_ff_per_um $sense_vgs $sense_source]
            + $w_sense * [value_at $sense cdd_ff_per_um $sense_vgs $sense_source]
            + $w_latch * [value_at $latch cgg_ff_per_um $latch_vgs $latch_source]
            + $w_latch * [value_at $latch cdd_ff_per_um $latch_vgs $latch_source]}]
    }

    # Estimate the free-running frequency
    # In the half circuit at balance each output node holds C, 1/R and the
    # latch pair's -gm, and the other latch drives it through the sense pair's
    # gm with the feedback inverted, so the two nodes turn in quadrature at
    # gm_sense / C. The real oscillation swings far past the small-signal
    # range, which lowers the mean gm. Scale by 0.725, the ratio of the
    # schematic's free-running frequency at ss 85 C, 150 uA, to this estimate.
    set gm_sense [expr {$sense_gain_real / $load}]
    set f_free [expr {0.725 * $gm_sense / (2 * acos(-1) * $node_ff * 1e-15)}]

    set figures [list \
        itail_ua [format %.4g $itail_ua] \
        vdd_v [format %.4g $vdd] \
        vicm_v [format %.4g $vicm] \
        clock_mvpp [format %.4g [expr {$clock * 1000}]] \
        cload_ff [format %.4g [expr {$cload * 1e15}]] \
        load_ohm [format %.1f $load] \
        swing_mvpp [format %.4g [expr {$swing * 1000}]] \
        vocm_v [format %.4f $vocm] \
        headroom_swing_mvpp [format %.2f [expr {$limit * 1000}]] \
        finger_um [format %.4g $finger] \
        finger_tolerance_um [format %.4g $finger_tolerance] \
        sense_w_um [format %.4g $w_sense] \
        sense_fingers $nf_sense \
        sense_gain [format %.3f $sense_gain_real] \
        sense_on_vds_v [format %.4f $sense_on_vds] \
        sense_on_vdsat95_v [format %.4f $sense_on_vdsat] \
        latch_w_um [format %.4g $w_latch] \
        latch_fingers $nf_latch \
        latch_gain [format %.3f $latch_gain_real] \
        latch_ratio [format %.3f [expr {$w_latch / $w_sense}]] \
        latch_on_vds_v [format %.4f $latch_on_vds] \
        latch_on_vdsat95_v [format %.4f $latch_on_vdsat] \
        pair_source_v [format %.4f $pair_source] \
        clock_w_um [format %.4g $w_clock] \
        clock_fingers $nf_clock \
        clock_steered [format %.4f $clock_fraction] \
        tail_node_v [format %.4f $tail_node] \
        clock_vds_v [format %.4f [expr {$pair_source - $tail_node}]] \
        tail_w_um [format %.4g $w_tail] \
        tail_units $units \
        tail_fingers [expr {$units * $unit_fingers}] \
        ibias_ua [format %.4g [expr {$ibias * 1e6}]] \
        tail_l_um [format %.4g $ltail] \
        tail_vdsat95_v [format %.4f $tail_vdsat] \
        node_cap_ff [format %.2f $node_ff] \
        f_free_ghz [format %.3f [expr {$f_free / 1e9}]] \
        rules_broken [llength $broken]]
    return [list $figures $broken]
}

# Size from the command line, or refuse with the reason
proc main {argv} {
    if {[catch {
        set o [parse_options $argv]
        set ::grid_step [dict get $o grid]
        set ::width_max [dict get $o wmax]
        load_table [dict get $o table]
        lassign [size $o] figures broken
    } message options]} {
        if {[dict get $options -errorcode] eq {CMLDIV2 REFUSE}} {
            puts stderr "cmldiv2: $message"
        } else {
            puts stderr "cmldiv2: internal error: $message\n[dict get $options -errorinfo]"
        }
        exit 1
    }

    # Print every figure once all are known
    puts [format "# cmldiv2 sizing at %s %g C from %s" [dict get $o corner] [dict get $o temp] [dict get $o table]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
    foreach reason $broken {
        puts stderr "cmldiv2: check: $reason"
    }
}

# Run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
}
