# CACE datasheet against the plain benches

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test cace]
set python [file join $root build cace venv bin python]
set netlist [file join $root build sch cmldiv2.spice]
source [file join $root benches ngspice.tcl]
source [file join $root benches meas divider.tcl]

# Relative tolerance of the comparison
set tolerance 0.01

file delete -force $work
file mkdir $work

# Build the venv and the netlist
# A venv or netlist that cannot be built fails every test that needs it.
proc setup {} {
    global root setup_error
    if {![info exists setup_error]} {
        puts "  setup: make cace-venv sch"
        set setup_error ""
        if {[catch {exec make --no-print-directory -C $root cace-venv sch 2>@1} out]} {
            set setup_error "make cace-venv sch failed: [join [lrange [split $out \n] end-5 end] { | }]"
        }
    }
    if {$setup_error ne ""} {error $setup_error}
}

# Run cace/run.py into build/test/cace/CASE, return {exit-code output}
proc run_cace {case args} {
    global root work python
    setup
    set out [file join $work $case]
    file delete -force $out
    set rc [catch {exec $python [file join $root cace run.py] --out $out {*}$args 2>@1} output]
    puts "  $case: cace/run.py exit $rc"
    return [list $rc $output]
}

# Read one value of a run's values.csv
# Returns the value of row at the conditions where, in the row's unit. A
# missing file, a missing or repeated point, or a value that is not a plain
# number is an error.
proc cace_value {case row where} {
    global work divider_number
    set path [file join $work $case values.csv]
    if {![file isfile $path]} {error "$case wrote no values.csv"}
    set found {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lassign [split $line ,] name - - conditions value
        if {$name eq $row && $conditions eq $where} {lappend found $value}
    }
    if {[llength $found] != 1} {error "$case has [llength $found] values of $row at $where"}
    set value [lindex $found 0]
    if {![regexp $divider_number $value]} {error "$case: $row at $where is '$value', not a number"}
    return $value
}

# Run a plain bench deck on the netlist
# The deck runs as it is, its .include of the divider given the netlist's
# whole path and the given lines replaced. Returns the run folder.
proc run_plain {case deck edits} {
    global root work netlist
    setup
    set text [read_text [file join $root benches $deck]]
    set text [replace_line $text {^\.include\s+\S*/cmldiv2\.spice$} ".include $netlist"]
    foreach {pattern line} $edits {set text [replace_line $text $pattern $line]}
    set folder [file join $work $case]
    run_ngspice $folder $deck $text
    puts "  $case: $deck ran"
    return $folder
}

# Compare within the tolerance
# A miss returns the figures in place of 1, so the failed test shows them.
proc agree {cace plain} {
    global tolerance
    if {$plain == 0} {error "the plain figure is 0"}
    set difference [expr {abs($cace - $plain) / abs($plain)}]
    if {$difference <= $tolerance} {return 1}
    return [format "CACE %g, plain %g, %.2f %% apart" $cace $plain [expr {100 * $difference}]]
}

# Stand-in netlists
# A divider whose outputs sit still, and one that ngspice cannot read.
set still [file join $work still.spice]
write_text $still "* Stand-in that does not divide
.subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n
Rbias ibias vss 10k
Rip vdd i_p 2k
Rin vdd i_n 1k
Rqp vdd q_p 2k
Rqn vdd q_n 1k
Rlp i_p vss 10k
Rln i_n vss 10k
Rlq q_p vss 10k
Rlr q_n vss 10k
.ends
"
set unreadable [file join $work unreadable.spice]
write_text $unreadable "* Stand-in that ngspice cannot read
.subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n
Xmissing vdd vss no_such_cell
.ends
"

# Setup

test venv {make cace-venv installs the CACE version that cace/requirements.txt pins} -body {
    setup
    regexp -line {^cace==(\S+)$} [read_text [file join $root cace requirements.txt]] -> pinned
    set version [exec [file join $root build cace venv bin cace] --version]
    list [expr {$version eq "cace $pinned"}] [string match 2.13.* $pinned]
} -result {1 1}

# Comparison at tt
# CACE runs supply_current at its own condition, tt_1v20 27 C, 2.08 GHz and
# 200 mVpp, and divides and swing moved to tt_1v08 27 C, 2.08 GHz and
# 200 mVpp. The plain decks run at those points as they are.

set point "tt_1v08 27 C 2080 MHz 200 mVpp"

test compare-run {CACE runs supply_current, and divides and swing at tt_1v08, and passes} -body {
    lassign [run_cace compare --parameter supply_current divides swing \
        --set divides.corner=tt_1v08 --set divides.temperature=27 \
        --set divides.frequency=2080 --set divides.amplitude=200 \
        --set swing.corner=tt_1v08 --set swing.temperature=27 --set swing.amplitude=200] rc out
    if {$rc} {error "cace/run.py failed: [join [lrange [split $out \n] end-8 end] { | }]"}
    set rc
} -result 0

test compare-idd {supply current at tt_1v20: CACE and idd.sp agree within 1 %} -body {
    set cace [cace_value compare supply_current "tt_1v20 27 C 2080 MHz 200 mVpp"]
    set folder [run_plain plain_idd idd.sp {}]
    set plain [lindex [measure_idd [file join $folder idd_2080_200.dat]] 0]
    puts "  supply current: CACE $cace uA, plain $plain uA"
    agree $cace $plain
} -result 1

test compare-ratio {ratio at tt_1v08: CACE and divide.sp agree within 1 %} -body {
    set cace [cace_value compare divides $point]
    set folder [run_plain plain_divide divide.sp {
        {^foreach fm .*$} "foreach fm 2080"
        {^  foreach am .*$} "  foreach am 200"
    }]
    set plain [lindex [measure_divide [file join $folder divide_2080_200.dat]] 0]
    puts "  ratio: CACE $cace, plain $plain"
    agree $cace $plain
} -result 1

test compare-swing {swing at tt_1v08: CACE and swing.sp agree within 1 %} -body {
    set cace [cace_value compare swing $point]
    set folder [run_plain plain_swing swing.sp {
        {^  foreach am .*$} "  foreach am 200"
    }]
    set plain [lindex [measure_swing [file join $folder swing_2080_200.dat]] 0]
    puts "  swing: CACE $cace mVpp, plain $plain mVpp"
    agree $cace $plain
} -result 1

# Failures the comparison must catch

test agree-two-percent {a 2 % difference fails the comparison} -body {
    list [agree 306.0 300.0] [agree 294.0 300.0] [agree 301.5 300.0]
} -result {{CACE 306, plain 300, 2.00 % apart} {CACE 294, plain 300, 2.00 % apart} 1}

test value-missing-file {a run without values.csv is an error} -body {
    cace_value no_such_case swing $point
} -returnCodes error -result {no_such_case wrote no values.csv}

test value-missing-point {a point that CACE did not run is an error} -body {
    cace_value compare swing "ss_1v08_rlo 85 C 2080 MHz 200 mVpp"
} -returnCodes error -result {compare has 0 values of swing at ss_1v08_rlo 85 C 2080 MHz 200 mVpp}

test value-not-a-number {a value that is not a plain number is an error} -body {
    file mkdir [file join $work garbled]
    write_text [file join $work garbled values.csv] "row,parameter,result,conditions,value,unit\nswing,swing,swing,$point,nan,mVpp\n"
    cace_value garbled swing $point
} -returnCodes error -result "garbled: swing at $point is 'nan', not a number"

# Failures make cace must catch

test run-missing-result {a netlist that ngspice cannot read leaves no result file and fails the run} -body {
    lassign [run_cace unreadable --netlist $unreadable --parameter supply_current] rc out
    list $rc [regexp {FAIL supply_current run_0 \([^)]*\): no result file} $out] [string match "*cace: failed*" $out]
} -result {1 1 1}

test run-not-dividing {a divider that does not divide misses the divides row, ratio 0 included} -body {
    lassign [run_cace still --netlist $still --parameter divides \
        --set divides.corner=tt_1v08 --set divides.temperature=27 \
        --set divides.frequency=2080 --set divides.amplitude=200] rc out
    list $rc [cace_value still divides $point] [string match "*FAIL row divides: missed at 1 of 1*" $out]
} -result {1 0 1}

test run-refuses-other-limits {a datasheet whose limit differs from the locked file is refused before any run} -body {
    set datasheet [file join $work other_limit.yaml]
    write_text $datasheet [string map {"value: 750" "value: 800"} [read_text [file join $root cace cmldiv2.yaml]]]
    lassign [run_cace other_limit --datasheet $datasheet] rc out
    list $rc [string match "*refused: row supply_current: the datasheet's maximum is 800, the locked max is 750*" $out]
} -result {1 1}

cleanupTests
