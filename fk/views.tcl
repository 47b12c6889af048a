# Cell views

# Write the three views
proc fk::write_views {ports lines {subckts {}}} {
    variable cur
    set name $cur(name)
    set dir [config -out]
    file mkdir $dir

    # Check every port has a pin
    foreach p $ports {
        if {[lsearch -index 0 $cur(pins) $p] < 0} {
            error "fk: cell $name has no pin $p on its layout"
        }
    }

    # Save the layout
    mg select top cell
    mg select clear
    mg cellname filepath $name $dir
    mg save

    # Write the pins
    set f [open [file join $dir $name.pins] w]
    foreach p $cur(pins) {puts $f [join $p " "]}
    close $f

    # Write the subckt
    set f [open [file join $dir $name.spice] w]
    puts $f "* $name: written by fukuro (fk) from the generator's arguments"
    foreach s $subckts {puts $f $s}
    puts $f ".subckt $name [join $ports " "]"
    foreach l $lines {puts $f $l}
    puts $f ".ends $name"
    close $f
    return $name
}

# Read a written cell's pins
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

# Read a written cell's subckt
proc fk::read_subckt {name} {
    set f [open [file join [config -out] $name.spice] r]
    set text [read $f]
    close $f
    return [string trimright $text]
}
