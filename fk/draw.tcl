# fk/draw.tcl: paint in um on the 5 nm grid, contacts, via1, straps, pins.
# Runs inside Magic (ihp-sg13g2 technology, units microns).

namespace eval fk {
    # The cell being drawn: its name and its pins {name layer x1 y1 x2 y2}.
    variable cur
    array set cur {name "" pins {}}
}

# Magic's own commands fail (with an empty message) when they are called from
# inside a namespace, so fk calls each of them at the global level.
proc fk::mg {args} {
    uplevel #0 $args
}

# Snap a length in um to the 5 nm grid.
proc fk::snap {x} {
    set g $fk::rule::grid
    return [format %.3f [expr {round($x / $g) * $g}]]
}

proc fk::_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    mg box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# Paint one Magic layer (ndiff, poly, ndc, m1, via1, m2, psd, ...) on a box in um.
proc fk::paint {layer x1 y1 x2 y2} {
    _box $x1 $y1 $x2 $y2
    mg paint $layer
}

# A label that is a port, on a metal box; the pin is kept for the .pins view.
proc fk::pin {name layer x1 y1 x2 y2} {
    variable cur
    _box $x1 $y1 $x2 $y2
    mg label $name c $layer
    mg port make
    lappend cur(pins) [list $name $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# via1 centred at (x, y): the contact area (cut plus Mn.c), a metal1 pad with
# V1.c on the sides and V1.c1 at the ends along y, a metal2 pad with Mn.c1
# along x. The caller's column (metal1, vertical) and strap (metal2,
# horizontal) carry on past the pads.
proc fk::via1 {x y} {
    set a [expr {$fk::rule::v1_area / 2.0}]
    set e1 [expr {$a + $fk::rule::V1_c1}]
    set s1 [expr {$fk::rule::m1_col / 2.0}]
    paint m1 [expr {$x - $s1}] [expr {$y - $e1}] [expr {$x + $s1}] [expr {$y + $e1}]
    paint m2 [expr {$x - $e1}] [expr {$y - $a}] [expr {$x + $e1}] [expr {$y + $a}]
    paint via1 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# Start a new, empty cell NAME in Magic (never the copy on disk).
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

# Bounding box of a cell in um, as Magic has it.
proc fk::bbox {name} {
    set here [mg cellname list self]
    mg load $name
    mg select top cell
    set bb [mg box values]
    mg select clear
    if {$here ne "" && $here ne $name} {mg load $here}
    return $bb
}
