# CACE datasheet against the plain benches

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test cace]
set python [file join $root build cace venv bin python]
set schematic [file join $root build sch cmldiv2.spice]
set extracted [file join $root build merged cmldiv2.spice]
source [file join $root benches ngspice.tcl]
source [file join $root benches meas divider.tcl]

# Relative tolerance of the comparison
set tolerance 0.01

# Absolute tolerance of the I/Q phase comparison, in degrees
# Both sides print the error to 0.01 degrees.
set phase_tolerance 0.015

# Parallel runs of CACE
# Take CACE_JOBS as make cace does, else every core this process may use.
set jobs {}
if {[info exists env(CACE_JOBS)] && $env(CACE_JOBS) ne ""} {set jobs [list --jobs $env(CACE_JOBS)]}

file delete -force $work
file mkdir $work

# Build the venv and the netlists
# A venv or netlist that cannot be built fails every test that needs it. The
# extraction is made only when it is missing, since make extracted runs
# signoff's extraction.
proc setup {} {
    global root extracted setup_error
    if {![info exists setup_error]} {
        puts "  setup: make cace-venv sch"
        set setup_error ""
        if {[catch {exec make --no-print-directory -C $root cace-venv sch 2>@1} out]} {
            set setup_error "make cace-venv sch failed: [join [lrange [split $out \n] end-5 end] { | }]"
        } elseif {![file isfile $extracted]} {
            puts "  setup: make extracted"
            if {[catch {exec make --no-print-directory -C $root extracted 2>@1} out]} {
                set setup_error "make extracted failed: [join [lrange [split $out \n] end-5 end] { | }]"
            }
        }
    }
    if {$setup_error ne ""} {error $setup_error}
}

# Run cace/run.py into build/test/cace/CASE, return {exit-code output}
proc run_cace {case args} {
    global root work python jobs
    setup
    set out [file join $work $case]
    file delete -force $out
    set rc [catch {exec $python [file join $root cace run.py] --out $out {*}$jobs {*}$args 2>@1} output]
    puts "  $case: cace/run.py exit $rc"
    return [list $rc $output]
}

# Run Python code with cace/run.py imported as run
# Returns {exit-code output}, the output's last line when it fails.
proc py {code} {
    global root python
    setup
    set script "import sys\nsys.path.insert(0, '[file join $root cace]')\nimport run\n$code\n"
    if {[catch {exec $python -B -c $script 2>@1} out]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
        return [list 1 [lindex $lines end]]
    }
    return [list 0 [string trim $out]]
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

# Run a plain bench deck on a netlist
# The deck runs as it is, its .include of the divider given the netlist's
# whole path and the given lines replaced. Returns the run folder.
proc run_plain {case deck netlist edits} {
    global root work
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

# Compare two phases within the absolute tolerance
proc phase_agree {cace plain} {
    global phase_tolerance
    if {abs($cace - $plain) <= $phase_tolerance} {return 1}
    return [format "CACE %.2f, plain %.2f degrees" $cace $plain]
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
# 200 mVpp. The plain decks run at those points as they are. Both run on the
# schematic and on the merged extraction that signoff simulates.

set point "tt_1v08 27 C 2080 MHz 200 mVpp"

foreach {label suffix netlist} [list schematic "" $schematic extraction _extracted $extracted] {
    set tag [string map {_ -} $suffix]

    test compare-run$tag "CACE runs supply_current, and divides and swing at tt_1v08, on the $label, and passes" -body {
        lassign [run_cace compare$suffix --netlist $netlist --parameter supply_current divides swing \
            --set divides.corner=tt_1v08 --set divides.temperature=27 \
            --set divides.frequency=2080 --set divides.amplitude=200 \
            --set swing.corner=tt_1v08 --set swing.temperature=27 --set swing.amplitude=200] rc out
        if {$rc} {error "cace/run.py failed: [join [lrange [split $out \n] end-8 end] { | }]"}
        set rc
    } -result 0

    test compare-idd$tag "supply current at tt_1v20 on the $label: CACE and idd.sp agree within 1 %" -body {
        set cace [cace_value compare$suffix supply_current "tt_1v20 27 C 2080 MHz 200 mVpp"]
        set folder [run_plain plain_idd$suffix idd.sp $netlist {}]
        set plain [lindex [measure_idd [file join $folder idd_2080_200.dat]] 0]
        puts "  supply current on the $label: CACE $cace uA, plain $plain uA"
        agree $cace $plain
    } -result 1

    test compare-ratio$tag "ratio at tt_1v08 on the $label: CACE and divide.sp agree within 1 %" -body {
        set cace [cace_value compare$suffix divides $point]
        set folder [run_plain plain_divide$suffix divide.sp $netlist {
            {^foreach fm .*$} "foreach fm 2080"
            {^  foreach am .*$} "  foreach am 200"
        }]
        set plain [lindex [measure_divide [file join $folder divide_2080_200.dat]] 0]
        puts "  ratio on the $label: CACE $cace, plain $plain"
        agree $cace $plain
    } -result 1

    test compare-swing$tag "swing at tt_1v08 on the $label: CACE and swing.sp agree within 1 %" -body {
        set cace [cace_value compare$suffix swing $point]
        set folder [run_plain plain_swing$suffix swing.sp $netlist {
            {^  foreach am .*$} "  foreach am 200"
        }]
        set plain [lindex [measure_swing [file join $folder swing_2080_200.dat]] 0]
        puts "  swing on the $label: CACE $cace mVpp, plain $plain mVpp"
        agree $cace $plain
    } -result 1
}

test compare-netlists-differ {the two comparisons ran on different netlists} -body {
    set schematic_idd [cace_value compare supply_current "tt_1v20 27 C 2080 MHz 200 mVpp"]
    set extracted_idd [cace_value compare_extracted supply_current "tt_1v20 27 C 2080 MHz 200 mVpp"]
    puts "  supply current: schematic $schematic_idd uA, extraction $extracted_idd uA"
    expr {$schematic_idd != $extracted_idd}
} -result 1

# I/Q phase against the plain bench
# CACE runs iq_phase on the schematic with the seeds 1 to 3. benches/iq.sp
# runs at seed 2 with the kit's mismatch sections in place of its typical
# ones, as signoff draws a sample. The same seed draws the same mismatch in
# both decks, so the two errors agree to the printed 0.01 degrees.

set iq_point "tt_1v08 27 C 2080 MHz 200 mVpp"

test iq-run {CACE runs iq_phase at three seeds, prints both stretch rows and passes} -body {
    lassign [run_cace iq --netlist $schematic --parameter iq_phase --set iq_phase.sample=1,2,3] rc out
    if {$rc} {error "cace/run.py failed: [join [lrange [split $out \n] end-8 end] { | }]"}
    list $rc [regexp -line {^\| iq_phase_each +\| -?[0-9.]+ deg +\| -3 to 3 deg +\| 3 +\| (met|missed at \d of 3) at conditions set by --set, stretch} $out] \
        [regexp -line {^\| iq_phase_3sigma +\| -?[0-9.]+ deg +\| at most 3 deg +\| 3 +\| (met|missed) at conditions set by --set, stretch} $out]
} -result {0 1 1}

test iq-plain {the I/Q phase at seed 2: CACE and iq.sp agree within 0.015 degrees} -body {
    set cace [cace_value iq iq_phase_each "$iq_point seed 2"]
    set folder [run_plain plain_iq iq.sp $schematic {
        {^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib mos_tt_mismatch"
        {^\.lib cornerRES\.lib res_typ$} ".lib cornerRES.lib res_typ_mismatch\n.option seed=2"
    }]
    set plain [lindex [measure_iq [file join $folder iq.dat]] 0]
    puts "  I/Q phase at seed 2: CACE $cace degrees, plain $plain degrees"
    phase_agree $cace $plain
} -result 1

test iq-3sigma-of-run {the run's 3 sigma row is the mean plus 3 sample standard deviations of its three errors} -body {
    set errors {}
    foreach seed {1 2 3} {lappend errors [cace_value iq iq_phase_each "$iq_point seed $seed"]}
    set high [cace_value iq iq_phase_3sigma "$iq_point mean+3sigma of 3 samples"]
    lassign [py "print(run.three_sigma(\[[join $errors ,]\])\[3\])"] rc formed
    puts "  errors $errors, 3 sigma row $high, formed again $formed"
    list $rc [expr {abs($high - $formed) < 1e-5 * max(1.0, abs($formed))}]
} -result {0 1}

# Failures the comparison must catch

test agree-two-percent {a 2 % difference fails the comparison} -body {
    list [agree 306.0 300.0] [agree 294.0 300.0] [agree 301.5 300.0]
} -result {{CACE 306, plain 300, 2.00 % apart} {CACE 294, plain 300, 2.00 % apart} 1}

test phase-agree-two-hundredths {0.02 degrees apart fails the phase comparison, 0.01 passes} -body {
    list [phase_agree 1.68 1.66] [phase_agree 1.64 1.66] [phase_agree 1.67 1.66]
} -result {{CACE 1.68, plain 1.66 degrees} {CACE 1.64, plain 1.66 degrees} 1}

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

# The 3 sigma row
# judge_three_sigma and judge_worst judge samples of the I/Q phase at one
# condition against the locked stretch rows, in degrees. A 3 sigma row is the
# mean minus and plus three sample standard deviations, and signoff judges a
# maximum against the mean plus 3 sigma alone.

set prelude {
each = {'name': 'iq_phase_each', 'min': -3, 'max': 3, 'unit': 'deg', 'stretch': True}
sigma = {'name': 'iq_phase_3sigma', 'max': 3, 'unit': 'deg', 'stretch': True}
both = {'name': 'two_sided', 'min': -3, 'max': 3, 'unit': 'deg'}
def points(values):
    where = {'corner': 'tt_1v08', 'temperature': '27', 'frequency': '2080000000.0', 'amplitude': '0.2', 'models': 'mismatch'}
    return [(dict(where, sample=str(k + 1)), v) for k, v in enumerate(values)]
def judge(values, row=sigma):
    line, _, problems, missed = run.judge_three_sigma(row, points(values))
    print(line[1], line[4], missed, problems)
def worst(values):
    line, _, problems, missed = run.judge_worst(each, points(values), 'Fail' if any(abs(v) > 3 for v in values) else 'Pass')
    print(line[1], line[4], problems)
}

test sigma-just-past {a 3 sigma of 3.03 degrees misses at most 3} -body {
    py "$prelude\njudge(\[-1.01, 0.0, 1.01\])"
} -result {0 {3.03 deg missed 1 []}}

test sigma-just-within {a 3 sigma of 2.97 degrees meets at most 3} -body {
    py "$prelude\njudge(\[-0.99, 0.0, 0.99\])"
} -result {0 {2.97 deg met 0 []}}

test sigma-at-limit {a 3 sigma of exactly 3 degrees meets at most 3} -body {
    py "$prelude\njudge(\[-1.0, 0.0, 1.0\])"
} -result {0 {3.00 deg met 0 []}}

test sigma-mean-counts {a mean of 1 degree with 3 sigma of 2.12 reads 3.12 and misses} -body {
    py "$prelude\njudge(\[0.5, 1.5\])\njudge(\[1.5, 0.5\])"
} -result {0 {3.12 deg missed 1 []
3.12 deg missed 1 []}}

test sigma-negative-mean {a mean of -1 degree reads 1.12 against a maximum, in either order, as signoff judges it} -body {
    py "$prelude\njudge(\[-1.5, -0.5\])\njudge(\[-0.5, -1.5\])"
} -result {0 {1.12 deg met 0 []
1.12 deg met 0 []}}

test sigma-two-sided {with a minimum and a maximum, the end with the lesser margin, either way round} -body {
    py "$prelude\njudge(\[0.5, 1.5\], both)\njudge(\[-1.5, -0.5\], both)"
} -result {0 {3.12 deg missed 1 []
-3.12 deg missed 1 []}}

test sigma-one-sample {one sample forms no 3 sigma and is a problem} -body {
    py "$prelude\njudge(\[1.0\])"
} -result {0 {no figure error 0 ['row iq_phase_3sigma: 1 sample at tt_1v08 27 C 2080 MHz 200 mVpp, a 3 sigma needs at least 2']}}

test sigma-signoff-figures {signoff's two 3sigma values of tests/fixtures/cace/signoff_iq_1600 come again from its two samples} -body {
    # values.csv and table.md are signoff's files of one make solver-step
    # point, kept as they were: samples 0.25 and -0.36 give -1.349 and
    # 1.239, and signoff's table judges 1.239, the greater, not the larger
    # magnitude.
    set case [file join $root tests fixtures cace signoff_iq_1600]
    set table [read_text [file join $case table.md]]
    set judged [regexp -line {^\| iq_phase_3sigma \| at most 3 \| 1\.239 \| deg \| .* \| -1\.349 \| 1\.239 \| met \(stretch\) \|$} $table]
    lassign [py "import csv
rows = list(csv.DictReader(open('[file join $case values.csv]')))
samples = \[float(r\['value'\]) for r in rows if r\['row'\] == 'iq_phase_each'\]
printed = sorted(float(r\['value'\]) for r in rows if r\['row'\] == 'iq_phase_3sigma')
mean, sd, low, high = run.three_sigma(samples)
print(len(samples), abs(low - printed\[0\]) < 1e-9, abs(high - printed\[1\]) < 1e-9)"] rc out
    list $judged $rc $out
} -result {1 0 {2 True True}}

test each-worst-both-orders {the each row takes the sample with the least margin, in either order} -body {
    py "$prelude\nworst(\[-2.5, 2.9\])\nworst(\[2.9, -2.5\])\nworst(\[-2.9, 2.5\])\nworst(\[2.5, -2.9\])"
} -result {0 {2.90 deg met []
2.90 deg met []
-2.90 deg met []
-2.90 deg met []}}

test each-just-past {a sample at -3.01 or 3.01 degrees misses -3 to 3} -body {
    py "$prelude\nworst(\[-3.01, 0.0\])\nworst(\[0.0, 3.01\])"
} -result {0 {-3.01 deg missed at 1 of 2 []
3.01 deg missed at 1 of 2 []}}

# A missing or garbled sample
# A run folder as CACE leaves it, three seeds of iq_phase: seed 2 wrote no
# result and seed 3 a garbled one. The 3 sigma of the one sample left must
# not be formed.

proc crafted_run {name results} {
    global work root
    set folder [file join $work $name parameters iq_phase]
    file delete -force [file join $work $name]
    foreach seed {1 2 3} result $results {
        set run [file join $folder run_0[expr {$seed - 1}]]
        file mkdir $run
        write_text [file join $run conditions.yaml] "N: [expr {$seed - 1}]\namplitude: '0.2'\ncorner: tt_1v08\nfilename: iq\nfrequency: '2080000000.0'\nmodels: mismatch\nsample: '$seed'\ntemperature: '27'\n"
        if {$result ne "none"} {write_text [file join $run iq_[expr {$seed - 1}].data] "$result\n"}
    }
    return [file join $work $name]
}

set judge_crafted {
import yaml
datasheet = yaml.safe_load(open('cace/cmldiv2.yaml'))
narrowed = run.apply_settings(datasheet, ['iq_phase.sample=1,2,3'])
corners, rows = run.locked_rows('signoff/cmldiv2.limits.toml')
values, faults = run.read_results(RUN, datasheet, 'iq_phase')
statuses = {'iq_phase_each': 'Pass'}
table, lines, failures = run.judge_rows(rows, run.results_of(datasheet), ['iq_phase'], {'iq_phase': values},
                                        {'iq_phase'} if faults else set(), statuses, narrowed)
for fault in faults + failures:
    print('FAIL', fault.split(', see ')[0])
for line in table:
    if line[0].startswith('iq_'):
        print(' | '.join(line[:4]))
}

test crafted-complete {three good samples form both rows and fail nothing} -body {
    set run [crafted_run crafted_complete {1.20 -0.40 0.50}]
    py [string map [list RUN '$run'] $judge_crafted]
} -result {0 {iq_phase_each | 1.20 deg | -3 to 3 deg | 3
iq_phase_3sigma | 2.84 deg | at most 3 deg | 3}}

test crafted-missing-garbled {a missing and a garbled sample fail, and no 3 sigma is formed} -body {
    set run [crafted_run crafted_faults {1.20 none nan}]
    py [string map [list RUN '$run'] $judge_crafted]
} -result {0 {FAIL iq_phase run_01 (tt_1v08 27 C 2080 MHz 200 mVpp seed 2): no result file
FAIL iq_phase run_02 (tt_1v08 27 C 2080 MHz 200 mVpp seed 3): unparsed result [['nan']]
FAIL row iq_phase_3sigma: no 3 sigma, iq_phase lacks a sample
iq_phase_each | 1.20 deg | -3 to 3 deg | 1
iq_phase_3sigma | no figure | at most 3 deg | 1}}

test crafted-missing-run {a run folder fewer than the conditions give fails} -body {
    set run [crafted_run crafted_short {1.20 -0.40 0.50}]
    file delete -force [file join $run parameters iq_phase run_02]
    py [string map [list RUN '$run'] $judge_crafted]
} -result {0 {FAIL iq_phase: CACE made 2 runs, the conditions give 3
FAIL row iq_phase_3sigma: no 3 sigma, iq_phase lacks a sample
iq_phase_each | 1.20 deg | -3 to 3 deg | 2
iq_phase_3sigma | no figure | at most 3 deg | 2}}

# CACE's exit
# CACE exits 2 when any result misses, so the run passes it only when every
# row that CACE fails is a stretch row.

set exit_prelude {
import yaml
datasheet = yaml.safe_load(open('cace/cmldiv2.yaml'))
corners, rows = run.locked_rows('signoff/cmldiv2.limits.toml')
shown = run.results_of(datasheet)
def accepted(code, statuses, names=('divides', 'iq_phase')):
    print(run.accepted_exit(code, shown, list(names), statuses, rows))
}

test exit-stretch-alone {exit 2 passes when only a stretch row fails} -body {
    py "$exit_prelude\naccepted(2, {'divides': 'Pass', 'iq_phase_each': 'Fail'})"
} -result {0 True}

test exit-binding {exit 2 fails when a binding row fails too, whichever fails} -body {
    py "$exit_prelude\naccepted(2, {'divides': 'Fail', 'iq_phase_each': 'Fail'})\naccepted(2, {'divides': 'Fail', 'iq_phase_each': 'Pass'})"
} -result {0 {False
False}}

test exit-error {an error, a missing status or another exit code fails} -body {
    py "$exit_prelude\naccepted(2, {'divides': 'Pass', 'iq_phase_each': 'Error'})\naccepted(2, {'iq_phase_each': 'Fail'})\naccepted(1, {'divides': 'Pass', 'iq_phase_each': 'Fail'})\naccepted(2, {'divides': 'Pass', 'iq_phase_each': 'Pass'})"
} -result {0 {False
False
False
False}}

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

test run-iq-missing-result {I/Q samples that ngspice cannot run fail the run, with no 3 sigma} -body {
    lassign [run_cace unreadable_iq --netlist $unreadable --parameter iq_phase --set iq_phase.sample=1,2] rc out
    list $rc [regexp {FAIL iq_phase run_0 \([^)]*seed 1\): no result file} $out] \
        [string match "*FAIL row iq_phase_3sigma: no result*" $out] [string match "*cace: failed*" $out]
} -result {1 1 1 1}

test run-iq-not-dividing {a divider that does not divide gets 999 degrees, misses both stretch rows and passes} -body {
    lassign [run_cace still_iq --netlist $still --parameter iq_phase --set iq_phase.sample=1,2] rc out
    list $rc [cace_value still_iq iq_phase_each "tt_1v08 27 C 2080 MHz 200 mVpp seed 1"] \
        [string match "*CACE exited 2 for stretch rows alone*" $out] \
        [regexp -line {^\| iq_phase_each +\| 999.00 deg .* missed at 2 of 2 at conditions set by --set, stretch \(CACE Fail\)} $out] \
        [regexp -line {^\| iq_phase_3sigma +\| 999.00 deg .* missed at conditions set by --set, stretch \(cace/run.py\)} $out] \
        [string match "*cace: passed*" $out]
} -result {0 999 1 1 1 1}

test run-refuses-other-3sigma {a datasheet whose 3 sigma limit differs from the locked file is refused before any run} -body {
    set datasheet [file join $work other_3sigma.yaml]
    set text [read_text [file join $root cace cmldiv2.yaml]]
    set changed [string map {"statistic: 3sigma\n    unit: deg\n    maximum:\n      value: 3" "statistic: 3sigma\n    unit: deg\n    maximum:\n      value: 4"} $text]
    if {$changed eq $text} {error "no 3 sigma limit found in cace/cmldiv2.yaml"}
    write_text $datasheet $changed
    lassign [run_cace other_3sigma --datasheet $datasheet] rc out
    list $rc [string match "*refused: row iq_phase_3sigma: the datasheet's maximum is 4, the locked max is 3*" $out]
} -result {1 1}

test run-refuses-other-statistic {a statistic that cace/run.py cannot form is refused before any run} -body {
    set datasheet [file join $work other_statistic.yaml]
    set text [read_text [file join $root cace cmldiv2.yaml]]
    set changed [string map {"statistic: 3sigma" "statistic: 6sigma"} $text]
    if {$changed eq $text} {error "no statistic found in cace/cmldiv2.yaml"}
    write_text $datasheet $changed
    lassign [run_cace other_statistic --datasheet $datasheet] rc out
    list $rc [string match "*refused: statistic iq_phase_3sigma: cace/run.py forms no 6sigma*" $out]
} -result {1 1}

cleanupTests
