# Drawing in Magic

namespace eval fk {
    # Cell being drawn, its pins
    variable cur
    array set cur {name "" pins {}}
}

# Call each Magic command at the global level, since Magic's own commands
# fail with an empty message when called from inside a namespace.
proc fk::mg {args} {
    uplevel #0 $args
}

# Snap to the 5 nm grid
proc fk::snap {x} {
    set g $fk::rule::grid
    return [format %.3f [expr {round($x / $g) * $g}]]
}

# Set the box in um
proc fk::_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    mg box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# Paint one layer on a box
proc fk::paint {layer x1 y1 x2 y2} {
    _box $x1 $y1 $x2 $y2
    mg paint $layer
}

# Label a port, keep its pin
proc fk::pin {name layer x1 y1 x2 y2} {
    variable cur
    _box $x1 $y1 $x2 $y2
    mg label $name c $layer
    mg port make
    lappend cur(pins) [list $name $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Draw a via1 at a point. Its metal1 pad has end caps only along y and its
# metal2 pad only along x, since the caller's metal1 column and metal2 strap
# carry on past them.
proc fk::via1 {x y} {
    set a [expr {$fk::rule::v1_area / 2.0}]
    set e1 [expr {$a + $fk::rule::V1_c1}]
    set s1 [expr {$fk::rule::m1_col / 2.0}]
    paint m1 [expr {$x - $s1}] [expr {$y - $e1}] [expr {$x + $s1}] [expr {$y + $e1}]
    paint m2 [expr {$x - $e1}] [expr {$y - $a}] [expr {$x + $e1}] [expr {$y + $a}]
    paint via1 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# Start an empty cell, never the copy on disk
proc fk::begin {name} {
    variable cur
    if {[mg cellname list exists $name] ne "0"} {
        mg cellname delete $name
    }
    mg cellname create $name
    mg load $name
    set cur(name) $name
    set cur(pins) {}
}

# Bounding box in um
proc fk::bbox {name} {
    set here [mg cellname list self]
    mg load $name
    mg select top cell
    set bb [mg box values]
    mg select clear
    if {$here ne "" && $here ne $name} {mg load $here}
    return $bb
}
