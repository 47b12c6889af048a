# Bus of metal2 straps

# Check the arguments, draw nothing
proc fk::bus_plan {name argv} {
    _name fk::bus $name
    set o [_opts fk::bus {-nets "\0required" -length "\0required" -width 0 -space 0} $argv]
    dict with o {}

    # Nets, one strap each
    if {![llength ${-nets}]} {error "-nets: no net"}
    foreach net ${-nets} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {error "-nets: '$net' is not a net name"}
        if {[llength [lsearch -all -exact ${-nets} $net]] > 1} {error "-nets: $net given twice"}
    }

    # Length and strap width
    set length [_num -length ${-length}]
    if {$length <= 0} {error "-length $length: must be above 0"}
    set width [_num -width ${-width}]
    if {$width == 0} {set width $fk::rule::m2_strap}
    if {$width < $fk::rule::Mn_a} {error "-width $width: below Mn.a, $fk::rule::Mn_a um"}

    # Space between straps
    # Keep a wide strap clear of its neighbours by Mn.e, not Mn.b.
    set least [expr {$width > 0.39 ? $fk::rule::Mn_e : $fk::rule::Mn_b}]
    set space [_num -space ${-space}]
    if {$space == 0} {set space [expr {$width > 0.39 ? $fk::rule::Mn_e : $fk::rule::m2_gap}]}
    if {$space < $least - 1e-9} {
        error "-space $space: below the least space $least um between these straps ([expr {$width > 0.39 ? "Mn.e" : "Mn.b"}])"
    }
    if {abs([snap $space] - $space) > 1e-9} {error "-space $space: not on the 5 nm grid"}
    return [dict create name $name nets ${-nets} length $length width $width space $space]
}

proc fk::bus {name args} {
    set p [bus_plan $name $args]
    dict with p {}
    begin $name

    # Draw the straps from the top down
    set y 0.0
    foreach net $nets {
        paint m2 0 [expr {$y - $width}] $length $y
        pin $net m2 0 [expr {$y - $width}] $length $y
        set y [expr {$y - $width - $space}]
    }
    return [write_views $nets [list "* -nets {$nets} -length $length -width $width -space $space"]]
}
