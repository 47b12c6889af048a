# fk/views.tcl: writes the cell being drawn as NAME.mag, NAME.pins and NAME.spice.
# NAME.pins: one line a pin: name layer x1 y1 x2 y2 (um).
# NAME.spice: a netgen-style subckt written from the proc's arguments, which says
# what the proc meant to draw. It is not the LVS reference: sign-off compares each
# layout with a netlist written apart from the generator (tests/cases/).

# ports: the subckt's ports in order; lines: its device and instance lines;
# subckts: subckt texts of enclosed cells, written before it.
proc fk::write_views {ports lines {subckts {}}} {
    variable cur
    set name $cur(name)
    set dir [config -out]
    file mkdir $dir
    foreach p $ports {
        if {[lsearch -index 0 $cur(pins) $p] < 0} {
            error "fk: cell $name has no pin $p on its layout"
        }
    }
    mg select top cell
    mg select clear
    mg cellname filepath $name $dir
    mg save

    set f [open [file join $dir $name.pins] w]
    foreach p $cur(pins) {puts $f [join $p " "]}
    close $f

    set f [open [file join $dir $name.spice] w]
    puts $f "* $name: written by fukuro (fk) from the generator's arguments"
    foreach s $subckts {puts $f $s}
    puts $f ".subckt $name [join $ports " "]"
    foreach l $lines {puts $f $l}
    puts $f ".ends $name"
    close $f
    return $name
}

# The pins of a cell already written: list of {name layer x1 y1 x2 y2}.
proc fk::read_pins {name} {
    set path [file join [config -out] $name.pins]
    set f [open $path r]
    set pins {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 6} {
            close $f
            error "fk: $path: cannot read pin line '$line'"
        }
        lappend pins $line
    }
    close $f
    return $pins
}

# The subckt text of a cell already written (for a cell that encloses it).
proc fk::read_subckt {name} {
    set f [open [file join [config -out] $name.spice] r]
    set text [read $f]
    close $f
    return [string trimright $text]
}
