# Divider wiring against targets

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set kinds {output tail clock_drain}

# Report a usage error
proc usage {message} {
    puts stderr "wiring: $message"
    puts stderr "usage: tclsh benches/meas/wiring.tcl NETLIST \[TARGETS\] (without TARGETS it prints every node's total)"
    exit 2
}

# Stop on an input the check cannot read
proc refuse {message} {
    puts stderr "wiring: error, $message"
    exit 2
}

# Read a file's lines
proc read_lines {path what} {
    if {![file isfile $path]} {refuse "no $what $path"}
    set f [open $path]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {refuse "$what $path is empty"}
    return [split $text \n]
}

# Read the capacitors of a flat netlist
# Fills total(NODE) in fF, count(NODE) and between(A,B) with A before B in
# sort order. A capacitor of value 0 still counts as one on its node.
proc read_netlist {path} {
    global number_pattern total count between
    set name [file tail $path]

    # Join continuation lines to their card
    set cards {}
    set line_number 0
    foreach line [read_lines $path netlist] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {refuse "$name line $line_number continues no card"}
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $line_number $line]
    }

    # Take each card
    # Refuse a second .subckt, since the flat node names of two subcircuits
    # would add up as one node.
    set capacitors 0
    set subckts 0
    foreach card $cards {
        lassign $card line_number line
        set fields [regexp -all -inline {\S+} $line]
        set where "$name line $line_number"
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^\.subckt$} {
                if {[incr subckts] > 1} {refuse "$where: a second .subckt, the script reads one flat subcircuit"}
            }
            {^\.ends$} - {^x} - {^r} {}
            {^c} {
                if {[llength $fields] != 4} {
                    refuse "$where: capacitor with [llength $fields] fields, expected NAME NODE NODE FARADS: '$line'"
                }
                lassign $fields cap a b value
                if {![regexp $number_pattern $value]} {
                    refuse "$where: capacitor $cap value '$value' is not a plain number in farads"
                }
                if {$value < 0} {refuse "$where: capacitor $cap is negative ($value)"}
                if {$a eq $b} {refuse "$where: capacitor $cap joins node $a to itself"}

                # Add it to both nodes and to their pair
                set ff [expr {double($value) * 1e15}]
                foreach node [list $a $b] {
                    if {![info exists total($node)]} {
                        set total($node) 0.0
                        set count($node) 0
                    }
                    set total($node) [expr {$total($node) + $ff}]
                    incr count($node)
                }
                set key [join [lsort [list $a $b]] ,]
                if {![info exists between($key)]} {set between($key) 0.0}
                set between($key) [expr {$between($key) + $ff}]
                incr capacitors
            }
            default {refuse "$where: a line the script cannot read: '$line'"}
        }
    }
    if {!$capacitors} {refuse "netlist $path holds no capacitor"}
    return $capacitors
}

# Read the targets
# Returns a list of {node kind complement target}, in the file's order.
proc read_targets {path} {
    global number_pattern kinds
    set name [file tail $path]
    set targets {}
    set line_number 0
    foreach line [read_lines $path targets] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set where "$name line $line_number"

        # Check each field
        if {[llength $fields] != 4} {
            refuse "$where: [llength $fields] fields, expected NODE KIND COMPLEMENT TARGET_FF: '$line'"
        }
        lassign $fields node kind complement target
        if {$kind ni $kinds} {refuse "$where: kind '$kind' is not one of [join $kinds {, }]"}
        if {$complement eq $node} {refuse "$where: node $node is its own complement"}
        if {![regexp $number_pattern $target] || $target < 0} {
            refuse "$where: target '$target' is not a plain number of fF, 0 or more"
        }
        foreach entry $targets {
            if {[lindex $entry 0] eq $node} {refuse "$where: node $node is listed twice"}
        }
        lappend targets [list $node $kind $complement [expr {double($target)}]]
    }
    if {![llength $targets]} {refuse "targets $path lists no node"}
    return $targets
}

# Read the arguments
if {$argc < 1 || $argc > 2} {usage "expected a netlist and an optional targets file"}
lassign $argv netlist targets_file
set capacitors [read_netlist $netlist]

# Print every node's total, without targets
if {$argc == 1} {
    puts "wiring: $netlist, $capacitors capacitors, totals in fF"
    puts [format "%-24s %10s %6s" node total_ff caps]
    foreach node [lsort -dictionary [array names total]] {
        puts [format "%-24s %10.3f %6d" $node $total($node) $count($node)]
    }
    puts "wiring: [array size total] nodes"
    exit 0
}

# Check that every node and complement has a capacitor
set targets [read_targets $targets_file]
foreach entry $targets {
    lassign $entry node kind complement
    if {![info exists total($node)]} {refuse "node $node has no capacitor in $netlist"}
    if {$complement ne "-" && ![info exists total($complement)]} {
        refuse "complement $complement of node $node has no capacitor in $netlist"
    }
}

# Judge each node
# The complement counts once more, since the two outputs of a latch swing in
# opposite directions.
puts "wiring: $netlist against $targets_file, in fF, effective = total + coupling to the complement"
puts [format "%-12s %-12s %10s %-12s %10s %10s %10s  %s" node kind total complement coupling effective target verdict]
set within 0
foreach entry $targets {
    lassign $entry node kind complement target
    set coupled 0.0
    if {$complement ne "-"} {
        set key [join [lsort [list $node $complement]] ,]
        if {[info exists between($key)]} {set coupled $between($key)}
    }
    set effective [expr {$total($node) + $coupled}]
    if {$effective <= $target} {
        set verdict within
        incr within
    } else {
        set verdict over
    }
    puts [format "%-12s %-12s %10.3f %-12s %10.3f %10.3f %10.3f  %s" \
        $node $kind $total($node) $complement $coupled $effective $target $verdict]
}

# Print the summary
puts "wiring: $within of [llength $targets] nodes within target"
exit [expr {$within == [llength $targets] ? 0 : 1}]
