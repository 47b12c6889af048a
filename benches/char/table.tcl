# sg13_lv_nmos table

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches char nmos.sp]
set work [file join $root build char]
set table [file join $root sizing nmos_table.txt]
source [file join $root benches ngspice.tcl]

# Corners and temperatures to run
set corners {tt ss ff}
set temps {-40 27 85}

# Points the deck sweeps, checked against its output
set lengths {0.13 0.3}
set vsbs {0 0.4 0.8}
set vgss {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90}
set width_um 4
set deck_columns {w_m l_m tk vsb vgs id_a gm_s gds_s vdsat95_v id50mv_a id100mv_a id200mv_a id400mv_a cgg_f cdd_f}
set table_columns {corner temp l_um vsb vgs id_ua_per_um gm_id vdsat95 id50mv_ua_per_um id100mv_ua_per_um
    id200mv_ua_per_um id400mv_ua_per_um cgg_ff_per_um cdd_ff_per_um}

# Stop with a message, writing no table
proc fail {message} {
    puts stderr "benches/char/table.tcl: $message"
    exit 1
}

# Run the deck at one corner and temperature, return its log and output
proc run_corner {corner temp} {
    global deck work
    set where "$corner $temp"
    if {[catch {
        set text [read_text $deck]
        set text [replace_line $text {^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$} ".lib cornerMOSlv.lib mos_$corner"]
        set text [replace_line $text {^\.temp\s+\S+\s*$} ".temp $temp"]
        set log [run_ngspice [file join $work ${corner}_$temp] nmos.sp $text]
    } message]} {
        fail "$where: $message"
    }
    return [list $log [read_text $log]]
}

# Return the value of list that value stands for, or fail
proc on_grid {list value what where} {
    foreach v $list {
        if {abs($v - $value) < 1e-6} {return $v}
    }
    fail "$where: $what $value not requested"
}

# Parse one run's output into table lines
proc parse_run {corner temp log output} {
    global deck_columns lengths vsbs vgss width_um

    # Refuse any ngspice error, then find the header and the end mark
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line]} {fail "$log: ngspice error: [string trim $line]"}
    }
    if {![regexp -line {^char columns (.*)$} $output -> names] || [string trim $names] ne $deck_columns} {
        fail "$log: no column line naming $deck_columns"
    }
    if {![regexp -line {^char done\s*$} $output]} {fail "$log: no end line, the run stopped early"}

    # Read the points
    set rows {}
    set seen [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set n 0
    foreach line [split $output \n] {
        incr n
        if {![string match "char point *" $line]} continue
        if {[catch {lrange $line 2 end} fields] || [llength $fields] != [llength $deck_columns]} {
            fail "$log line $n: expected [llength $deck_columns] fields: $line"
        }
        foreach name $deck_columns value $fields {
            if {![regexp $number $value]} {fail "$log line $n: $name is not a number: $value"}
            set $name $value
        }

        # Check the point against the request
        set where "$log line $n"
        if {abs($w_m * 1e6 - $width_um) > 1e-6} {fail "$where: device [expr {$w_m * 1e6}] um wide, expected $width_um um"}
        if {abs($tk - ($temp + 273.15)) > 0.01} {fail "$where: device at $tk K, expected [expr {$temp + 273.15}] K"}
        set l_um [on_grid $lengths [expr {$l_m * 1e6}] length $where]
        set vsb [on_grid $vsbs $vsb Vsb $where]
        set vgs [on_grid $vgss $vgs Vgs $where]
        set key [list $l_um $vsb $vgs]
        if {[dict exists $seen $key]} {fail "$log line $n: point $key twice"}
        dict set seen $key 1
        if {$id_a <= 0 || $gm_s <= 0 || $cgg_f <= 0 || $cdd_f <= 0} {fail "$log line $n: a current, gm or capacitance not positive: $line"}
        if {$vdsat95_v <= 0 || $vdsat95_v >= 0.6} {fail "$log line $n: vdsat95 outside 0 to 0.6 V: $line"}

        # Require the current to rise with Vds up to the 0.6 V point
        set previous 0
        foreach name {id50mv_a id100mv_a id200mv_a id400mv_a id_a} {
            if {[set $name] <= $previous} {fail "$log line $n: $name does not exceed the current at the Vds below: $line"}
            set previous [set $name]
        }

        # Scale to the table's units, one um of width
        set per_um [expr {1e6 / $width_um}]
        lappend rows [format "%-2s %4d %4.2f %4.2f %5.3f %11.5g %7.3f %6.4f %11.5g %11.5g %11.5g %11.5g %6.4f %6.4f" \
            $corner $temp $l_um $vsb $vgs [expr {$id_a * $per_um}] [expr {$gm_s / $id_a}] $vdsat95_v \
            [expr {$id50mv_a * $per_um}] [expr {$id100mv_a * $per_um}] [expr {$id200mv_a * $per_um}] \
            [expr {$id400mv_a * $per_um}] [expr {$cgg_f * 1e9 * $per_um}] [expr {$cdd_f * 1e9 * $per_um}]]
    }

    # Require every point
    set expected [expr {[llength $lengths] * [llength $vsbs] * [llength $vgss]}]
    if {[llength $rows] != $expected} {fail "$log: [llength $rows] points, expected $expected"}
    return $rows
}

proc main {} {
    global corners temps table table_columns width_um

    # Run every corner and temperature
    set rows {}
    set start [clock milliseconds]
    foreach corner $corners {
        foreach temp $temps {
            puts "table: $corner $temp C"
            flush stdout
            lassign [run_corner $corner $temp] log output
            lappend rows {*}[parse_run $corner $temp $log $output]
        }
    }

    # Write the table under a temporary name, then rename it
    set head {}
    lappend head "# sg13_lv_nmos, one finger $width_um um wide (w=${width_um}u ng=1), figures per um of width, Vds 0.6 V unless named"
    lappend head "# Draw every width as fingers of $width_um um, since the per-um figures hold for $width_um um fingers only (narrow-width effect)."
    lappend head "# Generated by benches/char/table.tcl from benches/char/nmos.sp. Do not edit, run make char."
    lappend head "# corner             model section of cornerMOSlv.lib (mos_tt, mos_ss, mos_ff)"
    lappend head "# temp               device temperature, C"
    lappend head "# l_um               drawn length, um"
    lappend head "# vsb                source to bulk voltage, V"
    lappend head "# vgs                gate to source voltage, V"
    lappend head "# id_ua_per_um       drain current at Vds 0.6 V, uA per um"
    lappend head "# gm_id              gm/Id at Vds 0.6 V, 1/V"
    lappend head "# vdsat95            Vds where Id reaches 95 % of the tangent at 0.6 V, at least 3 kT/q, V"
    lappend head "# id50mv_ua_per_um   drain current at Vds 50 mV, uA per um (likewise 100, 200 and 400 mV)"
    lappend head "# cgg_ff_per_um      total gate capacitance at Vds 0.6 V, fF per um"
    lappend head "# cdd_ff_per_um      total drain capacitance at Vds 0.6 V, fF per um"
    set text "[join $head \n]\n[join $table_columns { }]\n[join $rows \n]\n"
    set temporary $table.tmp
    file mkdir [file dirname $table]
    write_text $temporary $text
    file rename -force $temporary $table
    puts "table: wrote [llength $rows] points to sizing/nmos_table.txt in [expr {([clock milliseconds] - $start) / 1000}] s"
}

main
