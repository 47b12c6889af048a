# Placing and wiring cells

namespace eval fk {
    # Placed instances by cell and name
    variable placed
    array set placed {}
    # Cells whose views are written
    variable written
    array set written {}
}

# Forget a cell's instances when fk::begin starts it afresh
proc fk::_began {args} {
    variable placed
    variable written
    variable cur
    array unset placed "$cur(name),*"
    unset -nocomplain written($cur(name))
}
trace add execution ::fk::begin leave ::fk::_began

# Close a cell once fk::write_views has saved it
proc fk::_wrote {command code result op} {
    variable written
    variable cur
    if {$code == 0} {set written($cur(name)) 1}
}
trace add execution ::fk::write_views leave ::fk::_wrote

# Return the cell being drawn, refusing one already written
# Every primitive starts its own cell with fk::begin and writes it, so a
# primitive drawn after fk::begin of the cell meant to hold it leaves that
# primitive as the current cell.
proc fk::_open {proc} {
    variable written
    set top [_drawing $proc]
    if {[info exists written($top)]} {
        error "$proc: cell $top is written already; draw the cells to place before fk::begin of the cell that holds them"
    }
    return $top
}

# Check a plain name
proc fk::_plain {proc what v} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} {
        error "$proc: $what '$v' is not a plain name"
    }
}

# Return the cell being drawn
proc fk::_drawing {proc} {
    variable cur
    if {$cur(name) eq ""} {error "$proc: no cell started, call fk::begin first"}
    return $cur(name)
}

# Mirror a box about the origin, then move it to X Y
proc fk::_move {box mirror x y} {
    lassign $box x1 y1 x2 y2
    if {$mirror eq "x"} {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
    if {$mirror eq "y"} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    return [list [snap [expr {$x1 + $x}]] [snap [expr {$y1 + $y}]] \
        [snap [expr {$x2 + $x}]] [snap [expr {$y2 + $y}]]]
}

proc fk::place {inst cell args} {
    variable placed
    set top [_open fk::place]

    # Check the names
    _plain fk::place INST $inst
    if {[info exists placed($top,$inst)]} {
        error "fk::place: INST $inst is already placed in cell $top"
    }
    _plain fk::place CELL $cell
    if {$cell eq $top} {error "fk::place: CELL $cell is the cell being drawn"}
    set dir [config -out]
    foreach ext {mag pins} {
        set path [file join $dir $cell.$ext]
        if {![file exists $path]} {error "fk::place: CELL $cell has no $path"}
    }

    # Check the options
    set o [_opts fk::place {-at "\0required" -mirror none} $args]
    set at [dict get $o -at]
    if {[catch {llength $at} n] || $n != 2
        || ![string is double -strict [lindex $at 0]]
        || ![string is double -strict [lindex $at 1]]} {
        error "-at {$at}: not two numbers X Y"
    }
    lassign [lmap v $at {snap $v}] x y
    set mirror [dict get $o -mirror]
    if {$mirror ni {none x y}} {error "-mirror $mirror: unknown mirror, use none, x or y"}
    set pins [read_pins $cell]

    # Place the cell's origin at X Y
    # Give getcell the path, so that a cell not yet in memory is read from the
    # output folder and not from an earlier folder on Magic's search path.
    # Magic's orientation v flips y and h flips x.
    set orient [dict get {none {} x v y h} $mirror]
    set use [mg getcell [file join $dir $cell] {*}$orient child 0 0 parent ${x}um ${y}um]
    if {$use eq ""} {error "fk::place: Magic did not place CELL $cell (see its messages above)"}
    mg identify $inst
    set bbox [lmap v [mg box values] {snap $v}]
    mg select clear

    # Keep the moved pins
    set moved {}
    foreach p $pins {
        lassign $p name layer x1 y1 x2 y2
        lappend moved [list $name $layer {*}[_move [list $x1 $y1 $x2 $y2] $mirror $x $y]]
    }
    set placed($top,$inst) [dict create cell $cell pins $moved bbox $bbox]
    return $inst
}

# Look up a placed instance
proc fk::_instance {proc what inst} {
    variable placed
    set top [_drawing $proc]
    if {![info exists placed($top,$inst)]} {
        error "$proc: $what: no instance $inst placed in cell $top"
    }
    return $placed($top,$inst)
}

# Look up the boxes of an instance's pin
proc fk::_pins {proc inst_what pin_what inst pin} {
    set record [_instance $proc $inst_what $inst]
    set found [lsearch -all -inline -exact -index 0 [dict get $record pins] $pin]
    if {![llength $found]} {
        error "$proc: $pin_what: instance $inst (cell [dict get $record cell]) has no pin $pin"
    }
    return [lmap p $found {lrange $p 1 end}]
}

proc fk::inst_pin {inst pin} {
    return [lindex [_pins fk::inst_pin "INST $inst" "PIN $pin" $inst $pin] 0]
}

proc fk::inst_pins {inst pin} {
    return [_pins fk::inst_pins "INST $inst" "PIN $pin" $inst $pin]
}

proc fk::inst_bbox {inst} {
    return [dict get [_instance fk::inst_bbox "INST $inst" $inst] bbox]
}

# Find the first pin of an INST.PIN option
proc fk::_end {proc opt ref} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)$} $ref -> inst pin]} {
        error "$opt $ref: not INST.PIN"
    }
    return [lindex [_pins $proc "$opt $ref" "$opt $ref" $inst $pin] 0]
}

proc fk::wire {net args} {
    _open fk::wire
    _plain fk::wire NET $net
    set o [_opts fk::wire {-from "\0required" -to "\0required" -layer "\0required" -width "" -at ""} $args]
    dict with o {}

    # Check the layer and the ends
    if {${-layer} ni {m2 m3}} {
        error "-layer ${-layer}: a layer fk::wire cannot reach, use m2 or m3"
    }
    set ends {}
    foreach opt {-from -to} {
        set ref [dict get $o $opt]
        set pin [_end fk::wire $opt $ref]
        if {[lindex $pin 0] ni {m1 m2}} {
            error "$opt $ref: pin on [lindex $pin 0], a layer fk::wire cannot reach"
        }
        lappend ends [list "$opt $ref" {*}$pin]
    }

    # Check the width
    set least $fk::rule::Mn_a
    if {${-width} eq ""} {
        set width $least
    } else {
        set width [_num -width ${-width}]
        if {$width < $least - 1e-9} {
            error "-width $width: below the least ${-layer} width $least um (Mn.a)"
        }
        set width [snap $width]
    }

    # Plan the shapes, drawing nothing yet
    if {${-layer} eq "m3"} {
        set plan [_plan_m3 $ends $width ${-at}]
    } else {
        if {${-at} ne ""} {error "-at ${-at}: only a metal3 wire takes -at"}
        set plan [_plan_m2 $ends $width]
    }

    # Paint the metal, then the vias
    # Paint each via after its metal, and via1 before the via2 stacked on it,
    # so that Magic keeps both contacts.
    foreach shape [dict get $plan shapes] {paint {*}$shape}

    # Label the wire with its net
    _box {*}[dict get $plan wire]
    mg label $net c ${-layer}
    return $net
}

# Lengthen a box along one axis to the least metal area (Mn.d)
proc fk::_least_area {box axis} {
    lassign $box x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    if {$area >= $fk::rule::Mn_d - 1e-9} {return $box}
    set g $fk::rule::grid
    if {$axis eq "x"} {
        set add [expr {$fk::rule::Mn_d / ($y2 - $y1) - ($x2 - $x1)}]
        set d [expr {ceil($add / 2.0 / $g - 1e-6) * $g}]
        return [list [snap [expr {$x1 - $d}]] $y1 [snap [expr {$x2 + $d}]] $y2]
    }
    set add [expr {$fk::rule::Mn_d / ($x2 - $x1) - ($y2 - $y1)}]
    set d [expr {ceil($add / 2.0 / $g - 1e-6) * $g}]
    return [list $x1 [snap [expr {$y1 - $d}]] $x2 [snap [expr {$y2 + $d}]]]
}

# Magic's via area round a square cut at X Y (its lower left corner)
proc fk::_via_area {layer x y cut area} {
    set d [expr {($area - $cut) / 2.0}]
    return [list $layer [snap [expr {$x - $d}]] [snap [expr {$y - $d}]] \
        [snap [expr {$x + $cut + $d}]] [snap [expr {$y + $cut + $d}]]]
}

# Plan a vertical metal3 wire with a via stack at each end
proc fk::_plan_m3 {ends width at} {
    namespace upvar ::fk::rule V2_a cut V2_b space V2_c c2 V2_c1 e2 \
        V1_a v1_a V1_c c1 V1_c1 e1 Mn_c mc Mn_c1 me v2_area va v1_area v1_area

    # Count the vias across the wire (Mn.c each side)
    set n [expr {max(1, int(floor(($width - 2*$mc + $space) / ($cut + $space) + 1e-9)))}]
    set row [expr {$n * $cut + ($n - 1) * $space}]
    set pitch [expr {$cut + $space}]

    # Find the x range both pins reach
    # A via keeps the endcap of its pin's metal along the pin (V1.c1, V2.c1)
    # and the side enclosure across it (V1.c, V2.c).
    set lo {}
    set hi {}
    set spans {}
    foreach end $ends {
        lassign $end ref layer x1 y1 x2 y2
        set e [expr {$layer eq "m1" ? $e1 : $e2}]
        set c [expr {$layer eq "m1" ? $c1 : $c2}]
        if {$y2 - $y1 < $cut + 2*$c - 1e-9} {
            error "$ref: pin [format %.3f [expr {$y2 - $y1}]] um high, too low for a via"
        }
        lappend lo [expr {$x1 + $e + $row / 2.0}]
        lappend hi [expr {$x2 - $e - $row / 2.0}]
        lappend spans "[lindex $ref 1] x $x1 to $x2"
    }
    set r1 [snap [tcl::mathfunc::max {*}$lo]]
    set r2 [snap [tcl::mathfunc::min {*}$hi]]
    set refs "[lindex $ends 0 0] and [lindex $ends 1 0]"
    if {$r2 < $r1 - 1e-9} {
        error "$refs: the pins share no x where a row of $n via(s) reaches both ([join $spans {, }])"
    }

    # Choose the wire's x
    if {$at eq ""} {
        set at [snap [expr {($r1 + $r2) / 2.0}]]
    } else {
        set at [snap [_num -at $at]]
        if {$at < $r1 - 1e-9 || $at > $r2 + 1e-9} {
            error "-at $at: outside x $r1 to $r2, where a via reaches both pins ([join $spans {, }])"
        }
    }

    # Set each end's via row on its pin's middle
    set rows {}
    foreach end $ends {
        lassign $end ref layer x1 y1 x2 y2
        lappend rows [snap [expr {($y1 + $y2 - $cut) / 2.0}]]
    }
    lassign $rows ya yb
    set dy [expr {abs($yb - $ya)}]
    if {$dy < 1e-9} {error "$refs: a wire of zero length"}
    if {$dy < $pitch - 1e-9} {
        error "$refs: the via rows lie [format %.3f $dy] um apart in y, less than the via pitch [format %.2f $pitch] um"
    }

    # Wire, endcaps past the outer cuts (Mn.c1)
    set wx1 [snap [expr {$at - $width / 2.0}]]
    set wx2 [snap [expr {$wx1 + $width}]]
    set wy1 [snap [expr {min($ya, $yb) - $me}]]
    set wy2 [snap [expr {max($ya, $yb) + $cut + $me}]]
    set wire [_least_area [list $wx1 $wy1 $wx2 $wy2] y]
    set shapes [list [list m3 {*}$wire]]

    # Pads and cuts at each end
    set cx1 [snap [expr {$at - $row / 2.0}]]
    set cx2 [snap [expr {$at + $row / 2.0}]]
    set vias {}
    foreach end $ends y $rows {
        lassign $end ref layer
        set y2 [snap [expr {$y + $cut}]]

        # Metal2 pad inside a metal2 pin, endcaps along it (V2.c1)
        if {$layer eq "m2"} {
            lappend shapes [list m2 [expr {$cx1 - $e2}] [expr {$y - $c2}] [expr {$cx2 + $e2}] [expr {$y2 + $c2}]]
        }

        # Metal1 pad and a metal2 pad enclosing via1 and via2 (Mn.c1, V2.c1)
        # The metal2 pad stands alone, so it is lengthened to the least area.
        if {$layer eq "m1"} {
            lappend shapes [list m1 [expr {$cx1 - $e1}] [expr {$y - $c1}] [expr {$cx2 + $e1}] [expr {$y2 + $c1}]]
            set pad [list [expr {$cx1 - max($e2, $me)}] [expr {$y - max($c2, $mc)}] \
                [expr {$cx2 + max($e2, $me)}] [expr {$y2 + max($c2, $mc)}]]
            lappend shapes [list m2 {*}[_least_area [lmap v $pad {snap $v}] x]]
        }

        # Magic's via areas, each cut with its border round it
        for {set i 0} {$i < $n} {incr i} {
            set vx [expr {$cx1 + $i * $pitch}]
            if {$layer eq "m1"} {lappend vias [_via_area via1 $vx $y $v1_a $v1_area]}
            lappend vias [_via_area via2 $vx $y $cut $va]
        }
    }
    return [dict create wire $wire shapes [concat $shapes $vias]]
}

# Plan a horizontal metal2 wire, via1 at a metal1 end
proc fk::_plan_m2 {ends width} {
    namespace upvar ::fk::rule V1_a cut V1_b space V1_c c1 V1_c1 e1 \
        Mn_a least Mn_c mc Mn_c1 me v1_area va

    # Overlap in y
    lassign $ends a b
    set refs "[lindex $a 0] and [lindex $b 0]"
    set oy1 [expr {max([lindex $a 3], [lindex $b 3])}]
    set oy2 [expr {min([lindex $a 5], [lindex $b 5])}]
    if {$oy2 - $oy1 < 1e-9} {
        error "$refs: the pins do not overlap in y, which a metal2 wire needs"
    }
    set jy1 [snap [expr {($oy1 + $oy2 - $width) / 2.0}]]
    set jy2 [snap [expr {$jy1 + $width}]]

    # Order the ends left to right
    if {[lindex $a 4] < [lindex $b 2] - 1e-9} {
        set pair [list $a $b]
    } elseif {[lindex $b 4] < [lindex $a 2] - 1e-9} {
        set pair [list $b $a]
    } else {
        error "$refs: the pins meet in x, a wire of zero length"
    }

    # Reach into each end
    set jx {}
    set pads {}
    set vias {}
    set m1ends 0
    foreach end $pair side {left right} {
        lassign $end ref layer x1 y1 x2 y2
        set inner [expr {$side eq "left" ? $x2 : $x1}]
        set out [expr {$side eq "left" ? -1 : 1}]

        # Overlap a metal2 pin by up to the least width
        if {$layer eq "m2"} {
            lappend jx [expr {$inner + $out * min($least, $x2 - $x1)}]
            continue
        }

        # Set a via1 column inside a metal1 pin, endcap at its inner edge (V1.c1)
        incr m1ends
        if {$x2 - $x1 < $cut + 2*$e1 - 1e-9} {
            error "$ref: pin [format %.3f [expr {$x2 - $x1}]] um long, too short for a via1"
        }
        set lo [expr {max($jy1 + $mc, $y1 + $c1)}]
        set hi [expr {min($jy2 - $mc, $y2 - $c1)}]
        set n [expr {int(floor(($hi - $lo + $space) / ($cut + $space) + 1e-9))}]
        if {$n < 1} {
            error "$ref: the wire and the pin share [format %.3f [expr {max(0, $hi - $lo + 2*$mc)}]] um in y, too little for a via1"
        }
        set column [expr {$n * $cut + ($n - 1) * $space}]
        set cy [snap [expr {($lo + $hi - $column) / 2.0}]]
        set cxa [snap [expr {$inner + $out * $e1}]]
        set cxb [snap [expr {$cxa + $out * $cut}]]
        set vx1 [expr {min($cxa, $cxb)}]
        lappend jx [expr {$cxb + $out * $me}]
        lappend pads [list m1 [expr {$vx1 - $e1}] [expr {$cy - $c1}] \
            [expr {$vx1 + $cut + $e1}] [expr {$cy + $column + $c1}]]
        for {set i 0} {$i < $n} {incr i} {
            lappend vias [_via_area via1 $vx1 [expr {$cy + $i * ($cut + $space)}] $cut $va]
        }
    }

    # Wire, lengthened into the pins when it stands alone on metal2
    lassign $jx jx1 jx2
    set wire [list [snap $jx1] $jy1 [snap $jx2] $jy2]
    if {$m1ends == 2} {set wire [_least_area $wire x]}
    return [dict create wire $wire shapes [concat [list [list m2 {*}$wire]] $pads $vias]]
}

proc fk::port {name args} {
    _open fk::port
    _plain fk::port NAME $name
    set o [_opts fk::port {-from "\0required"} $args]
    set pin [_end fk::port -from [dict get $o -from]]

    # Copy the pin's metal here and label it
    paint {*}$pin
    pin $name {*}$pin
    return $name
}
