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

# Measure the division ratio
proc measure_divide {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk iout qout}] times clk iout qout
    set tin [rising_crossings $times $clk]
    set ratio ""
    set notes {}
    foreach output {I Q} values [list $iout $qout] {
        set check [division_check $tin [rising_crossings $times $values]]
        set r [dict get $check ratio]
        set ratio [expr {$ratio eq "" ? $r : [worse_ratio $ratio $r]}]

        # Describe the window
        set window ""
        if {[dict get $check inputs] ne ""} {
            set window "window from input edge [dict get $check start], [dict get $check inputs] input and [dict get $check outputs] output edges"
            if {[dict get $check spread] ne ""} {
                append window [format ", delay spread %.1f ps" [dict get $check spread]]
            }
        }
        if {[dict get $check reason] eq ""} {
            lappend notes "$output ok ($window)."
        } elseif {$window ne ""} {
            lappend notes "$output fails, [dict get $check reason] ($window)."
        } else {
            lappend notes "$output fails, [dict get $check reason]."
        }
    }
    set value 0
    if {$ratio != 0} {set value [format %.4f $ratio]}
    return [list $value "[llength $tin] input edges. [join $notes { }]"]
}

# Measure the swing
proc measure_swing {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk iout qout}] times clk iout qout
    lassign [settled_window [rising_crossings $times $clk]] begin end
    set swing_i [expr {1000.0 * [window_swing $times $iout $begin $end]}]
    set swing_q [expr {1000.0 * [window_swing $times $qout $begin $end]}]
    set note [format "I %.1f mVpp, Q %.1f mVpp over input edges 16 to 64 (%.3f to %.3f ns)" \
        $swing_i $swing_q [expr {$begin * 1e9}] [expr {$end * 1e9}]]
    return [list [format %.1f [expr {min($swing_i, $swing_q)}]] $note]
}

# Measure the supply current
proc measure_idd {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk isupply}] times clk isupply
    lassign [settled_window [rising_crossings $times $clk]] begin end
    set mean [expr {1e6 * [window_mean $times $isupply $begin $end]}]
    set note [format "mean of isupply over input edges 16 to 64 (%.3f to %.3f ns)" \
        [expr {$begin * 1e9}] [expr {$end * 1e9}]]
    return [list [format %.2f $mean] $note]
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
