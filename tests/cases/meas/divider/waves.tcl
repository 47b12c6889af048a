# Synthetic divider waveforms

# Settings of a case and their defaults
# Times are in input periods, output settings may carry an i_ or q_ prefix.
set wave_defaults {
    first 1 delay 0.1 speed 1 drop {} drift {} swing 400 level {}
    idd 700 ripple 0 jitter 0 seed 1 cut {} clk_scale 1 garble {} omit {}
}
set wave_output_keys {first delay speed drop drift swing level}
set wave_step 5e-12
set wave_edge 30e-12

# Read the cases file
# Returns a dict from case name to its settings (points included).
proc read_wave_cases {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set cases [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || $n < 2 || $n % 2} {
            error "[file tail $path] line $line_number: expected NAME POINTS and key value pairs"
        }
        set name [lindex $line 0]
        if {[dict exists $cases $name]} {error "[file tail $path] line $line_number: case $name given twice"}
        dict set cases $name [dict create points [lindex $line 1] {*}[lrange $line 2 end]]
    }
    return $cases
}

# Settings of one output
proc output_settings {settings prefix} {
    global wave_output_keys
    set result [dict create]
    foreach key $wave_output_keys {
        dict set result $key [dict get $settings $key]
        if {[dict exists $settings ${prefix}_$key]} {
            dict set result $key [dict get $settings ${prefix}_$key]
        }
    }
    return $result
}

# Toggle times of one output
# Toggle n lies at input crossing first + n / speed plus the delay, input
# crossing m being the zero crossing at m input periods. A drift {X FROM TO}
# adds a delay rising linearly from 0 at toggle FROM to X at toggle TO.
proc toggle_times {output period t_end} {
    set first [dict get $output first]
    set delay [dict get $output delay]
    set speed [dict get $output speed]
    set drop [dict get $output drop]
    set drift [dict get $output drift]
    set times {}
    for {set n 0} {1} {incr n} {
        set extra 0.0
        if {[llength $drift]} {
            lassign $drift size from to
            set extra [expr {$size * min(1.0, max(0.0, double($n - $from) / ($to - $from)))}]
        }
        set t [expr {($first + $delay + double($n) / $speed + $extra) * $period}]
        if {$t > $t_end + $period} break
        if {$n ni $drop} {lappend times $t}
    }
    return $times
}

# Output values at the sample times
# The output starts low and flips at each toggle with a raised-cosine edge.
proc output_values {output times period t_end} {
    global wave_edge
    if {[dict get $output level] ne ""} {
        return [lrepeat [llength $times] [dict get $output level]]
    }
    set high [expr {[dict get $output swing] / 2000.0}]
    set toggles [toggle_times $output $period $t_end]
    set count [llength $toggles]
    set half [expr {$wave_edge / 2.0}]
    set pi [expr {acos(-1)}]
    set level [expr {-$high}]
    set index 0
    set values {}
    foreach t $times {
        while {$index < $count && [lindex $toggles $index] + $half <= $t} {
            set level [expr {-$level}]
            incr index
        }
        set v $level
        if {$index < $count} {
            set start [expr {[lindex $toggles $index] - $half}]
            if {$t > $start} {
                set u [expr {($t - $start) / $wave_edge}]
                set v [expr {$level * cos($pi * $u)}]
            }
        }
        lappend values $v
    }
    return $values
}

# Supply current at the sample times
# The ripple is a square wave at the input frequency with straight 30 ps edges
# centred a quarter and three quarters into each input period, so its mean over
# whole input periods is the set current.
proc supply_values {settings times period} {
    global wave_edge
    set mean [expr {[dict get $settings idd] * 1e-6}]
    set ripple [expr {[dict get $settings ripple] * 1e-6}]
    set edge [expr {$wave_edge / $period}]
    set values {}
    foreach t $times {
        set phase [expr {$t / $period - floor($t / $period)}]
        set rise [expr {($phase - 0.25) / $edge + 0.5}]
        set fall [expr {($phase - 0.75) / $edge + 0.5}]
        set shape [expr {min(1.0, max(0.0, $rise)) - min(1.0, max(0.0, $fall))}]
        lappend values [expr {$mean + $ripple * (2.0 * $shape - 1.0)}]
    }
    return $values
}

# Write one data file
# fmhz and amv name the point, and periods is the run length in input periods.
proc write_wave {path settings fmhz amv periods} {
    global wave_defaults wave_step
    foreach key [dict keys $settings] {
        if {$key eq "points"} continue
        set plain [regsub {^[iq]_} $key {}]
        if {![dict exists $wave_defaults $key] && !([string match {[iq]_*} $key] && [dict exists $wave_defaults $plain])} {
            error "unknown wave setting $key"
        }
    }
    set settings [dict merge $wave_defaults $settings]
    set period [expr {1e-6 / $fmhz}]

    # Choose the record's end
    # A cut ends the record a fraction into the window, input crossings 17 to 65.
    set t_end [expr {$periods * $period}]
    if {[dict get $settings cut] ne ""} {
        set t_end [expr {(17 + 48.0 * [dict get $settings cut]) * $period}]
    }

    # Lay out the sample times
    # A jitter J shortens each step by up to J of its length, from a fixed seed.
    set jitter [dict get $settings jitter]
    expr {srand([dict get $settings seed])}
    set times {}
    set i 0
    set t 0.0
    set last [expr {$t_end - 0.01 * $wave_step}]
    while {$t < $last} {
        lappend times $t
        if {$jitter > 0} {
            set t [expr {$t + $wave_step * (1.0 - $jitter * rand())}]
        } else {
            set t [expr {[incr i] * $wave_step}]
        }
    }
    lappend times $t_end

    # Compute the columns
    set amplitude [expr {$amv / 2000.0}]
    set omega [expr {2.0 * acos(-1) * 1e6 * $fmhz * [dict get $settings clk_scale]}]
    set clk {}
    foreach t $times {lappend clk [expr {$amplitude * sin($omega * $t)}]}
    set output_i [output_settings $settings i]
    set output_q [output_settings $settings q]
    if {![dict exists $settings q_delay]} {
        dict set output_q delay [expr {[dict get $output_i delay] + 0.5}]
    }
    set columns [dict create \
        time $times clk $clk \
        iout [output_values $output_i $times $period $t_end] \
        qout [output_values $output_q $times $period $t_end] \
        isupply [supply_values $settings $times $period]]

    # Format the lines
    set names {}
    foreach name {time clk iout qout isupply} {
        if {$name ni [dict get $settings omit]} {lappend names $name}
    }
    set header " "
    foreach name $names {append header [format "%-16s" $name]}
    set lines [list $header]
    set rows [llength $times]
    for {set r 0} {$r < $rows} {incr r} {
        set line " "
        foreach name $names {
            append line [format "%.8e\t" [lindex [dict get $columns $name] $r]]
        }
        lappend lines $line
    }

    # Garble the file
    set middle [expr {$rows / 2}]
    switch -- [dict get $settings garble] {
        "" {}
        text {
            set fields [regexp -all -inline {\S+} [lindex $lines $middle]]
            lset lines $middle [join [lreplace $fields 2 2 abc] \t]
        }
        short {
            set fields [regexp -all -inline {\S+} [lindex $lines $middle]]
            lset lines $middle [join [lrange $fields 0 end-1] \t]
        }
        header {
            lset lines 0 [join [lsearch -all -inline -not -exact $names qout] \t]
        }
        default {error "unknown garble [dict get $settings garble]"}
    }

    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $rows
}
