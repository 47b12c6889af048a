# Monte Carlo runner and summary

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test mc]
set case_dir [file join $root tests cases mc]
set waves [file join $root tests cases meas divider waves.tcl]
set sample_script [file join $root benches mc sample.sh]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $work
file mkdir $work

# Read and write a whole file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}
proc spit {path text} {set f [open $path w]; puts -nonewline $f $text; close $f}

# Keep the exit code and the last line of a failing run
# A Python error exits 1 and prints the traceback, whose last line names the
# error, and Tcl appends its own line.
proc outcome {out opts} {
    set status [dict get $opts -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {error "child: $out"}
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    return [list [lindex $status 2] [lindex $lines end]]
}

# Run Python code with the runner and the summary imported
proc py {code} {
    global python root
    set script "import sys\nsys.path.insert(0, '[file join $root benches mc]')\nimport runner as r\nimport summary as s\n$code\n"
    if {[catch {exec $python -B -c $script 2>@1} out opts]} {
        return [outcome $out $opts]
    }
    return [list 0 [string trim $out]]
}

# Run a script with its whole output
proc script {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        return [outcome $out $opts]
    }
    return [list 0 [string trim $out]]
}

# Cases
# post_mc.txt, post_iq.txt and run_mc.txt are post.tcl's output and ngspice's
# log of sample 1 of make mc N=4 on the extraction, at ss_1v08_rlo 85 C
# 2.08 GHz and at tt_1v08 27 C. post_mc_not_dividing.txt is sample 3 of make
# mc N=4 SCHEMATIC=1 at ff_1v08_rlo 85 C 1.6 GHz, where the schematic runs
# free. All are kept as they were.
set post_mc [slurp [file join $case_dir post_mc.txt]]
set post_iq [slurp [file join $case_dir post_iq.txt]]
set post_not_dividing [slurp [file join $case_dir post_mc_not_dividing.txt]]
set run_log [slurp [file join $case_dir run_mc.txt]]
puts "mc.test: cases [file tail $case_dir]/post_mc.txt, post_iq.txt, post_mc_not_dividing.txt, run_mc.txt"

# post.tcl's output on a folder without data
set post_empty_dir [file join $work empty]
file mkdir $post_empty_dir
set post_no_data [exec tclsh [file join $root benches meas post.tcl] mc $post_empty_dir]

# Write one sample's folder
# Files not given take the real case's, and a file given as - is left out.
proc write_sample {folder bench args} {
    global post_mc post_iq run_log
    file delete -force $folder
    file mkdir $folder
    set post [expr {$bench eq "mc" ? $post_mc : $post_iq}]
    set files [dict merge [dict create run.status "0\n" run.log $run_log post.status "0\n" post.out $post] $args]
    dict for {name text} $files {
        if {$text ne "-"} {spit [file join $folder $name] $text}
    }
    return $folder
}

# Judge one sample
proc judge {bench args} {
    global work
    set folder [write_sample [file join $work one] $bench {*}$args]
    py "print(s.read_sample('$folder', '$bench'))"
}

# Give an mc post.out with other figures
proc post_with {ratio swing} {
    global post_mc
    string map [list "ratio = 2.0000" "ratio = $ratio" "swing_mvpp = 418.3" "swing_mvpp = $swing"] $post_mc
}

proc post_iq_with {err} {
    global post_iq
    string map [list "err_deg = -2.76" "err_deg = $err"] $post_iq
}

# Write a run folder of the real configuration's first and last conditions
# Returns the run folder. samples lists each condition's samples as lists of
# write_sample arguments, and every condition takes as many samples.
proc write_tree {name mc_samples iq_samples} {
    global work
    set tree [file join $work $name]
    file delete -force $tree
    file mkdir $tree
    set n [llength $mc_samples]
    lassign [py "import json\nc = r.read_conditions()\nm = {'commit': 'abc1234', 'samples': $n, 'netlist': 'build/merged/cmldiv2.spice', 'netlist_sha256': '0123456789ab', 'command': 'tests/mc.test', 'conditions': \[c\[0\], c\[-1\]\]}\njson.dump(m, open('$tree/manifest.json', 'w'))\nprint(c\[0\]\['name'\], c\[-1\]\['name'\])"] rc names
    if {$rc} {error "write_tree: $names"}
    lassign $names mc_name iq_name
    set k 0
    foreach files $mc_samples {
        incr k
        if {$files ne "none"} {write_sample [file join $tree $mc_name sample_$k] mc {*}$files}
    }
    set k 0
    foreach files $iq_samples {
        incr k
        if {$files ne "none"} {write_sample [file join $tree $iq_name sample_$k] iq {*}$files}
    }
    return $tree
}

# Summarize a run folder, return the figures of each condition
proc figures {tree} {
    py "m = s.read_manifest('$tree')\nfor c, samples, f in s.read_all('$tree', m):\n    print(c\['bench'\], sorted((k, round(v, 4) if isinstance(v, float) else v) for k, v in f.items()))"
}

# Reading one sample

test sample-real {the real sample's figures are read} -body {
    list [judge mc] [judge iq]
} -result {{0 {{'ratio': 2.0, 'swing_mvpp': 418.3, 'reason': None}}} {0 {{'err_deg': -2.76, 'reason': None}}}}

test sample-not-dividing {a sample with ratio 0 is measured and does not divide} -body {
    list [judge mc post.out $post_not_dividing] [py "print(s.divides(0.0))"]
} -result {{0 {{'ratio': 0.0, 'swing_mvpp': 387.5, 'reason': None}}} {0 False}}

test sample-no-data {a run that left no data file fails, with post.tcl's reason} -body {
    judge mc post.out $post_no_data
} -result {0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'ratio: no figure, mc.dat is missing'}}}

test sample-ngspice-exit {ngspice exiting non-zero fails the sample} -body {
    judge mc run.status "1\n"
} -result {0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice exited 1'}}}

test sample-log-error {an error line in the log fails the sample, though ngspice exited 0 and the figures read} -body {
    list [judge mc run.log "$run_log\nError: no such vector iout\n"] \
        [judge mc run.log "$run_log\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22\n"] \
        [judge mc run.log "$run_log\nrun simulation(s) aborted\n"]
} -result {{0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice: Error: no such vector iout'}}} {0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22'}}} {0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice: run simulation(s) aborted'}}}}

test sample-log-warning {the real log's OSDI warnings and notes do not fail the sample} -body {
    judge mc run.log "$run_log\nOSDI(debug) n.xdut.x17.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
} -result {0 {{'ratio': 2.0, 'swing_mvpp': 418.3, 'reason': None}}}

test sample-missing {each missing file fails the sample, naming it} -body {
    set results {}
    foreach name {run.status run.log post.status post.out} {
        lappend results [lindex [judge mc $name -] 1]
    }
    lappend results [lindex [py "print(s.read_sample('[file join $work nowhere]', 'mc'))"] 1]
    join $results \n
} -result {{'ratio': None, 'swing_mvpp': None, 'reason': 'no run.status'}
{'ratio': None, 'swing_mvpp': None, 'reason': 'no run.log'}
{'ratio': None, 'swing_mvpp': None, 'reason': 'no post.status'}
{'ratio': None, 'swing_mvpp': None, 'reason': 'no post.out'}
{'ratio': None, 'swing_mvpp': None, 'reason': 'no run folder'}}

test sample-post-exit {post.tcl exiting non-zero fails the sample} -body {
    judge mc post.status "2\n"
} -result {0 {{'ratio': None, 'swing_mvpp': None, 'reason': 'post.tcl exited 2'}}}

test sample-garbled {a garbled status, figure, note or count of lines fails the sample} -body {
    set results {}
    lappend results [judge mc run.status "zero\n"]
    lappend results [judge mc post.out [string map {"ratio = 2.0000" "ratio = 2.0O00"} $post_mc]]
    lappend results [judge mc post.out [string map {"ratio = 2.0000" "ratio = nan"} $post_mc]]
    lappend results [judge mc post.out [string map {"mc: I 421.6" "I 421.6"} $post_mc]]
    lappend results [judge mc post.out "$post_mc\nratio = 2.0000\n"]
    lappend results [judge iq post.out [string map {"err_deg = " "err = "} $post_iq]]
    join [lmap result $results {lindex $result 1}] \n
} -result {{'ratio': None, 'swing_mvpp': None, 'reason': "garbled run.status: 'zero'"}
{'ratio': None, 'swing_mvpp': None, 'reason': "garbled line 1 of post.out: 'ratio = 2.0O00', expected ratio = NUMBER"}
{'ratio': None, 'swing_mvpp': None, 'reason': "garbled line 1 of post.out: 'ratio = nan', expected ratio = NUMBER"}
{'ratio': None, 'swing_mvpp': None, 'reason': "garbled line 4 of post.out: 'I 421.6 mVpp, Q 418.3 mVpp over input edges 16 to 64 (8.173 to 31.250 ns)', expected 'mc: ...'"}
{'ratio': None, 'swing_mvpp': None, 'reason': 'post.out holds 5 lines, expected 4'}
{'err_deg': None, 'reason': "garbled line 1 of post.out: 'err = -2.76', expected err_deg = NUMBER"}}

# Judging the division

test limits-ratio {1.99 and 2.01 divide, 1.9899 and 2.0101 do not} -body {
    py "print(\[s.divides(x) for x in (1.99, 1.9899, 2.01, 2.0101, None)\])"
} -result {0 {[True, False, True, False, False]}}

test limits-ratio-files {the limits hold on the figures as post.tcl prints them} -body {
    set tree [write_tree limits \
        [list [list post.out [post_with 1.9900 420.0]] [list post.out [post_with 1.9899 420.0]] \
              [list post.out [post_with 2.0100 420.0]] [list post.out [post_with 2.0101 420.0]]] \
        {{} {} {} {}}]
    py "m = s.read_manifest('$tree')\nprint(s.read_all('$tree', m)\[0\]\[2\]\['divides'\])"
} -result {0 2}

# Counting failures

test count-failures {failed, missing and non-dividing samples all count, none is dropped} -body {
    set tree [write_tree failures \
        [list {} [list post.out $post_not_dividing] [list run.status "1\n"] none [list post.out "garbled\n"]] \
        [list {} [list run.log -] {} [list post.out [post_iq_with 1.00]] none]]
    figures $tree
} -result {0 {mc [('divides', 1), ('failed', 3), ('measured', 2), ('samples', 5), ('swing_least', (0.0, 3)), ('swing_mean', 402.9), ('swing_sigma', 21.7789)]
iq [('err_greatest', (999.0, 2)), ('err_least', (-2.76, 1)), ('err_mean', -1.5067), ('err_sigma', 2.1708), ('failed', 2), ('measured', 3), ('samples', 5)]}}

# Picking the least swing and the I/Q error's range

test least-swing-order {the least of unequal swings is found in both orders, a tie goes to the first sample} -body {
    set a [write_tree least_a [list [list post.out [post_with 2.0000 430.0]] [list post.out [post_with 2.0000 410.0]]] {{} {}}]
    set b [write_tree least_b [list [list post.out [post_with 2.0000 410.0]] [list post.out [post_with 2.0000 430.0]]] {{} {}}]
    set c [write_tree least_c [list [list post.out [post_with 2.0000 410.0]] [list post.out [post_with 2.0000 410.0]]] {{} {}}]
    lmap tree [list $a $b $c] {
        lindex [py "m = s.read_manifest('$tree')\nprint(s.read_all('$tree', m)\[0\]\[2\]\['swing_least'\])"] 1
    }
} -result {{(410.0, 2)} {(410.0, 1)} {(410.0, 1)}}

test least-swing-failed {a failed sample is the least swing, as 0 mVpp, whether it comes first or last} -body {
    set a [write_tree failed_a [list [list run.status "3\n"] [list post.out [post_with 2.0000 410.0]]] {{} {}}]
    set b [write_tree failed_b [list [list post.out [post_with 2.0000 410.0]] [list run.status "3\n"]] {{} {}}]
    lmap tree [list $a $b] {
        lindex [py "m = s.read_manifest('$tree')\nprint(s.read_all('$tree', m)\[0\]\[2\]\['swing_least'\])"] 1
    }
} -result {{(0.0, 1)} {(0.0, 2)}}

test iq-figures {mean, sigma, least and greatest of unequal errors in both orders} -body {
    set a [write_tree iq_a {{} {} {}} [list [list post.out [post_iq_with -1.00]] [list post.out [post_iq_with 0.50]] [list post.out [post_iq_with 2.00]]]]
    set b [write_tree iq_b {{} {} {}} [list [list post.out [post_iq_with 2.00]] [list post.out [post_iq_with 0.50]] [list post.out [post_iq_with -1.00]]]]
    lmap tree [list $a $b] {
        lindex [split [lindex [figures $tree] 1] \n] end
    }
} -result {{iq [('err_greatest', (2.0, 3)), ('err_least', (-1.0, 1)), ('err_mean', 0.5), ('err_sigma', 1.5), ('failed', 0), ('measured', 3), ('samples', 3)]} {iq [('err_greatest', (2.0, 1)), ('err_least', (-1.0, 3)), ('err_mean', 0.5), ('err_sigma', 1.5), ('failed', 0), ('measured', 3), ('samples', 3)]}}

# Writing the summary

test summary-files {the summary writes its tables, 3 sigma and the failures with the commit, N and netlist} -body {
    set tree [write_tree written \
        [list {} [list post.out [post_with 2.0000 410.0]] [list run.status "1\n"]] \
        [list [list post.out [post_iq_with -1.00]] [list post.out [post_iq_with 0.50]] [list post.out [post_iq_with 2.00]]]]
    set result [script $python -B [file join $root benches mc summary.py] --work $tree --no-plots]
    set csv [split [string trim [slurp [file join $tree summary.csv]]] \n]
    set md [slurp [file join $tree summary.md]]
    list [lindex $result 0] [lindex $csv 1] [lindex $csv 2] \
        [string match "*Commit abc1234, 3 samples at each condition*build/merged/cmldiv2.spice (sha256 0123456789ab)*" $md] \
        [string match "*| ss_1v08_rlo, 85 C, 2.08 GHz | 3 | ngspice exited 1 |*" $md] \
        [string match "*| 0.50 deg | 1.50 deg | 4.50 deg | -1.00 deg (sample 1) to 2.00 deg (sample 3) |*" $md]
} -result {0 {mc_ss_1v08_rlo_85C_2.08GHz,mc,ss_1v08_rlo,85,2.08,mc_divides mc_swing,3,1,2,0.0,3,414.1,5.9,,,,,,,,2,abc1234,build/merged/cmldiv2.spice sha256 0123456789ab} {iq_tt_1v08_27C_2.08GHz,iq,tt_1v08,27,2.08,iq_phase_each iq_phase_3sigma,3,0,,,,,,0.50,1.50,4.50,-1.00,1,2.00,3,3,abc1234,build/merged/cmldiv2.spice sha256 0123456789ab} 1 1 1}

test summary-no-manifest {a folder without a manifest fails} -body {
    file mkdir [file join $work bare]
    script $python -B [file join $root benches mc summary.py] --work [file join $work bare] --no-plots
} -result [list 1 "mc summary: no [file join $work bare manifest.json], run make mc first"]

test summary-garbled-manifest {a garbled manifest fails} -body {
    set tree [write_tree garbled {{}} {{}}]
    spit [file join $tree manifest.json] [string map {"\"samples\"" "\"sample_count\""} [slurp [file join $tree manifest.json]]]
    lindex [script $python -B [file join $root benches mc summary.py] --work $tree --no-plots] 0
} -result 1

# Reading the conditions

test conditions-real {the real configuration gives row 5, both band edges and the I/Q condition} -body {
    py "for c in r.read_conditions():\n    print(c\['name'\], c\['label'\], ' '.join(c\['rows'\]))"
} -result {0 {mc_ss_1v08_rlo_85C_2.08GHz ss_1v08_rlo, 85 C, 2.08 GHz mc_divides mc_swing
mc_ff_1v08_rlo_85C_1.6GHz ff_1v08_rlo, 85 C, 1.6 GHz mc_divides_low_band
mc_ss_1v08_rlo_85C_1.6GHz ss_1v08_rlo, 85 C, 1.6 GHz mc_divides_low_band
mc_ff_1v08_rhi_85C_2.08GHz ff_1v08_rhi, 85 C, 2.08 GHz mc_divides_high_band
iq_tt_1v08_27C_2.08GHz tt_1v08, 27 C, 2.08 GHz iq_phase_each iq_phase_3sigma}}

# Write a variant of the project's configuration with one replacement
proc config_variant {name from to {append ""}} {
    global work root
    set text [slurp [file join $root signoff cmldiv2.toml]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text && $append eq ""} {error "config_variant $name: '$from' not found"}
    set path [file join $work $name]
    spit $path "$changed$append"
    return $path
}

test conditions-unknown-corner {a row naming a corner that no [[corner]] defines fails} -body {
    set path [config_variant unknown.toml {corners = ["ff_1v08_rhi"]} {corners = ["ff_1v08_rxx"]}]
    py "r.read_conditions('$path')"
} -result {1 {ValueError: row mc_divides_high_band names corner ff_1v08_rxx, which no [[corner]] defines}}

test conditions-no-samples {a row of the mc bench without samples fails} -body {
    set path [config_variant nosamples.toml "samples = 50\ncorners = \[\"ff_1v08_rhi\"\]" "corners = \[\"ff_1v08_rhi\"\]"]
    py "r.read_conditions('$path')"
} -result {1 {ValueError: row mc_divides_high_band has no samples, so it is no mismatch row}}

test conditions-no-kit-section {a corner whose mismatch section the kit lacks fails when its deck is written} -body {
    set extra "\n\[\[corner\]\]\nname = \"ss_nokit\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 85\nres = \"nokit\"\nparams = {vicm = 0.88}\n"
    set path [config_variant nokit.toml {corners = ["ff_1v08_rhi"]} {corners = ["ss_nokit"]} $extra]
    py "import os\nc = \[x for x in r.read_conditions('$path') if x\['corner'\] == 'ss_nokit'\]\[0\]\nr.model_lines(c, os.path.join(os.environ\['PDK_ROOT'\], 'ihp-sg13g2/libs.tech/ngspice/models'))"
} -result [list 1 "ValueError: $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib has no section res_nokit_mismatch (corner ss_nokit)"]

# Writing a sample's deck

set deck_code {
import os
models = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/ngspice/models')
c = [x for x in r.read_conditions() if x['name'] == 'mc_ff_1v08_rlo_85C_1.6GHz'][0]
bench = open('benches/mc.sp').read()
}

test deck-lines {the deck takes the corner's mismatch models, seed, temperature and parameters in place of the bench's} -body {
    lassign [py "$deck_code\nprint(r.deck_text(bench, c, 7, '/x/cmldiv2.spice', r.model_lines(c, models)))"] rc text
    set models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
    set lines [split $text \n]
    list $rc [lrange $lines 0 10] \
        [lsearch -all -inline -regexp $lines {^\.(param (vdd|vicm|fin|amp)=|include)}] \
        [llength [lsearch -all -regexp $lines {^\.lib}]] [llength [lsearch -all $lines {wrdata mc.dat *}]]
} -result [list 0 [list \
    "* cmldiv2 mc sample 7 at ff_1v08_rlo, 85 C, 1.6 GHz, mismatch, seed 7" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff" \
    ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" \
    ".option seed=7" ".temp 85" {.include "/x/cmldiv2.spice"}] \
    [list ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" \
        {.include "/x/cmldiv2.spice"} {.include solver.spi} .param\ vdd=1.08 .param\ vicm=0.88 \
        .param\ fin=1600000000 .param\ amp=0.2] \
    6 1]

test deck-no-netlist {a bench without the netlist's include fails} -body {
    py "$deck_code\nr.deck_text(bench.replace('.include ../build/sch/cmldiv2.spice', ''), c, 1, '/x/cmldiv2.spice', r.model_lines(c, models))"
} -result {1 {ValueError: benches/mc.sp has 0 lines matching ^\.include\s+\S*cmldiv2\.spice\s*$, expected 1}}

test deck-two-fin {a bench setting fin twice fails} -body {
    py "$deck_code\nr.deck_text(bench + '.param fin=1e9\\n', c, 1, '/x/cmldiv2.spice', r.model_lines(c, models))"
} -result {1 {ValueError: benches/mc.sp has 2 lines matching ^\.param\s+fin\s*=, expected 1}}

# Refusing to run

# Make a folder of stand-in tools
# Each named tool prints its line and exits 0. parallel prints GNU parallel's
# version line unless told otherwise.
proc tools {name args} {
    global work
    set bin [file join $work $name]
    file delete -force $bin
    file mkdir $bin
    foreach tool $args {
        set line [expr {$tool eq "parallel" ? "GNU parallel 20240222" : "$tool"}]
        if {$tool eq "moreutils_parallel"} {
            set tool parallel
            set line "parallel: invalid option -- '-'"
        }
        spit [file join $bin $tool] "#!/bin/sh\necho \"$line\"\n"
        file attributes [file join $bin $tool] -permissions 0755
    }
    file link -symbolic [file join $bin git] [auto_execok git]
    return $bin
}

# Run the runner with PATH set to the given folder
# The folder takes a link to git, which names the commit.
proc runner {bin args} {
    global python root
    script env PATH=$bin [auto_execok $python] -B [file join $root benches mc runner.py] --samples 1 --jobs 1 \
        --work [file join $root build test mc runner_work] {*}$args
}

test runner-no-parallel {the runner fails without GNU parallel} -body {
    runner [tools no_parallel ngspice tclsh]
} -result {2 {mc: parallel is not on PATH}}

test runner-other-parallel {the runner fails on moreutils' parallel} -body {
    runner [tools other_parallel ngspice tclsh moreutils_parallel]
} -result {2 {mc: the parallel on PATH is not GNU parallel (Debian package parallel)}}

test runner-no-ngspice {the runner fails without ngspice} -body {
    runner [tools no_ngspice parallel tclsh]
} -result {2 {mc: ngspice is not on PATH}}

test runner-no-netlist {the runner fails without its netlist, or with one lacking the divider} -body {
    set bin [tools all ngspice parallel tclsh]
    set netlist [file join $work other.spice]
    spit $netlist ".subckt other a b\n.ends\n"
    list [runner $bin --netlist [file join $work missing.spice]] [runner $bin --netlist $netlist]
} -result [list [list 2 "mc: no netlist [file join $work missing.spice] (make extracted writes it, make views the schematic's)"] \
    [list 2 "mc: [file join $work other.spice] holds no .subckt cmldiv2"]]

test runner-no-kit {the runner fails without the kit under PDK_ROOT} -body {
    set bin [tools kit ngspice parallel tclsh]
    script env PATH=$bin PDK_ROOT=[file join $work nokit] [auto_execok $python] -B [file join $root benches mc runner.py] --samples 1
} -result [list 2 "mc: PDK_ROOT must name a folder holding ihp-sg13g2 (no [file join $work nokit ihp-sg13g2 libs.tech ngspice .spiceinit])"]

test runner-no-matplotlib {the runner without matplotlib fails before it writes a deck} -body {
    set bin [tools plots ngspice parallel tclsh]
    set netlist [file join $work divider.spice]
    spit $netlist ".subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n\n.ends\n"
    set runner_work [file join $work plots_work]
    file delete -force $runner_work
    set code "import sys\nsys.modules\['matplotlib'\] = None\nsys.path.insert(0, '[file join $root benches mc]')\nimport runner\nsys.exit(runner.main(\['--samples', '1', '--netlist', '$netlist', '--work', '$runner_work'\]))"
    list [script env PATH=$bin [auto_execok $python] -B -c $code] [file exists $runner_work]
} -result {{2 {mc: no matplotlib: run under build/plot-venv/bin/python, or give --no-plots}} 0}

test summary-no-matplotlib {the summary without matplotlib fails, naming the venv} -body {
    py "sys.modules\['matplotlib'\] = None\ns.require_pyplot()"
} -result {1 {ValueError: no matplotlib: run under build/plot-venv/bin/python, or give --no-plots}}

# Running one sample with a stand-in ngspice
# The stand-in writes the bench's data file from the synthetic waves of the
# divider measurement tests: a clean division with 400 mVpp outputs, a record
# cut short, or none. MC_FAKE chooses.
set fake_bin [file join $work fake_bin]
file mkdir $fake_bin
spit [file join $fake_bin ngspice] [string map [list @WAVES@ $waves] {#!/usr/bin/env tclsh
# Stand-in ngspice of tests/mc.test
source {@WAVES@}
set f [open [lindex $argv end]]; set text [read $f]; close $f
regexp -line {^wrdata\s+(\S+)} $text -> data
switch -- $::env(MC_FAKE) {
    pass  {write_wave $data {} 2080 200 68; puts "Note: stand-in run"; exit 0}
    exit  {puts "stand-in run stopped"; exit 1}
    error {write_wave $data {} 2080 200 68; puts "Error: no such vector iout"; exit 0}
    early {write_wave $data {cut 0.3} 2080 200 68; exit 0}
}
}]
file attributes [file join $fake_bin ngspice] -permissions 0755

# Run sample.sh on a deck of the mc bench
proc run_sample {mode bench args} {
    global work fake_bin sample_script
    set folder [file join $work sample_$mode]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder run.sp] "* stand-in deck\n.control\nwrdata $bench.dat clk iout qout isupply\n.endc\n"
    set result [script env {*}$args PATH=$fake_bin:$::env(PATH) MC_FAKE=$mode bash $sample_script $bench $folder]
    list $result [lindex [py "print(s.read_sample('$folder', '$bench'))"] 1]
}

test run-sample-pass {a clean run gives its figures and prints the sample's line} -body {
    run_sample pass mc
} -result [list [list 0 "mc sample_pass: ngspice exit 0, ratio = 2.0000, swing_mvpp = 400.0"] {{'ratio': 2.0, 'swing_mvpp': 400.0, 'reason': None}}]

test run-sample-iq {a clean run of the iq bench gives its error} -body {
    run_sample pass iq
} -result [list [list 0 "mc sample_pass: ngspice exit 0, err_deg = 0.00"] {{'err_deg': 0.0, 'reason': None}}]

test run-sample-exit {ngspice stopping with an error code fails the sample, sample.sh exits 0} -body {
    run_sample exit mc
} -result [list [list 0 "mc sample_exit: ngspice exit 1, ratio = 0, swing_mvpp = 0"] {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice exited 1'}}]

test run-sample-error {an error in the log fails the sample though ngspice exited 0} -body {
    run_sample error mc
} -result [list [list 0 "mc sample_error: ngspice exit 0, ratio = 2.0000, swing_mvpp = 400.0"] {{'ratio': None, 'swing_mvpp': None, 'reason': 'ngspice: Error: no such vector iout'}}]

test run-sample-early {a run that ends early fails the sample} -body {
    lindex [run_sample early mc] 1
} -result {{'ratio': None, 'swing_mvpp': None, 'reason': 'swing_mvpp: no figure, the run ends after 31 input edges, before input edge 64 closes the window'}}

test run-sample-no-kit {sample.sh without PDK_ROOT exits non-zero, which parallel reports as the runner's failure} -body {
    lindex [run_sample pass mc -u PDK_ROOT] 0 0
} -result 1

cleanupTests
