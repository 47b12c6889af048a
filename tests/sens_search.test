# Sensitivity search tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test sens_search]
set case_dir [file join $root tests cases sens]
set deck_path [file join $root benches sens.sp]
set step [file join $root benches meas step.tcl]
set tclsh [info nameofexecutable]
source [file join $root benches ngspice.tcl]
file delete -force $work
file mkdir $work

# Read the cases
# Each line gives NAME LOCK FREE SPEED VMIN TRANSIENTS STEP, as cases.txt says.
set cases [dict create]
foreach line [split [read_text [file join $case_dir cases.txt]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 7} {error "cases.txt: unparsed line '$line'"}
    lassign $line name lock free speed vmin transients resolution
    dict set cases $name [dict create lock $lock free $free speed $speed \
        vmin $vmin transients $transients resolution $resolution]
}
puts "[dict size $cases] search cases read"

# Run the search on the stand-in
# The deck runs as it is, its .include of the divider replaced by the
# stand-in and its thresholds. ROOT names the project, as signoff does.
proc search {name lock free speed {project ""}} {
    global root work deck_path case_dir env
    if {$project eq ""} {set project $root}
    set text [read_text $deck_path]
    set repl ".include [file join $case_dir standin.spice]\n"
    append repl ".param standin_lock=$lock standin_free=$free standin_speed=$speed"
    set text [replace_line $text {^\.include\s+\S*/cmldiv2\.spice$} $repl]
    set saved [expr {[info exists env(ROOT)] ? $env(ROOT) : ""}]
    set env(ROOT) $project
    set rc [catch {run_ngspice [file join $work $name] sens.sp $text} result]
    set env(ROOT) $saved
    if {$rc} {error $result}
    set out [read_text $result]

    # Read the figures
    set found [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(vmin_mvpp|transients)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {[dict exists $found $key]} {error "$key printed twice"}
            dict set found $key $value
        }
        if {[regexp -nocase {^\s*error} $line]} {error "ngspice error: $line"}
    }
    foreach key {vmin_mvpp transients} {
        if {![dict exists $found $key]} {error "no $key line in [file join $work $name]"}
    }
    puts "  $name: vmin_mvpp [dict get $found vmin_mvpp] after [dict get $found transients] transients"
    return $found
}

# Check one case against its expected figure
proc check_case {name} {
    global cases
    dict with cases $name {}
    set found [search $name $lock $free $speed]
    set got [dict get $found vmin_mvpp]
    set ran [dict get $found transients]
    set result {}
    if {$got != $vmin} {lappend result "vmin_mvpp $got, want $vmin"}
    if {$vmin != 999 && ($got < $lock || $got > $lock + $resolution)} {
        lappend result "vmin_mvpp $got is not within $resolution mVpp above the threshold $lock"
    }
    if {$ran != $transients} {lappend result "$ran transients, want $transients"}
    if {$vmin != 999 && ($ran < 5 || $ran > 7)} {lappend result "$ran transients, outside 5 to 7"}
    if {![llength $result]} {return ok}
    return [join $result {; }]
}

# Search cases

test search-under-200 {a stand-in locking from 190 mVpp reads 200 after 5 transients} -body {
    check_case under_200
} -result ok

test search-over-200 {a stand-in locking from 210 mVpp reads 212.5 after 6 transients} -body {
    check_case over_200
} -result ok

test search-first-at-800 {a stand-in locking from 520 mVpp reads 525 after 7 transients} -body {
    check_case first_at_800
} -result ok

test search-free-below-lock {a stand-in running free from 60 and locking from 130 mVpp reads 137.5, not the free-running threshold} -body {
    check_case free_below_lock
} -result ok

test search-follows-clock {a stand-in that follows the clock at fin never divides: 999 after 3 transients} -body {
    check_case follows_clock
} -result ok

test search-flat {a stand-in that stays flat at every step: 999 after 3 transients, no ngspice error} -body {
    check_case flat
} -result ok

test search-no-counter {with no division counter to run, every step fails: 999 after 3 transients} -body {
    set empty [file join $work no_counter_project]
    file mkdir [file join $empty benches meas]
    file copy -force [file join $root benches meas search.ngs] [file join $empty benches meas]
    set found [search no_counter 190 190 1.01 $empty]
    list [dict get $found vmin_mvpp] [dict get $found transients]
} -result {999 3}

# Step verdicts

# Run the step script, return its exit code, output and verdict file
proc run_step {name data} {
    global tclsh step work
    set verdict [file join $work $name.scr]
    file delete $verdict
    set rc [catch {exec $tclsh $step $data $verdict "$name" 2>@1} out]
    set text [expr {[file exists $verdict] ? [read_text $verdict] : ""}]
    return [list $rc $out $text]
}

test step-missing-data {a missing data file gives a verdict of 0 with the reason} -body {
    lassign [run_step missing [file join $work nothing.dat]] rc out text
    list $rc [string match "*does not divide, no figure*missing*" $out] [string match "*let divides = 0*" $text]
} -result {0 1 1}

test step-garbled-data {a garbled data file gives a verdict of 0} -body {
    set data [file join $work garbled.dat]
    write_text $data "time clk iout qout isupply\n0 0 0 zero 0\n1e-12 0 0 0 0\n"
    lassign [run_step garbled $data] rc out text
    list $rc [string match "*does not divide*" $out] [string match "*let divides = 0*" $text]
} -result {0 1 1}

test step-locked {the stand-in's locked step, read back, gives a verdict of 1} -body {
    set data [file join $work under_200 sens_1.dat]
    lassign [run_step locked $data] rc out text
    list $rc [string match "*: divides, ratio 2.0000*" $out] [string match "*let divides = 1*" $text]
} -result {0 1 1}

# Write a record whose input speeds up before the window closes
# The input runs at 500 ps to edge 62, then at 150 ps. I rises 400 ps after
# each even input edge and Q after each odd one, so both keep a fixed pairing
# while the 24th output edge of each falls past its window's last input edge.
# Each window then holds 48 input and 23 output edges, a ratio of 2.087, the
# nearest above 2 that a 48-edge window can give. Times are in ps, on a 5 ps
# grid so that every transition starts and ends on a sample.
proc write_slow_record {path} {
    # Place the edges
    set inputs {}
    for {set n 0} {$n <= 70} {incr n} {
        lappend inputs [expr {$n <= 62 ? 500 + 500 * $n : 31500 + 150 * ($n - 62)}]
    }
    set clock {}
    foreach rise [lrange $inputs 0 end-1] next [lrange $inputs 1 end] {
        lappend clock $rise [expr {($rise + $next) / 2}]
    }
    set output_i {}
    foreach rise $inputs {lappend output_i [expr {$rise + 400}]}
    set output_q [lrange $output_i 1 end]

    # Sample each signal, low before its first transition
    # Each transition centre alternates rising and falling and takes 20 ps.
    set end 33000
    set columns {}
    foreach transitions [list $clock $output_i $output_q] amplitude {0.3 0.2 0.2} {
        set values {}
        set index 0
        set level -1
        for {set t 0} {$t <= $end} {incr t 5} {
            while {$index < [llength $transitions] && $t >= [lindex $transitions $index] + 10} {
                set level [expr {-$level}]
                incr index
            }
            set value [expr {$level * $amplitude}]
            if {$index < [llength $transitions] && $t > [lindex $transitions $index] - 10} {
                set value [expr {-$level * $amplitude * ($t - [lindex $transitions $index]) / 10.0}]
            }
            lappend values $value
        }
        lappend columns $values
    }

    # Write the rows
    set text "time clk iout qout isupply\n"
    set row 0
    foreach clk [lindex $columns 0] iout [lindex $columns 1] qout [lindex $columns 2] {
        append text [format "%.6e %.6e %.6e %.6e %.6e\n" [expr {$row * 5e-12}] $clk $iout $qout 7.5e-5]
        incr row
    }
    write_text $path $text
}

test step-ratio-past-high {48 input edges to 23 output edges, a ratio of 2.087, gives a verdict of 0} -body {
    set data [file join $work slow.dat]
    write_slow_record $data
    lassign [run_step slow $data] rc out text
    list $rc [string match "slow: does not divide, ratio 2.0870. *I ok (*48 input and 23 output edges*Q ok (*48 input and 23 output edges*" $out] \
        [string match "*let divides = 0*" $text]
} -result {0 1 1}

test step-usage {a missing argument exits 2} -body {
    catch {exec $tclsh $step only_one 2>@1} out opts
    dict get $opts -errorcode
} -match glob -result {CHILDSTATUS * 2}

# Bench length

test length-sens {the sensitivity deck runs the divide deck's 68 input periods, 34 output periods} -body {
    set lengths {}
    foreach deck {divide.sp sens.sp} {
        set text [read_text [file join $root benches $deck]]
        if {![regexp -line {^\s*\.param\s+in_periods\s*=\s*(\d+)\s*$} $text -> n]} {error "$deck has no in_periods"}
        lappend lengths $n
    }
    set lengths
} -result {68 68}

cleanupTests
