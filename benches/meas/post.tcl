# Divider bench figures

source [file join [file dirname [file normalize [info script]]] divider.tcl]

# Points, figures and failing values
set points {
    divide {1600 200 1600 800 1840 200 1840 800 2080 200 2080 800}
    swing  {2080 200 2080 800}
    idd    {2080 200}
}
set figure_names {divide ratio swing swing_mvpp idd idd_ua}
set failing {divide 0 swing 0 idd 9999}

# Report a usage error
proc usage {message} {
    puts stderr "post.tcl: $message"
    puts stderr "usage: tclsh benches/meas/post.tcl divide|swing|idd \[DIR\] (DIR defaults to \$SIGNOFF_DIR)"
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
# Run each point under catch, so that a failed measurement still prints its
# failing figure. Replace equals signs in the message, which signoff would
# otherwise read as a figure.
set name [dict get $figure_names $bench]
foreach {fmhz amv} [dict get $points $bench] {
    set path [file join $dir ${bench}_${fmhz}_${amv}.dat]
    if {[catch {measure_$bench $path} result]} {
        set value [dict get $failing $bench]
        set note "no figure, [regsub -all {\s+} $result { }]"
    } else {
        lassign $result value note
    }
    puts "$name = $value"
    puts "$bench $fmhz MHz $amv mVpp: [regsub -all {\s*=\s*} $note { is }]"
}
exit 0
