# Sensitivity study on the extraction

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test sens_extracted]
set case_dir [file join $root tests cases sens_extracted]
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
    if {[lindex $status 0] ne "CHILDSTATUS"} {error "python: $out"}
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    return [list [lindex $status 2] [lindex $lines end]]
}

# Run Python code with the study imported
proc py {code} {
    global python root
    set script "import sys\nsys.path.insert(0, '[file join $root benches char]')\nimport sens_extracted as s\n$code\n"
    if {[catch {exec $python -B -c $script 2>@1} out opts]} {
        return [outcome $out $opts]
    }
    return [list 0 [string trim $out]]
}

# Run the study itself, with its whole output
proc study {args} {
    global python root
    if {[catch {exec $python -B [file join $root benches char sens_extracted.py] {*}$args 2>@1} out opts]} {
        return [outcome $out $opts]
    }
    return [list 0 [string trim $out]]
}

# Write a variant of a case with one replacement, which must change it
proc variant {name case from to} {
    global work case_dir
    set text [slurp [file join $case_dir $case]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {error "variant $name: '$from' not found in $case"}
    set path [file join $work $name]
    spit $path $changed
    return $path
}

# Read a saved output with the study's reader
proc read_table {path} {
    py "text = open('$path').read()\ns.check_run(text, None)\npoints = s.read_points(text, s.conditions_of(s.CORNERS, s.TEMPS), s.BAND_GHZ)\nprint(len(points))"
}

# Case of the table's run
# sens150.txt is the whole output of signoff sim on the extraction in the run
# /work/runs/sens150, all 45 points, kept as it was. Its row missed, so that
# run exited 1.
set case sens150.txt
set case_path [file join $case_dir $case]
set row_line "row sensitivity, missed: 325 mVpp (at most 200) at ff_1v08_rhi fin=2080000000.0 temp=85.0; 45 values from 25 to 325, 4 outside"
puts "sens_extracted.test: case [file tail $case_dir]/$case"

# Reading the table's run

test table-real {the real output gives 45 points} -body {
    read_table $case_path
} -result {0 45}

test table-real-worst {the real output's worst is ff_1v08_rhi 27 C at 1.6 GHz, a tie with 85 C, and ff_1v08_rhi 85 C at 2.08 GHz} -body {
    py "text = open('$case_path').read()\nc = s.conditions_of(s.CORNERS, s.TEMPS)\np = s.read_points(text, c, s.BAND_GHZ)\nprint(s.worst(p, 1.6, c), s.worst(p, 2.08, c))"
} -result {0 {(('ff_1v08_rhi', 27.0), 62.5) (('ff_1v08_rhi', 85.0), 325.0)}}

test table-missing-point {a missing point fails naming it} -body {
    read_table [variant missing.txt $case "sens ss_1v08_rhi fin=1840000000.0 temp=27.0: vmin_mvpp=112.5, transients=5\n" ""]
} -result {1 {ValueError: no figure at ss_1v08_rhi 27 C 1.84 GHz}}

test table-duplicate {a point printed twice fails naming it} -body {
    read_table [variant twice.txt $case "sens tt_1v08 fin=1840000000.0 temp=27.0:" "sens tt_1v08 fin=1600000000.0 temp=27.0:"]
} -result {1 {ValueError: point tt_1v08 27 C 1.6 GHz printed twice}}

test table-garbled {a figure that is not a number fails naming its point} -body {
    read_table [variant garbled.txt $case "temp=85.0: vmin_mvpp=125," "temp=85.0: vmin_mvpp=none,"]
} -result {1 {ValueError: unparsed figure at ff_1v08_rlo 85 C 2.08 GHz: 'vmin_mvpp=none, transients=5'}}

test table-no-figure {a failed run's line, without vmin_mvpp, fails naming its point} -body {
    read_table [variant failed_run.txt $case "temp=85.0: vmin_mvpp=125, transients=5" "temp=85.0: ngspice timed out; see run.log"]
} -result {1 {ValueError: unparsed figure at ff_1v08_rlo 85 C 2.08 GHz: 'ngspice timed out; see run.log'}}

test table-garbled-line {a sens line without its conditions fails} -body {
    read_table [variant no_fin.txt $case "sens tt_1v08 fin=1600000000.0 temp=27.0:" "sens tt_1v08 temp=27.0:"]
} -result {1 {ValueError: unparsed line 'sens tt_1v08 temp=27.0: vmin_mvpp=25, transients=5', expected fin and temp}}

test table-unknown-point {a corner the study does not run fails} -body {
    read_table [variant unknown.txt $case "sens tt_1v08 fin=1600000000.0 temp=27.0:" "sens tt_1v20 fin=1600000000.0 temp=27.0:"]
} -result {1 {ValueError: point tt_1v20 27 C 1.6 GHz is not one the study runs}}

test table-search-range {800 is the search's last figure, 800.5 is refused} -body {
    list [read_table [variant at_800.txt $case "temp=85.0: vmin_mvpp=325," "temp=85.0: vmin_mvpp=800,"]] \
        [read_table [variant past_800.txt $case "temp=85.0: vmin_mvpp=325," "temp=85.0: vmin_mvpp=800.5,"]]
} -result {{0 45} {1 {ValueError: figure 800.5 at ff_1v08_rhi 85 C 2.08 GHz is outside the search's range}}}

test table-empty {an empty output fails} -body {
    spit [file join $work empty.txt] ""
    read_table [file join $work empty.txt]
} -result {1 {ValueError: the output does not end with signoff's line 'Not a sign-off. ...'}}

test table-truncated {an output cut before signoff's closing line fails} -body {
    read_table [variant truncated.txt $case "\nNot a sign-off." "\n"]
} -result {1 {ValueError: the output does not end with signoff's line 'Not a sign-off. ...'}}

test table-schematic {an output of the schematic fails} -body {
    read_table [variant schematic.txt $case "Not a sign-off. Extracted netlists;" "Not a sign-off. Schematic of cmldiv2;"]
} -result {1 {ValueError: the run was not on the extraction: 'Not a sign-off. Schematic of cmldiv2; runs in /work/runs/sens150/spec'}}

# Judging signoff's exit

test exit-codes {exit 0 passes, 1 passes with the row missed, 2 fails} -body {
    set text [slurp $case_path]
    list [py "s.check_run('''$text''', 0); print('ok')"] [py "s.check_run('''$text''', 1); print('ok')"] \
        [py "s.check_run('''$text''', 2)"]
} -result {{0 ok} {0 ok} {1 {ValueError: signoff sim exited 2}}}

test exit-one-row-met {exit 1 with the row met fails, since a run must have failed} -body {
    set text [string map [list "row sensitivity, missed:" "row sensitivity, met:"] [slurp $case_path]]
    py "s.check_run('''$text''', 1)"
} -result {1 {ValueError: signoff sim exited 1 with the row met}}

test exit-no-row {an output without the row's line fails} -body {
    set text [string map [list "$row_line\n" ""] [slurp $case_path]]
    py "s.check_run('''$text''', 0)"
} -result {1 {ValueError: 0 lines of the row sensitivity, expected 1}}

# Picking the worst

set two {[('a', 27.0), ('b', 85.0)]}

test worst-order {the higher of two unequal figures is the worst, whichever condition and order holds it} -body {
    list [py "print(s.worst({('a', 27.0, 1.6): 100.0, ('b', 85.0, 1.6): 187.5}, 1.6, $two))"] \
        [py "print(s.worst({('b', 85.0, 1.6): 187.5, ('a', 27.0, 1.6): 100.0}, 1.6, $two))"] \
        [py "print(s.worst({('a', 27.0, 1.6): 187.5, ('b', 85.0, 1.6): 100.0}, 1.6, $two))"] \
        [py "print(s.worst({('b', 85.0, 1.6): 100.0, ('a', 27.0, 1.6): 187.5}, 1.6, $two))"]
} -result {{0 {(('b', 85.0), 187.5)}} {0 {(('b', 85.0), 187.5)}} {0 {(('a', 27.0), 187.5)}} {0 {(('a', 27.0), 187.5)}}}

test worst-tie {a tie goes to the first condition in run order, corners before temperatures} -body {
    set points {{('ff_1v08_rhi', 85.0, 1.6): 62.5, ('tt_1v08', 85.0, 1.6): 62.5, ('ff_1v08_rhi', -40.0, 1.6): 62.5}}
    py "print(s.worst($points, 1.6, \[('tt_1v08', 85.0), ('ff_1v08_rhi', -40.0), ('ff_1v08_rhi', 85.0)\]))"
} -result {0 {(('tt_1v08', 85.0), 62.5)}}

test worst-no-division {999 is the worst, above the search's last figure} -body {
    py "print(s.worst({('a', 27.0, 2.08): 800.0, ('b', 85.0, 2.08): 999.0}, 2.08, $two), s.fmt_mvpp(999.0))"
} -result {0 {(('b', 85.0), 999.0) 999 (no division up to 800 mVpp)}}

# Judging the limits

test limits-rule {150 is within the design rule, 162.5 is over it} -body {
    py "print(s.within(150.0, s.RULE_MVPP), s.within(162.5, s.RULE_MVPP))"
} -result {0 {True False}}

test limits-row4 {200 is within row 4, 212.5 is over it} -body {
    py "print(s.within(200.0, s.ROW4_MVPP), s.within(212.5, s.ROW4_MVPP))"
} -result {0 {True False}}

test limits-no-division {999 reads as no division, within no limit} -body {
    py "print(s.within(999.0, s.RULE_MVPP), s.within(999.0, s.ROW4_MVPP), s.within(999.0, 1000))"
} -result {0 {False False False}}

# Reading the curves

set curve_run {
sens ff_1v08_rhi fin=1400000000.0 temp=@T@: vmin_mvpp=50, transients=5
sens ff_1v08_rhi fin=1500000000.0 temp=@T@: vmin_mvpp=50, transients=5
sens ff_1v08_rhi fin=1600000000.0 temp=@T@: vmin_mvpp=62.5, transients=5
sens ff_1v08_rhi fin=1720000000.0 temp=@T@: vmin_mvpp=100, transients=5
sens ff_1v08_rhi fin=1840000000.0 temp=@T@: vmin_mvpp=150, transients=5
sens ff_1v08_rhi fin=1960000000.0 temp=@T@: vmin_mvpp=200, transients=5
sens ff_1v08_rhi fin=2080000000.0 temp=@T@: vmin_mvpp=325, transients=6
sens ff_1v08_rhi fin=2200000000.0 temp=@T@: vmin_mvpp=600, transients=6
sens ff_1v08_rhi fin=2300000000.0 temp=@T@: vmin_mvpp=999, transients=3
row sensitivity, missed: 999 mVpp (at most 200) at ff_1v08_rhi fin=2300000000.0 temp=@T@; 9 values from 50 to 999, 3 outside
Not a sign-off. Extracted netlists; runs in build/sens_extracted/curve
}
set curves_text "[string map {@T@ 27.0} $curve_run][string map {@T@ 85.0} $curve_run]"
set worst_two {[('ff_1v08_rhi', 27.0), ('ff_1v08_rhi', 85.0)]}

test curves-two {two runs give nine points each} -body {
    py "c = s.read_curves('''$curves_text''', $worst_two)\nprint(len(c), c\[('ff_1v08_rhi', 85.0, 2.3)\])"
} -result {0 {18 999.0}}

test curves-one-run {one run for two conditions fails} -body {
    py "s.read_curves('''[string map {@T@ 27.0} $curve_run]''', $worst_two)"
} -result {1 {ValueError: 1 runs in the curve output, expected 2 (ff_1v08_rhi 27 C, ff_1v08_rhi 85 C)}}

test curves-missing-point {a curve without 1.72 GHz fails naming it} -body {
    set text [string map [list "sens ff_1v08_rhi fin=1720000000.0 temp=85.0: vmin_mvpp=100, transients=5\n" ""] $curves_text]
    py "s.read_curves('''$text''', $worst_two)"
} -result {1 {ValueError: no figure at ff_1v08_rhi 85 C 1.72 GHz}}

# Running the study on saved outputs

test study-from {--from on the real output writes the table and prints both worsts} -body {
    set table [file join $work table.csv]
    lassign [study --from $case_path --no-curves --table $table] rc out
    set lines [split [slurp $table] \n]
    list $rc [lindex $lines 0] [lindex $lines 2] [lindex $lines end-1] \
        [lsearch -all -inline -glob [split $out \n] "worst at *"] [llength [lsearch -all -glob [split $out \n] "  at or below *: no"]]
} -result {0 {# Generated by benches/char/sens_extracted.py (make sens-extracted), do not edit} corner,temp_c,1.6_ghz_mvpp,1.84_ghz_mvpp,2.08_ghz_mvpp ff_1v08_rhi,85,62.5,175,325 {{worst at 1.6 GHz: ff_1v08_rhi 27 C, 62.5 mVpp} {worst at 2.08 GHz: ff_1v08_rhi 85 C, 325 mVpp}} 2}

test study-from-missing {a missing --from file fails naming it} -body {
    study --from [file join $work no_such.txt] --no-curves --table [file join $work unused.csv]
} -result [list 1 "sens_extracted: no saved output [file join $work no_such.txt]"]

test study-from-missing-point {--from on an output with a point missing fails and writes no table} -body {
    set path [variant study_missing.txt $case "sens tt_1v08 fin=2080000000.0 temp=85.0: vmin_mvpp=200, transients=5\n" ""]
    set table [file join $work missing.csv]
    list {*}[study --from $path --no-curves --table $table] [file exists $table]
} -result {1 {sens_extracted: no figure at tt_1v08 85 C 2.08 GHz} 0}

test study-from-curves-missing {a missing --from-curves file fails naming it} -body {
    study --from $case_path --from-curves [file join $work no_curves.txt] --table [file join $work table2.csv] \
        --curves-table [file join $work curves.csv] --picture [file join $work curves.png]
} -result [list 1 "sens_extracted: no saved output [file join $work no_curves.txt]"]


# Echoed runs

test echo-output {a run's output comes back whole, and is echoed indented} -body {
    py {out, err, rc = s.run_echoed(["printf", "a\\nb\\n"], ".")
print(repr(out), repr(err), rc)}
} -result {0 {running: printf a\nb\n
  a
  b
'a\nb\n' '' 0}}

test echo-failure {a failing command's exit and stderr come back} -body {
    py {out, err, rc = s.run_echoed(["sh", "-c", "echo no >&2; exit 3"], ".")
print(repr(out), repr(err), rc)}
} -result {0 {running: sh -c echo no >&2; exit 3
'' 'no\n' 3}}

cleanupTests
