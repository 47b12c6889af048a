# Divider bench figures

source [file join [file dirname [file normalize [info script]]] divider.tcl]

# Points of each bench
# A bench of one run writes BENCH.dat, the others BENCH_FMHZ_AMV.dat.
set points {
    divide {1600 200 1600 800 1840 200 1840 800 2080 200 2080 800}
    swing  {2080 200 2080 800}
    idd    {2080 200}
    mc     {}
    iq     {}
    free   {}
}

# Figures of each bench, with their measurement and failing value
set figures {
    divide {ratio divide 0}
    swing  {swing_mvpp swing 0}
    idd    {idd_ua idd 9999}
    mc     {ratio divide 0 swing_mvpp swing 0}
    iq     {err_deg iq 999}
    free   {free_ghz free 0}
}

# Report a usage error
proc usage {message} {
    puts stderr "post.tcl: $message"
    puts stderr "usage: tclsh benches/meas/post.tcl divide|swing|idd|mc|iq|free \[DIR\] (DIR defaults to \$SIGNOFF_DIR)"
    exit 2
}

# Read the arguments
if {$argc < 1 || $argc > 2} {usage "expected a bench name and an optional folder"}
set bench [lindex $argv 0]
if {![dict exists $points $bench]} {usage "unknown bench '$bench'"}
if {$argc == 2} {
    set dir [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    usage "no folder given and SIGNOFF_DIR is not set"
}
if {![file isdirectory $dir]} {usage "no folder $dir"}

# Measure each point
# Run each measurement under catch, so that a failed one still prints its
# failing figure. Replace equals signs in the message, which signoff would
# otherwise read as a figure.
set runs {}
foreach {fmhz amv} [dict get $points $bench] {
    lappend runs ${bench}_${fmhz}_${amv}.dat "$bench $fmhz MHz $amv mVpp"
}
if {![llength $runs]} {lappend runs $bench.dat $bench}
foreach {file label} $runs {
    set path [file join $dir $file]
    foreach {name measure failing} [dict get $figures $bench] {
        if {[catch {measure_$measure $path} result]} {
            set value $failing
            set note "no figure, [regsub -all {\s+} $result { }]"
        } else {
            lassign $result value note
        }
        puts "$name = $value"
        puts "$label: [regsub -all {\s*=\s*} $note { is }]"
    }
}
exit 0
