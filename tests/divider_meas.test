# Divider bench measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test divider_meas]
set case_dir [file join $root tests cases meas divider]
set post [file join $root benches meas post.tcl]
set deck [file join $root benches divide.sp]
set tclsh [info nameofexecutable]
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

source [file join $root benches meas divider.tcl]
source [file join $case_dir waves.tcl]
set cases [read_wave_cases [file join $case_dir cases.txt]]
file mkdir $work

# Read and write a whole file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}
proc spit {path text} {set f [open $path w]; puts -nonewline $f $text; close $f}

# Read the bench length
# A missing deck or one without a readable in_periods leaves the length empty,
# so that every case fails rather than run a length the deck does not use.
set in_periods ""
set in_periods_error ""
if {![file exists $deck]} {
    set in_periods_error "benches/divide.sp does not exist"
    puts "error: $in_periods_error"
} elseif {[regexp -line {^\s*\.param\s.*\min_periods\s*=\s*(\d+)\M} [slurp $deck] -> n]} {
    set in_periods $n
    puts "bench length: in_periods = $in_periods, read from benches/divide.sp"
} else {
    set in_periods_error "benches/divide.sp has no line .param in_periods=N"
    puts "error: $in_periods_error"
}

# Write the data files of a case
proc write_case {name} {
    global cases work in_periods in_periods_error written
    set dir [file join $work $name]
    if {[info exists written($name)]} {return $dir}
    if {$in_periods eq ""} {error $in_periods_error}
    if {![dict exists $cases $name]} {error "no case $name in cases.txt"}
    set settings [dict get $cases $name]
    file delete -force $dir
    file mkdir $dir
    foreach point [dict get $settings points] {
        if {[regexp {^[a-z]+$} $point]} {
            set fmhz 2080
            set amv 200
        } elseif {![regexp {^([a-z]+)_(\d+)_(\d+)$} $point -> bench fmhz amv]} {
            error "case $name: bad point $point"
        }
        write_wave [file join $dir $point.dat] $settings $fmhz $amv $in_periods
    }
    set written($name) 1
    return $dir
}

# Run a command, returning its exit code and output
proc run {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "$args: $out"}
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}

# Parse the points of a post run
# Returns a list of {label name value note}. Every figure line must hold a plain
# number and be followed by its diagnostic line, which must not read as a figure.
proc post_points {out} {
    global number_pattern
    set lines [split [string trimright $out \n] \n]
    if {[llength $lines] % 2} {error "odd number of lines: $out"}
    set points {}
    foreach {figure note} $lines {
        if {![regexp {^([a-z_]+) = (\S+)$} $figure -> name value] || ![regexp $number_pattern $value]} {
            error "unparsed figure line: '$figure'"
        }
        if {[string first " = " $note] >= 0} {error "diagnostic line reads as a figure: '$note'"}
        if {![regexp {^([a-z]+(?: \d+ MHz \d+ mVpp)?): (.+)$} $note -> label text]} {
            error "unparsed diagnostic line: '$note'"
        }
        lappend points [list $label $name $value $text]
    }
    return $points
}

# Measure a case on one bench
proc measure {name bench} {
    global tclsh post measured
    if {[info exists measured($name,$bench)]} {return $measured($name,$bench)}
    set dir [write_case $name]
    lassign [run $tclsh $post $bench $dir] code out
    if {$code} {error "post.tcl $bench exited $code: $out"}
    set points [post_points $out]
    set shown {}
    foreach point $points {lappend shown "[lindex $point 0] [lindex $point 2]"}
    puts "  $name, $bench: [join $shown {, }]"
    set measured($name,$bench) $points
    return $points
}

# Pick one point of a run
proc point {points label} {
    set found [lsearch -all -inline -index 0 -exact $points $label]
    if {[llength $found] != 1} {error "[llength $found] lines for $label"}
    return [lrange [lindex $found 0] 1 end]
}
proc value {name bench label} {lindex [point [measure $name $bench] $label] 1}
proc note {name bench label} {lindex [point [measure $name $bench] $label] 2}

# Read one output's window from a note
proc output_window {note output} {
    set pattern "(?:^|\\. )$output (ok|fails)\[^(\]*\\(window from input edge (\\d+), (\\d+) input and (\\d+) output edges"
    if {![regexp $pattern $note -> verdict start inputs outputs]} {error "no window of $output in: $note"}
    return [list $verdict $start $inputs $outputs]
}

# Compare within a tolerance
proc within {v want tol} {
    if {abs($v - $want) <= $tol} {return 1}
    return "$v (want $want +- $tol)"
}

set p2080 {divide 2080 MHz 200 mVpp}

# Bench length

test bench-length {in_periods comes from benches/divide.sp} -body {
    if {$in_periods eq ""} {error $in_periods_error}
    expr {$in_periods >= 66}
} -result 1

# Data files

set files [file join $work files]
file mkdir $files
set header " time            clk             iout            qout            isupply        "

test read-columns {a small ngspice wrdata file reads into its columns} -body {
    spit [file join $files good.dat] "$header\n 0.0e+00\t-1.0e-01\t2.0e-01\t-2.0e-01\t7.0e-04\t\n 5.0e-12\t1.0e-01\t2.0e-01\t-2.0e-01\t7.1e-04\t\n"
    set data [read_columns [file join $files good.dat]]
    list [lsort [dict keys $data]] [dict get $data clk] [pick_columns $data x {time isupply}]
} -result {{clk iout isupply qout time} {-1.0e-01 1.0e-01} {{0.0e+00 5.0e-12} {7.0e-04 7.1e-04}}}

test read-missing-file {a missing file is an error naming it} -body {
    read_columns [file join $files no_such.dat]
} -returnCodes error -result {no_such.dat is missing}

test read-missing-column {a column the measurement needs and the file lacks is an error} -body {
    spit [file join $files four.dat] " time clk iout qout\n 0 -1 1 1\n 1 1 1 1\n"
    pick_columns [read_columns [file join $files four.dat]] [file join $files four.dat] {time isupply}
} -returnCodes error -result {four.dat has no column isupply}

test read-text-field {a word among the numbers is an error naming line and column} -body {
    spit [file join $files text.dat] " time clk\n 0 -1\n 1 x1\n 2 1\n"
    read_columns [file join $files text.dat]
} -returnCodes error -result {text.dat line 3 column clk holds 'x1', not a number}

test read-nan {nan, the way ngspice prints a failed value, is not a number} -body {
    spit [file join $files nan.dat] " time clk\n 0 -1\n 1 nan\n"
    read_columns [file join $files nan.dat]
} -returnCodes error -result {nan.dat line 3 column clk holds 'nan', not a number}

test read-short-row {a row with a field missing is an error} -body {
    spit [file join $files short.dat] " time clk iout\n 0 -1 1\n 1 1\n"
    read_columns [file join $files short.dat]
} -returnCodes error -result {short.dat line 3 has 2 fields, the header names 3 columns}

test read-one-row {a file of one data row is an error} -body {
    spit [file join $files one.dat] " time clk\n 0 -1\n"
    read_columns [file join $files one.dat]
} -returnCodes error -result {one.dat holds 1 data rows, at least 2 are needed}

test read-no-header {a file that starts with numbers has no header and is an error} -body {
    spit [file join $files bare.dat] " 0 -1\n 1 1\n"
    read_columns [file join $files bare.dat]
} -returnCodes error -result {bare.dat has no header line of column names (line 1 starts with numbers)}

test read-time-back {a time that does not advance is an error} -body {
    spit [file join $files back.dat] " time clk\n 0 -1\n 2 1\n 1 1\n"
    read_columns [file join $files back.dat]
} -returnCodes error -result {back.dat data row 3 does not advance in time}

# Crossings

test crossings-hysteresis {a wiggle inside +-10 mV is no crossing, and the time is the last zero crossing before +10 mV} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {-0.02 0.005 -0.005 0.004 0.02 0.005 -0.009 0.009 0.03}
    set edges [rising_crossings $times $values]
    list [llength $edges] [format %.4f [lindex $edges 0]]
} -result {1 2.5556}

test crossings-start-high {a signal that starts above -10 mV needs to go below it before a crossing counts} -body {
    rising_crossings {0 1 2 3 4 5} {0.0 0.05 -0.05 -0.02 0.0 0.05}
} -result {4.0}

# Division rule on synthetic edge lists

# Make synthetic edge lists
proc hand_edges {count start delay {step 2.0}} {
    set tin {}
    for {set i 0} {$i < 67} {incr i} {lappend tin [expr {($i + 1) * 1e-9}]}
    set tout {}
    for {set k 0} {$k < $count} {incr k} {lappend tout [expr {($start + 1 + $step * $k + $delay) * 1e-9}]}
    list $tin $tout
}

test rule-hand-locked {locked output edges from input edge 0 give 2, window from input edge 16} -body {
    lassign [hand_edges 33 0 0.2] tin tout
    set check [division_check $tin $tout]
    list [dict get $check ratio] [dict get $check start] [dict get $check inputs] [dict get $check outputs] [dict get $check reason]
} -result {2.0 16 48 24 {}}

test rule-hand-odd {output edges on odd input edges start the window at input edge 17} -body {
    lassign [hand_edges 33 1 0.2] tin tout
    set check [division_check $tin $tout]
    list [dict get $check ratio] [dict get $check start]
} -result {2.0 17}

test rule-hand-fast {output edges at 1.01 x fin/2 count 24 in the window and still give 0} -body {
    lassign [hand_edges 34 0 0.7 [expr {2.0 / 1.01}]] tin tout
    set check [division_check $tin $tout]
    list [dict get $check ratio] [dict get $check inputs] [dict get $check outputs] [string match "output edge 7 lies*" [dict get $check reason]]
} -result {0 48 24 1}

test rule-hand-short-window {input edge j0 + 48 missing gives 0} -body {
    lassign [hand_edges 33 1 0.2] tin tout
    set check [division_check [lrange $tin 0 64] $tout]
    list [dict get $check ratio] [dict get $check reason]
} -result {0 {the run ends after 65 input edges, before input edge 65 closes the window}}

test rule-hand-few-outputs {fewer than 24 output edges from the first settled one gives 0} -body {
    lassign [hand_edges 31 0 0.2] tin tout
    set check [division_check $tin $tout]
    list [dict get $check ratio] [dict get $check reason]
} -result {0 {only 23 output edges after settling, 24 needed}}

test rule-worse {the figure is 0 when either fails, else the ratio further from 2} -body {
    list [worse_ratio 2.0 0] [worse_ratio 0 2.0] [worse_ratio 2.0 1.92] [worse_ratio 2.087 2.0]
} -result {0 0 1.92 2.087}

# Exact fin/2

test exact-2080 {an output at exactly fin/2, 2.08 GHz: ratio 2.0000} -body {
    value exact_2080 divide $p2080
} -result 2.0000

test exact-1600 {an output at exactly fin/2, 1.6 GHz at 800 mVpp: ratio 2.0000} -body {
    value exact_1600 divide {divide 1600 MHz 800 mVpp}
} -result 2.0000

test exact-jitter {an output at exactly fin/2 on a time grid of uneven 3 to 5 ps steps: ratio 2.0000} -body {
    set data [read_columns [file join [write_case exact_1840_jitter] divide_1840_200.dat]]
    set steps {}
    set previous ""
    foreach t [dict get $data time] {
        if {$previous ne ""} {lappend steps [expr {round(($t - $previous) * 1e14)}]}
        set previous $t
    }
    set steps [lsort -integer -unique [lrange $steps 0 end-1]]
    list [expr {[llength $steps] > 100}] [expr {[lindex $steps 0] >= 300 && [lindex $steps end] <= 500}] \
        [value exact_1840_jitter divide {divide 1840 MHz 200 mVpp}]
} -result {1 1 2.0000}

# Late output in a run of the bench's length

test late-0p9 {an output 0.9 output period late, in_periods input periods long: window from input edge 17, ratio 2.0000} -body {
    set note [note late_0p9 divide $p2080]
    list [value late_0p9 divide $p2080] [output_window $note I]
} -result {2.0000 {ok 17 48 24}}

# Missed toggle and dropped pulse

# The count alone reads 48 / 24 = 2 for a missed toggle, so the fixed pairing must fail it.
test missed-toggle-even {one missed toggle, window from input edge 16: the count reads 48/24, ratio 0} -body {
    set note [note missed_even divide $p2080]
    list [value missed_even divide $p2080] [output_window $note I] [output_window $note Q]
} -result {0 {fails 16 48 24} {fails 16 48 24}}

test missed-toggle-odd {one missed toggle, window from input edge 17: the count reads 48/24, ratio 0} -body {
    set note [note missed_odd divide $p2080]
    list [value missed_odd divide $p2080] [output_window $note I] [output_window $note Q]
} -result {0 {fails 17 48 24} {fails 17 48 24}}

test dropped-pulse {a dropped output pulse: 23 output edges in the window, ratio 0} -body {
    set note [note dropped_pulse divide $p2080]
    list [value dropped_pulse divide $p2080] [output_window $note I]
} -result {0 {fails 16 48 23}}

# Wrong frequencies and flat outputs

test fast-1p01 {an output at 1.01 x fin/2: I counts 48/24 in its window, which reads 2, yet the ratio is 0} -body {
    set note [note fast_1p01 divide $p2080]
    list [value fast_1p01 divide $p2080] [output_window $note I] [string match "*I fails, output edge 7 lies*" $note]
} -result {0 {fails 16 48 24} 1}

test swapped {input and output swapped (clk at fin/2, iout at fin): ratio 0} -body {
    value swapped divide $p2080
} -result 0

test flat-zero {a flat output at 0 V: ratio 0} -body {
    list [value flat_zero divide $p2080] [string match "*I fails, no output edge*" [note flat_zero divide $p2080]]
} -result {0 1}

test flat-high {a flat output at +0.25 V: ratio 0} -body {
    list [value flat_high divide $p2080] [string match "*I fails, no output edge*" [note flat_high divide $p2080]]
} -result {0 1}

# Run cut short

test cut-70-ratio {a record cut 70 % into the window: ratio 0, the run named as ending early} -body {
    list [value cut_70 divide $p2080] [string match "*I fails, the run ends after 50 input edges*" [note cut_70 divide $p2080]]
} -result {0 1}

test cut-70-swing {the same cut record: swing_mvpp 0} -body {
    list [value cut_70 swing {swing 2080 MHz 200 mVpp}] [string match "no figure, the run ends*" [note cut_70 swing {swing 2080 MHz 200 mVpp}]]
} -result {0 1}

test cut-70-idd {the same cut record: idd_ua 9999} -body {
    list [value cut_70 idd {idd 2080 MHz 200 mVpp}] [string match "no figure, the run ends*" [note cut_70 idd {idd 2080 MHz 200 mVpp}]]
} -result {9999 1}

# One output failing

test q-fails {I locked, Q misses a toggle: ratio 0} -body {
    set note [note q_missed divide $p2080]
    list [value q_missed divide $p2080] [lindex [output_window $note I] 0] [lindex [output_window $note Q] 0]
} -result {0 ok fails}

test i-fails {Q locked, I misses a toggle: ratio 0} -body {
    set note [note i_missed divide $p2080]
    list [value i_missed divide $p2080] [lindex [output_window $note I] 0] [lindex [output_window $note Q] 0]
} -result {0 fails ok}

# Delay drift at the bound

test drift-inside {delays drifting to Tin/8 minus 0.002 Tin: ratio 2.0000} -body {
    value drift_inside divide $p2080
} -result 2.0000

test drift-outside {delays drifting to Tin/8 plus 0.002 Tin: ratio 0 at output edge 23} -body {
    list [value drift_outside divide $p2080] [string match "*I fails, output edge 23 lies*" [note drift_outside divide $p2080]]
} -result {0 1}

# Swing

# Signoff judges the 300 mVpp limit itself. These tests show on which side
# the figure falls.
test swing-i299-q301 {I at 299 and Q at 301 mVpp: 299.0 at both points, under the limit} -body {
    set points [measure swing_i299_q301 swing]
    set v [lindex [point $points {swing 2080 MHz 200 mVpp}] 1]
    list $v [lindex [point $points {swing 2080 MHz 800 mVpp}] 1] [expr {$v < 300}]
} -result {299.0 299.0 1}

test swing-i301-q299 {I at 301 and Q at 299 mVpp: 299.0 at both points} -body {
    set points [measure swing_i301_q299 swing]
    list [lindex [point $points {swing 2080 MHz 200 mVpp}] 1] [lindex [point $points {swing 2080 MHz 800 mVpp}] 1]
} -result {299.0 299.0}

test swing-both-301 {both at 301 mVpp: 301.0, which meets the 300 mVpp limit} -body {
    set v [value swing_301 swing {swing 2080 MHz 200 mVpp}]
    list $v [expr {$v >= 300}]
} -result {301.0 1}

test swing-both-299 {both at 299 mVpp: 299.0, which fails the 300 mVpp limit} -body {
    set v [value swing_299 swing {swing 2080 MHz 200 mVpp}]
    list $v [expr {$v >= 300}]
} -result {299.0 0}

# Supply current

test idd-749 {a constant 749 uA: idd_ua within 0.01 of 749, under the 750 uA limit} -body {
    set v [value idd_749 idd {idd 2080 MHz 200 mVpp}]
    list [within $v 749 0.01] [expr {$v <= 750}]
} -result {1 1}

test idd-751 {a constant 751 uA: idd_ua within 0.01 of 751, past the limit} -body {
    set v [value idd_751 idd {idd 2080 MHz 200 mVpp}]
    list [within $v 751 0.01] [expr {$v <= 750}]
} -result {1 0}

test idd-749-ripple {749 uA with a +-200 uA square ripple at fin: idd_ua within 0.01 of 749} -body {
    within [value idd_749_ripple idd {idd 2080 MHz 200 mVpp}] 749 0.01
} -result 1

test idd-751-ripple {751 uA with a +-200 uA square ripple at fin: idd_ua within 0.01 of 751} -body {
    within [value idd_751_ripple idd {idd 2080 MHz 200 mVpp}] 751 0.01
} -result 1

# Missing and garbled files, usage

test missing-one-point {one of the six divide files missing: that point 0 with the reason, the others 2.0000} -body {
    set result {}
    foreach point [measure divide_one_missing divide] {
        lassign $point label name value text
        lappend result $value
        if {$value == 0} {lappend result $text}
    }
    set result
} -result {2.0000 2.0000 2.0000 0 {no figure, divide_1840_800.dat is missing} 2.0000 2.0000}

test garbled-text {a word in the middle of a file: ratio 0 and idd_ua 9999, with the line named} -body {
    list [value garbled_text divide $p2080] [note garbled_text divide $p2080] \
        [value garbled_text idd {idd 2080 MHz 200 mVpp}]
} -match regexp -result {^0 \{no figure, divide_2080_200.dat line \d+ column iout holds 'abc', not a number\} 9999$}

test garbled-short {a short row: ratio 0, with the line named} -body {
    list [value garbled_short divide $p2080] [note garbled_short divide $p2080]
} -match regexp -result {^0 \{no figure, divide_2080_200.dat line \d+ has 4 fields, the header names 5 columns\}$}

test garbled-header {a header without the qout name: ratio 0} -body {
    list [value garbled_header divide $p2080] [note garbled_header divide $p2080]
} -result {0 {no figure, divide_2080_200.dat line 2 has 5 fields, the header names 4 columns}}

test no-qout {no qout column: ratio 0 and swing_mvpp 0, with the column named} -body {
    list [value no_qout divide $p2080] [note no_qout divide $p2080] [value no_qout swing {swing 2080 MHz 200 mVpp}]
} -result {0 {no figure, divide_2080_200.dat has no column qout} 0}

test no-isupply {no isupply column: the ratio is still measured, idd_ua 9999} -body {
    list [value no_isupply divide $p2080] [value no_isupply idd {idd 2080 MHz 200 mVpp}] \
        [note no_isupply idd {idd 2080 MHz 200 mVpp}]
} -result {2.0000 9999 {no figure, idd_2080_200.dat has no column isupply}}

test usage-no-dir {no folder and no SIGNOFF_DIR: exit 2} -body {
    lassign [run env -u SIGNOFF_DIR $tclsh $post divide] code out
    list $code [string match "*no folder given*" $out]
} -result {2 1}

test usage-missing-dir {a folder that does not exist: exit 2} -body {
    lassign [run $tclsh $post divide [file join $work no_such_folder]] code out
    list $code [string match "*no folder*no_such_folder*" $out]
} -result {2 1}

test usage-bench {an unknown bench: exit 2} -body {
    lassign [run $tclsh $post divider [file join $work]] code out
    list $code [string match "*unknown bench 'divider'*" $out]
} -result {2 1}

test usage-signoff-dir {the folder from SIGNOFF_DIR, as signoff runs it: exit 0 and the figures} -body {
    set dir [write_case exact_2080]
    lassign [run env SIGNOFF_DIR=$dir $tclsh $post divide] code out
    list $code [lrange [point [post_points $out] $p2080] 0 1]
} -result {0 {ratio 2.0000}}

# Lines and their order

test order-divide {the divide bench prints six ratio lines in the fixed order} -body {
    set result {}
    foreach point [measure divide_all divide] {lappend result [lrange $point 0 2]}
    join $result \n
} -result [join {
    {{divide 1600 MHz 200 mVpp} ratio 2.0000}
    {{divide 1600 MHz 800 mVpp} ratio 2.0000}
    {{divide 1840 MHz 200 mVpp} ratio 2.0000}
    {{divide 1840 MHz 800 mVpp} ratio 2.0000}
    {{divide 2080 MHz 200 mVpp} ratio 2.0000}
    {{divide 2080 MHz 800 mVpp} ratio 2.0000}
} \n]

test order-swing {the swing bench prints two swing_mvpp lines in the fixed order} -body {
    set result {}
    foreach point [measure swing_all swing] {lappend result [lrange $point 0 2]}
    set result
} -result {{{swing 2080 MHz 200 mVpp} swing_mvpp 400.0} {{swing 2080 MHz 800 mVpp} swing_mvpp 400.0}}

test order-idd {the idd bench prints one idd_ua line} -body {
    set result {}
    foreach point [measure idd_all idd] {lappend result [lrange $point 0 2]}
    set result
} -result {{{idd 2080 MHz 200 mVpp} idd_ua 700.00}}

test order-empty-folder {an empty folder still gives every line, each with its failing value} -body {
    set dir [file join $work empty]
    file delete -force $dir
    file mkdir $dir
    set result {}
    foreach bench {divide swing idd} {
        lassign [run $tclsh $post $bench $dir] code out
        lappend result $code
        foreach point [post_points $out] {lappend result [lindex $point 2]}
    }
    set result
} -result {0 0 0 0 0 0 0 0 0 0 0 9999}

# Monte Carlo runs

test mc-locked {a locked run prints its ratio and its swing, in that order} -body {
    set result {}
    foreach point [measure mc_locked mc] {lappend result [lrange $point 0 2]}
    set result
} -result {{mc ratio 2.0000} {mc swing_mvpp 350.0}}

test mc-cut {a run cut 70 % into the window: ratio 0 and swing 0} -body {
    set result {}
    foreach point [measure mc_cut mc] {lappend result [lindex $point 2]}
    set result
} -result {0 0}

# I/Q phase

test iq-lag-5 {Q 5 degrees late: err_deg 5.00} -body {
    value iq_lag_5 iq iq
} -result 5.00

test iq-lead-5 {Q 5 degrees early: err_deg -5.00} -body {
    value iq_lead_5 iq iq
} -result -5.00

test iq-lag-3p01 {Q 3.01 degrees late: 3.01, past the 3 degree limit} -body {
    value iq_lag_3p01 iq iq
} -result 3.01

test iq-lag-2p99 {Q 2.99 degrees late: 2.99, inside the limit} -body {
    value iq_lag_2p99 iq iq
} -result 2.99

test iq-quarter {Q a quarter output period behind I: 0.00} -body {
    value exact_iq iq iq
} -result 0.00

test iq-q-missed {Q misses a toggle: err_deg 999 with the reason} -body {
    list [value iq_q_missed iq iq] [string match "*Q does not divide*" [note iq_q_missed iq iq]]
} -result {999 1}

test iq-missing {no data file: err_deg 999} -body {
    set dir [file join $work iq_empty]
    file delete -force $dir
    file mkdir $dir
    lassign [run $tclsh $post iq $dir] code out
    list $code [lrange [lindex [post_points $out] 0] 1 2]
} -result {0 {err_deg 999}}

# Free-running frequency

test free-1p01 {an output at 1.01 x fin/2 of 2.08 GHz: free_ghz 1.0504} -body {
    value free_1p01 free free
} -result 1.0504

test free-flat {a flat output: free_ghz 0 with the reason} -body {
    list [value free_flat free free] [string match "*no free-running oscillation*" [note free_flat free free]]
} -result {0 1}

cleanupTests
