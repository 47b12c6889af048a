# Wiring budget study

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test wiring_budget]
set case_dir [file join $root tests cases wiring_budget]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $work
file mkdir $work

# Read and write a whole file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}
proc spit {path text} {set f [open $path w]; puts -nonewline $f $text; close $f}

# Run Python code with the study imported
# Returns the exit code and the output. A Python error exits 1 and prints the
# traceback, whose last line names the error, and Tcl appends its own line.
proc py {code} {
    global python root
    set script "import sys\nsys.path.insert(0, '[file join $root benches char]')\nimport wiring_budget as w\n$code\n"
    if {[catch {exec $python -c $script 2>@1} out opts]} {
        set status [dict get $opts -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {error "python: $out"}
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
        return [list [lindex $status 2] [lindex $lines end]]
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

# Judge a post.log with the study's reader
proc judge {path} {
    py "points = w.read_post(open('$path').read())\nprint(len(points), w.failing(points, 1.99, 2.01))"
}

# Cases of a divide run's post.log
# post_pass.log is written for the tests. post_fail.log is the post.log that
# benches/meas/post.tcl wrote in the study's run at k = 0.8, ss_1v08_rhi,
# 85 C, kept as it was, since the reader takes no comment line.
set pass_log [file join $case_dir post_pass.log]
set fail_log [file join $case_dir post_fail.log]
set netlist [file join $case_dir cmldiv2.spice]
puts "wiring_budget.test: cases in [file tail $case_dir]"

# Reading the divide points

test post-pass {a run where every point divides has six points and no failing one} -body {
    judge $pass_log
} -result {0 {6 []}}

test post-fail {a run that misses 2.08 GHz at 200 mVpp names that point alone} -body {
    judge $fail_log
} -result {0 {6 [(2080, 200)]}}

test ratio-limits {1.99 and 2.01 pass, a step past either fails, 0 fails} -body {
    py "print(w.failing({(1600, 200): 1.99, (1600, 800): 2.01, (1840, 200): 1.9899, (1840, 800): 2.0101, (2080, 200): 0.0, (2080, 800): 2.0}, 1.99, 2.01))"
} -result {0 {[(1840, 200), (1840, 800), (2080, 200)]}}

test post-garbled {a ratio that is not a number is refused} -body {
    judge [variant garbled.log post_pass.log "ratio = 2.0000\ndivide 1840 MHz 800" "ratio = two\ndivide 1840 MHz 800"]
} -match glob -result {1 {ValueError: unparsed lines 'ratio = two'*}}

test post-missing-point {a run with five of the six points is refused} -body {
    set text [slurp $pass_log]
    set lines [lrange [split [string trimright $text \n] \n] 0 end-2]
    spit [file join $work missing.log] "[join $lines \n]\n"
    judge [file join $work missing.log]
} -result {1 {ValueError: 10 lines, expected 12}}

test post-twice {a point read twice is refused} -body {
    judge [variant twice.log post_pass.log "divide 1840 MHz 800" "divide 1840 MHz 200"]
} -result {1 {ValueError: point 1840 MHz 200 mVpp read twice}}

test post-unknown-point {a point the bench does not run is refused} -body {
    judge [variant unknown.log post_pass.log "divide 1840 MHz 800" "divide 1900 MHz 800"]
} -result {1 {ValueError: unknown point 1900 MHz 800 mVpp}}

test post-no-figure {a point whose waveform could not be read is refused, not judged} -body {
    judge [variant no_figure.log post_pass.log "ratio = 2.0000\ndivide 2080 MHz 800 mVpp: 67 input edges. I ok (window from input edge 16, 48 input and 24 output edges, delay spread 0.0 ps). Q ok (window from input edge 16, 48 input and 24 output edges, delay spread 0.0 ps)." \
        "ratio = 0\ndivide 2080 MHz 800 mVpp: no figure, couldn't open divide_2080_800.dat"]
} -match glob -result {1 {ValueError: no figure at 2080 MHz 800 mVpp*}}

test post-empty {an empty post.log is refused} -body {
    spit [file join $work empty.log] ""
    judge [file join $work empty.log]
} -result {1 {ValueError: 0 lines, expected 12}}

# Adding the wiring

test wiring-values {k 0.5 adds 12.5 fF on each output, 10 fF on the tail, 7 fF on sense and hold, inside cml_latch} -body {
    py [string map [list @NETLIST@ $netlist] {
text = w.add_wiring(open('@NETLIST@').read(), 0.5)
lines = text.split('\n')
start = [i for i, line in enumerate(lines) if line.startswith('.subckt cml_latch')][0]
end = start + lines[start:].index('.ends')
print([line for line in lines[start:end] if line.startswith('Cwire')], sum(line.startswith('Cwire') for line in lines))}]
} -result {0 {['Cwire_q_p q_p vss 12.5f', 'Cwire_q_n q_n vss 12.5f', 'Cwire_tail tail vss 10f', 'Cwire_sense sense vss 7f', 'Cwire_hold hold vss 7f'] 5}}

test wiring-no-latch {a netlist without the cml_latch subckt is refused} -body {
    set path [variant no_latch.spice cmldiv2.spice ".subckt cml_latch" ".subckt cml_other"]
    py "w.add_wiring(open('$path').read(), 0.5)"
} -result {1 {ValueError: 0 subckts cml_latch in the netlist, expected 1}}

test wiring-two-latches {a netlist with two cml_latch subckts is refused} -body {
    set path [file join $work two_latches.spice]
    set text [slurp $netlist]
    spit $path "$text\n[string range $text [string first ".subckt cml_latch" $text] end]"
    py "w.add_wiring(open('$path').read(), 0.5)"
} -result {1 {ValueError: 2 subckts cml_latch in the netlist, expected 1}}

test wiring-no-hold {a latch without a hold node is refused} -body {
    set path [variant no_hold.spice cmldiv2.spice " hold " " hld "]
    py "w.add_wiring(open('$path').read(), 0.5)"
} -result {1 {ValueError: the subckt cml_latch has no node hold}}

test wiring-zero {k 0 is refused} -body {
    py "w.add_wiring(open('$netlist').read(), 0)"
} -result {1 {ValueError: k must be above 0, got 0}}

# Searching k

test search-halvings {a limit at 0.93 ends with 0.9 passing and 0.95 failing} -body {
    py "print(w.search(lambda k: k <= 0.93))"
} -result {0 {(0.9, 0.95, [0.6, 0.8, 1.0, 0.9, 0.95])}}

test search-at-grid {a limit exactly on 0.8 keeps 0.8 and fails 0.85} -body {
    py "print(w.search(lambda k: k <= 0.8))"
} -result {0 {(0.8, 0.85, [0.6, 0.8, 1.0, 0.9, 0.85])}}

test search-below-grid {a failing first grid point steps down by the grid's spacing, then halves} -body {
    py "print(w.search(lambda k: k <= 0.22))"
} -result {0 {(0.2, 0.25, [0.6, 0.4, 0.2, 0.3, 0.25])}}

test search-one-below {a limit just past the first grid point needs one step down} -body {
    py "print(w.search(lambda k: k <= 0.59))"
} -result {0 {(0.55, 0.6, [0.6, 0.4, 0.5, 0.55])}}

test search-none-passes {nothing passing leaves k_max 0} -body {
    py "print(w.search(lambda k: False))"
} -result {0 {(0.0, 0.05, [0.6, 0.4, 0.2, 0.1, 0.05])}}

test search-all-pass {a grid that passes throughout has no failing k} -body {
    py "print(w.search(lambda k: True))"
} -result {0 {(1.4, None, [0.6, 0.8, 1.0, 1.2, 1.4])}}

test search-other-grid {a grid given on the command line climbs from its own first k} -body {
    py "print(w.search(lambda k: k <= 2.5, w.parse_grid('1.4,1.8,2.2,2.6,3')))"
} -result {0 {(2.5, 2.6, [1.4, 1.8, 2.2, 2.6, 2.4, 2.5])}}

test grid-read {an ascending grid is read as numbers} -body {
    py "print(w.parse_grid('1.4,1.8,2'))"
} -result {0 {[1.4, 1.8, 2.0]}}

test grid-garbled {a grid with a word in it is refused} -body {
    py "w.parse_grid('1.4,x')"
} -result {1 {wiring_budget: --grid '1.4,x' is not a list of numbers}}

test grid-one {a grid of one k is refused} -body {
    py "w.parse_grid('1.4')"
} -result {1 {wiring_budget: --grid '1.4' needs at least two values}}

test grid-descending {a grid out of order is refused} -body {
    py "w.parse_grid('1.8,1.4')"
} -result {1 {wiring_budget: --grid '1.8,1.4' must be positive and ascending}}

test grid-zero {a grid starting at 0 is refused} -body {
    py "w.parse_grid('0,1')"
} -result {1 {wiring_budget: --grid '0,1' must be positive and ascending}}

test search-greatest {k_max is the greatest passing k tried, not the last} -body {
    py "print(w.search(lambda k: k in (0.6, 0.65)))"
} -result {0 {(0.65, 0.7, [0.6, 0.8, 0.7, 0.65])}}

# Reading signoff's lines

set conditions {[('tt_1v08', -40), ('tt_1v08', 27), ('ss_1v08_rlo', 85)]}
set printed "divide tt_1v08 temp=-40.0: ratio=2\ndivide tt_1v08 temp=27.0: ratio=0..2\ndivide ss_1v08_rlo temp=85.0: ratio=2\nrow divides, missed on the schematic"

test printed-all {one line for each condition passes} -body {
    py "w.check_printed('''$printed''', 'divide', $conditions); print('ok')"
} -result {0 ok}

test printed-missing {a condition without its line is refused} -body {
    set text [string map {"divide tt_1v08 temp=27.0: ratio=0..2\n" ""} $printed]
    py "w.check_printed('''$text''', 'divide', $conditions)"
} -result {1 {ValueError: signoff printed no single divide line at tt_1v08 27 C}}

test printed-twice {a condition printed twice is refused} -body {
    py "w.check_printed('''$printed\ndivide ss_1v08_rlo temp=85.0: ratio=2''', 'divide', $conditions)"
} -result {1 {ValueError: signoff printed no single divide line at ss_1v08_rlo 85 C}}

# Reading the sensitivity figures

set row {{'corners': ['tt_1v08', 'ss_1v08_rlo'], 'temps': [85]}}
set sens "sens tt_1v08 fin=1.6e9 temp=85.0: vmin_mvpp=150, transients=6\nsens tt_1v08 fin=2.08e9 temp=85.0: vmin_mvpp=175, transients=6\nsens ss_1v08_rlo fin=1.6e9 temp=85.0: vmin_mvpp=999, transients=3\nsens ss_1v08_rlo fin=2.08e9 temp=85.0: vmin_mvpp=62.5, transients=5"

test sens-read {every condition and frequency is read} -body {
    py "print(sorted(w.read_sens('''$sens''', $row, \[1.6, 2.08\]).items()))"
} -result {0 {[(('ss_1v08_rlo', 85.0, 1600), 999.0), (('ss_1v08_rlo', 85.0, 2080), 62.5), (('tt_1v08', 85.0, 1600), 150.0), (('tt_1v08', 85.0, 2080), 175.0)]}}

test sens-missing {a missing frequency is refused} -body {
    set text [string map {"sens tt_1v08 fin=2.08e9 temp=85.0: vmin_mvpp=175, transients=6\n" ""} $sens]
    py "w.read_sens('''$text''', $row, \[1.6, 2.08\])"
} -result {1 {ValueError: no sens figure at tt_1v08 85 C 2080 MHz}}

test sens-garbled {a line without vmin_mvpp is refused} -body {
    set text [string map {"vmin_mvpp=62.5" "vmin=62.5"} $sens]
    py "w.read_sens('''$text''', $row, \[1.6, 2.08\])"
} -match glob -result {1 {ValueError: unparsed line 'sens ss_1v08_rlo fin=2.08e9*}}

test sens-twice {a figure printed twice is refused} -body {
    py "w.read_sens('''$sens\nsens tt_1v08 fin=1.6e9 temp=85.0: vmin_mvpp=150, transients=6''', $row, \[1.6, 2.08\])"
} -result {1 {ValueError: sens printed twice at tt_1v08 85 C 1600 MHz}}

test weakest-order {the greatest amplitude comes first, whichever order it is given in} -body {
    list [py "print(w.weakest({('a', 27.0, 1600): 100.0, ('b', 85.0, 2080): 187.5}, 1))"] \
        [py "print(w.weakest({('b', 85.0, 2080): 187.5, ('a', 27.0, 1600): 100.0}, 1))"]
} -result {{0 {[(('b', 85.0, 2080), 187.5)]}} {0 {[(('b', 85.0, 2080), 187.5)]}}}

cleanupTests
