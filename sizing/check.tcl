# cmldiv2 sizing against the schematic

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ngspice.tcl]
set script [file join $root sizing cmldiv2.tcl]
set deck [file join $root benches char latch_dc.sp]
set work [file join $root build check]
set default_netlist [file join $root build sch cmldiv2.spice]

# Largest relative difference of a simulated figure from the script's
set tolerance 0.10

# Figures the deck simulates, each compared with the script's
set compared {load_ohm swing_mvpp sense_gain latch_gain clock_steered tail_node_v pair_source_v}

# Checks the deck makes of its own measures
set deck_checks {full_bias full_current full_steering balance_bias balance_current
    balance_outputs balance_pairs balance_sides peak_bias peak_current}

# Devices of cml_latch, the pair each belongs to, the script's width and fingers
set devices {
    XMSP {sense pair} sense_w_um sense_fingers
    XMSN {sense pair} sense_w_um sense_fingers
    XMLP {latch pair} latch_w_um latch_fingers
    XMLN {latch pair} latch_w_um latch_fingers
    XMCS {clock pair} clock_w_um clock_fingers
    XMCH {clock pair} clock_w_um clock_fingers
    XMT  tail         tail_w_um  tail_fingers
}

# Stop at once with a message
proc fail {message} {
    puts stderr "check: $message"
    exit 1
}

# Return {ratio ok} of a simulated figure against the script's
# The tolerance is relative to the script's value, so a script value of zero
# never passes.
proc within {script_value simulated tolerance} {
    if {$script_value == 0} {return [list 0 0]}
    set ratio [expr {double($simulated) / $script_value}]
    return [list $ratio [expr {abs($ratio - 1) <= $tolerance}]]
}

# Parse a SPICE number with an optional scale suffix, or return ""
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa - - suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {set value [expr {$value * [dict get $scale [string tolower $suffix]]}]}
    return $value
}

# Return the devices of the netlist's cml_latch as a dict of name to
# {w_um l_um ng m}, or stop naming what is missing
proc read_latch {netlist} {
    global devices

    # Join continuation lines and find the subckt
    set lines {}
    foreach line [split [read_text $netlist] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines {^\.subckt\s+cml_latch\s}]
    if {$start < 0} {fail "$netlist: no .subckt cml_latch"}
    set end [lsearch -start $start -regexp $lines {^\.ends\M}]
    if {$end < 0} {fail "$netlist: .subckt cml_latch has no .ends"}

    # Read each device's parameters
    set names [lmap {name pair figure fingers} $devices {set name}]
    set found [dict create]
    foreach line [lrange $lines $start+1 $end-1] {
        set name [string toupper [lindex [split [string trim $line]] 0]]
        if {$name ni $names} continue
        set values [dict create]
        foreach parameter {w l ng m} {
            if {![regexp -nocase "\\s$parameter=(\\S+)" $line -> text]} {fail "$netlist: $name has no $parameter=: $line"}
            set value [spice_number $text]
            if {$value eq ""} {fail "$netlist: $name $parameter='$text' is not a number: $line"}
            dict set values $parameter $value
        }
        if {[dict exists $found $name]} {fail "$netlist: $name appears twice in cml_latch"}
        dict set found $name [list [expr {[dict get $values w] * 1e6}] [expr {[dict get $values l] * 1e6}] \
            [expr {round([dict get $values ng])}] [expr {round([dict get $values m])}]]
    }
    foreach {name pair figure fingers} $devices {
        if {![dict exists $found $name]} {fail "$netlist: cml_latch lacks $name ($pair)"}
    }
    return $found
}

# Run the sizing script at its default point, return {corner temp figures}
proc run_sizing {} {
    global script
    puts "check: sizing/cmldiv2.tcl at its default point"
    flush stdout
    if {[catch {exec [info nameofexecutable] $script </dev/null 2>@1} out]} {
        fail "sizing/cmldiv2.tcl failed: $out"
    }
    set figures [dict create]
    set corner ""
    foreach line [split $out \n] {
        if {[regexp {^# cmldiv2 sizing at (\S+) (\S+) C } $line -> corner temp]} continue
        if {$line eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "sizing/cmldiv2.tcl printed an unparsed line: $line"
        }
        dict set figures $name $value
    }
    if {$corner eq ""} {fail "sizing/cmldiv2.tcl printed no line naming its corner"}
    return [list $corner $temp $figures]
}

# Run the deck on the netlist at the script's point
# Returns {figures failed_checks}.
proc run_deck {netlist corner temp figures} {
    global deck work compared deck_checks

    # Write the run copy at the script's point and run it
    set point [dict create vdd [dict get $figures vdd_v] vicm [dict get $figures vicm_v] \
        itail [expr {[dict get $figures itail_ua] * 1e-6}] load [dict get $figures load_ohm] \
        clock [expr {[dict get $figures clock_mvpp] / 1000.0}]]
    puts "check: ngspice benches/char/latch_dc.sp on [file tail $netlist] at $corner $temp C"
    flush stdout
    if {[catch {
        set text [read_text $deck]
        set text [replace_line $text {^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$} ".lib cornerMOSlv.lib mos_$corner"]
        set text [replace_line $text {^\.temp\s+\S+\s*$} ".temp $temp"]
        set text [replace_line $text {^\.include\s+\S+\s*$} ".include $netlist"]
        dict for {name value} $point {
            set text [replace_line $text "^\\.param\\s+$name=\\S+\\s*\$" ".param $name=$value"]
        }
        set log [run_ngspice $work latch_dc.sp $text]
    } message]} {
        fail "benches/char/latch_dc.sp: $message"
    }
    set output [read_text $log]

    # Read the figures and the deck's own checks
    set simulated [dict create]
    set passed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line]} {fail "$log: ngspice error: [string trim $line]"}
        if {[regexp {^latch_dc figure (\w+) (\S*)$} $line -> name value]} {
            if {![string is double -strict $value]} {fail "$log: figure $name is not a number: '$value'"}
            if {[dict exists $simulated $name]} {fail "$log: figure $name printed twice"}
            dict set simulated $name $value
        } elseif {[regexp {^latch_dc check (\w+) (\S+)$} $line -> name verdict]} {
            dict set passed $name $verdict
        }
    }
    if {![regexp -line {^latch_dc done\s*$} $output]} {fail "$log: no end line, the run stopped early"}
    set failed {}
    foreach name $deck_checks {
        if {![dict exists $passed $name]} {fail "$log: the deck printed no check $name"}
        if {[dict get $passed $name] ne "pass"} {lappend failed $name}
    }
    foreach name $compared {
        if {![dict exists $simulated $name]} {fail "$log: the deck printed no figure $name"}
    }
    return [list $simulated $failed]
}

# Compare the netlist and the simulation with the script, return 0 or 1
proc main {argv} {
    global default_netlist devices compared tolerance
    if {[llength $argv] > 1} {fail "usage: tclsh sizing/check.tcl \[NETLIST\]"}
    set netlist [file normalize [expr {[llength $argv] ? [lindex $argv 0] : $default_netlist}]]
    if {![file readable $netlist]} {fail "$netlist: no such netlist (run make sch)"}
    set latch [read_latch $netlist]
    lassign [run_sizing] corner temp figures
    set failures {}

    # Compare the widths and fingers
    # The finger and its tolerance are the script's, which reads the table.
    foreach figure [list finger_um finger_tolerance_um {*}[lmap {name pair width fingers} $devices {set fingers}]] {
        if {![dict exists $figures $figure]} {fail "sizing/cmldiv2.tcl printed no $figure"}
    }
    set finger_um [dict get $figures finger_um]
    set finger_tolerance [dict get $figures finger_tolerance_um]
    puts [format "%-6s %-12s %12s %12s %8s %8s  %s" device pair netlist_um script_um fingers script ok]
    foreach {name pair figure fingers} $devices {
        lassign [dict get $latch $name] w l ng m
        set drawn [expr {$w * $m}]
        set sized [dict get $figures $figure]
        set count [expr {$ng * $m}]
        set sized_count [dict get $figures $fingers]
        set ok [expr {abs($drawn - $sized) < 1e-6 && $count == $sized_count}]
        puts [format "%-6s %-12s %12.4g %12.4g %8g %8g  %s" $name $pair $drawn $sized $count $sized_count [expr {$ok ? "yes" : "no"}]]
        if {abs($drawn - $sized) >= 1e-6} {lappend failures "$name ($pair) is $drawn um wide, the script sizes $sized um"}
        if {$count != $sized_count} {lappend failures "$name ($pair) has $count fingers, the script draws $sized_count"}
        if {abs($w / $ng - $finger_um) > $finger_tolerance + 1e-6} {
            lappend failures [format "%s (%s) has fingers of %.4g um, the table describes %g um (+- %g)" $name $pair [expr {$w / $ng}] $finger_um $finger_tolerance]
        }
    }
    lassign [dict get $latch XMT] w l
    if {abs($l - [dict get $figures tail_l_um]) > 1e-6} {
        lappend failures "XMT (tail) has L $l um, the script sizes [dict get $figures tail_l_um] um"
    }

    # Name the devices now, since a failing deck stops the check
    foreach failure $failures {puts stderr "check: $failure"}

    # Run the deck and note its failed checks
    lassign [run_deck $netlist $corner $temp $figures] simulated failed
    foreach name $failed {
        set failure "the deck's check $name failed (see build/check/latch_dc.log)"
        puts stderr "check: $failure"
        lappend failures $failure
    }

    # Compare the simulated figures
    puts [format "%-14s %12s %12s %8s  %s" figure script simulation ratio ok]
    foreach name $compared {
        set value [dict get $figures $name]
        set sim [dict get $simulated $name]
        lassign [within $value $sim $tolerance] ratio ok
        puts [format "%-14s %12.6g %12.6g %8.4f  %s" $name $value $sim $ratio [expr {$ok ? "yes" : "no"}]]
        if {!$ok} {
            set failure [format "%s: simulated %.6g against the script's %.6g, outside %g %%" \
                $name $sim $value [expr {$tolerance * 100}]]
            puts stderr "check: $failure"
            lappend failures $failure
        }
    }

    # Report
    if {[llength $failures]} {
        puts "check: fail, [llength $failures] failures"
        return 1
    }
    puts "check: pass"
    return 0
}

# Run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [main $argv]
}
