# Solver options of the divider benches

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test solver]
source [file join $root benches ngspice.tcl]
file delete -force $work
file mkdir $work

# Divider decks and CACE templates that must read benches/solver.spi
set decks {divide.sp idd.sp swing.sp sens.sp mc.sp iq.sp free.sp}
set templates {iq.sch sensitivity.sch transient.sch}

# The include line of a deck under benches/ and of a CACE template
set deck_include {^\.include\s+solver\.spi\s*$}
set template_include {^\.include\s+CACE\\\{root\\\}/benches/solver\.spi\s*$}

# A transient that runs at the shared step
set tran_line {^\s*tran\s+\$&time_step\s+\S+\s+0\s+\$&time_step\s*$}

# Check the include and the transients of one file
# Returns its faults. The include must stand once, before the control
# section, and every tran line must read time_step. A file with no tran
# line must source the search, which holds the deck's transients.
proc file_faults {path include} {
    global tran_line
    set name [file tail $path]
    if {![file isfile $path]} {return [list "$name is missing"]}
    set faults {}
    set text [read_text $path]
    set includes [regexp -all -line -- $include $text]
    if {$includes != 1} {
        lappend faults "$name has $includes lines including benches/solver.spi, expected 1"
    } else {
        regexp -indices -line -- $include $text where
        if {[regexp -indices -line {^\.control\s*$} $text control]
            && [lindex $control 0] < [lindex $where 0]} {
            lappend faults "$name includes benches/solver.spi inside its control section"
        }
    }
    set trans [regexp -all -inline -line {^\s*tran\s.*$} $text]
    foreach line $trans {
        if {![regexp $tran_line $line]} {
            lappend faults "$name runs '[string trim $line]', not at \$&time_step"
        }
    }
    if {![llength $trans] && ![regexp -line {^source\s+\S*search\.ngs\s*$} $text]} {
        lappend faults "$name has no tran line and sources no search"
    }
    return $faults
}

# Find the faults of a tree's solver options
# Returns one line a fault, none when benches/solver.spi sets KLU and the
# step, and every divider deck, every bench deck of the divider's
# configurations, the search and every CACE template read them.
proc solver_faults {tree} {
    global decks templates deck_include template_include tran_line
    set faults {}

    # Check the solver file
    set solver [file join $tree benches solver.spi]
    if {![file isfile $solver]} {
        lappend faults "benches/solver.spi is missing"
    } else {
        set text [read_text $solver]
        if {![regexp -line -nocase {^\.options?\s+(.*\s)?klu(\s.*)?$} $text]} {
            lappend faults "benches/solver.spi sets no klu"
        }
        if {[regexp -line -nocase {^\.options?\s+(.*\s)?sparse(\s.*)?$} $text]} {
            lappend faults "benches/solver.spi sets sparse"
        }
        set steps [regexp -all -line {^\.csparam\s+time_step\s*=\s*\S+\s*$} $text]
        if {$steps != 1} {lappend faults "benches/solver.spi has $steps lines .csparam time_step, expected 1"}
    }

    # Add the bench decks of the divider's configurations
    set checked {}
    foreach deck $decks {lappend checked [file join benches $deck]}
    if {![file isfile [file join $tree signoff cmldiv2.toml]]} {
        lappend faults "signoff/cmldiv2.toml is missing"
    }
    foreach config [lsort [glob -nocomplain -directory [file join $tree signoff] cmldiv2*.toml]] {
        foreach {- deck} [regexp -all -inline -line {^\s*deck\s*=\s*"([^"]+)"} [read_text $config]] {
            if {$deck ni $checked} {lappend checked $deck}
        }
    }

    # Check each deck and template
    foreach deck $checked {
        lappend faults {*}[file_faults [file join $tree $deck] $deck_include]
    }
    set search [file join $tree benches meas search.ngs]
    if {![file isfile $search]} {
        lappend faults "search.ngs is missing"
    } else {
        set trans [regexp -all -inline -line {^\s*tran\s.*$} [read_text $search]]
        if {![llength $trans]} {lappend faults "search.ngs has no tran line"}
        foreach line $trans {
            if {![regexp $tran_line $line]} {lappend faults "search.ngs runs '[string trim $line]', not at \$&time_step"}
        }
    }
    set found [glob -nocomplain -tails -directory [file join $tree cace templates] *.sch]
    foreach template [lsort -unique [concat $templates $found]] {
        lappend faults {*}[file_faults [file join $tree cace templates $template] $template_include]
    }
    return $faults
}

# Copy the checked files to a fresh tree
proc copy_tree {name} {
    global root work
    set tree [file join $work $name]
    file delete -force $tree
    file mkdir [file join $tree benches] [file join $tree cace] [file join $tree signoff]
    foreach item {benches/solver.spi benches/meas cace/templates} {
        file copy [file join $root $item] [file join $tree $item]
    }
    foreach config [glob -directory [file join $root signoff] cmldiv2*.toml] {
        file copy $config [file join $tree signoff]
    }
    foreach deck [glob -directory [file join $root benches] *.sp] {
        file copy $deck [file join $tree benches]
    }
    return $tree
}

# Edit one file of a tree, which must change
proc edit {path pattern line} {
    set text [read_text $path]
    set count [regsub -all -line -- $pattern $text [string map {\\ \\\\ & \\&} $line] changed]
    if {!$count} {error "edit: no line matches {$pattern} in $path"}
    write_text $path $changed
}

# Read the solvers a run's log names
# A missing log, or one that names no solver, is an error.
proc log_solvers {path} {
    if {![file isfile $path]} {error "no log $path"}
    set found [regexp -all -inline -line {^Using (.+) as Direct Linear Solver\s*$} [read_text $path]]
    if {![llength $found]} {error "[file tail $path] names no linear solver"}
    set names {}
    foreach {- name} $found {lappend names [string trim $name]}
    return [lsort -unique $names]
}

# Run one bench through signoff sim on the schematic
# Returns the run log of its one point.
proc sim_log {name config bench} {
    global root work
    set out [file join $work $name]
    puts "  $name: signoff sim $config $bench --schematic -j 1"
    set rc [catch {exec signoff sim $config $bench --schematic -j 1 --out $out 2>@1} output]
    set logs [glob -nocomplain [file join $out spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "$name: [llength $logs] run logs after signoff sim (exit $rc): [join [lrange [split $output \n] end-5 end] { | }]"
    }
    return [lindex $logs 0]
}

# The project's tree

test tree-reads-solver {every divider deck, the search and every CACE template read benches/solver.spi} -body {
    set faults [solver_faults $root]
    puts "  project: [llength $decks] decks, search.ngs and [llength $templates] templates checked, [llength $faults] faults"
    join $faults \n
} -result {}

test solver-sets-klu {benches/solver.spi sets klu and a step of 10 ps} -body {
    set text [read_text [file join $root benches solver.spi]]
    list [regexp -line {^\.option klu$} $text] [regexp -line {^\.csparam time_step=10p$} $text]
} -result {1 1}

# A deck or template that lost its include

test deck-lost-include {each divider deck without its include is a fault naming it} -body {
    set missed {}
    foreach deck $decks {
        set tree [copy_tree lost_$deck]
        edit [file join $tree benches $deck] $deck_include "* include removed"
        set faults [solver_faults $tree]
        if {[lsearch -glob $faults "$deck has 0 lines including*"] < 0 || [llength $faults] != 1} {
            lappend missed "$deck: $faults"
        }
    }
    puts "  [llength $decks] decks without their include, [expr {[llength $decks] - [llength $missed]}] caught"
    join $missed \n
} -result {}

test template-lost-include {each CACE template without its include is a fault naming it} -body {
    set missed {}
    foreach template $templates {
        set tree [copy_tree lost_$template]
        edit [file join $tree cace templates $template] $template_include "* include removed"
        set faults [solver_faults $tree]
        if {[lsearch -glob $faults "$template has 0 lines including*"] < 0 || [llength $faults] != 1} {
            lappend missed "$template: $faults"
        }
    }
    join $missed \n
} -result {}

test deck-include-twice {a deck that includes the file twice is a fault} -body {
    set tree [copy_tree twice]
    edit [file join $tree benches idd.sp] $deck_include ".include solver.spi\n.include solver.spi"
    solver_faults $tree
} -result {{idd.sp has 2 lines including benches/solver.spi, expected 1}}

test deck-include-in-control {an include moved into the control section is a fault} -body {
    set tree [copy_tree in_control]
    edit [file join $tree benches free.sp] $deck_include "* include moved"
    edit [file join $tree benches free.sp] {^\.control$} ".control\n.include solver.spi"
    solver_faults $tree
} -result {{free.sp includes benches/solver.spi inside its control section}}

test deck-own-step {a deck whose transient keeps its own 5 ps step is a fault} -body {
    set tree [copy_tree own_step]
    edit [file join $tree benches swing.sp] {^(\s*)tran .*$} "    tran 5p \$&tstop 0 5p"
    solver_faults $tree
} -result {{swing.sp runs 'tran 5p $&tstop 0 5p', not at $&time_step}}

test search-own-step {a search whose transient keeps its own step is a fault} -body {
    set tree [copy_tree search_step]
    edit [file join $tree benches meas search.ngs] {^(\s*)tran .*$} "    tran 5p \$&tstop 0 \$&time_step"
    solver_faults $tree
} -result {{search.ngs runs 'tran 5p $&tstop 0 $&time_step', not at $&time_step}}

test deck-no-transient {a deck whose transient was removed, and that sources no search, is a fault} -body {
    set tree [copy_tree no_tran]
    edit [file join $tree benches iq.sp] {^tran .*$} "* transient removed"
    solver_faults $tree
} -result {{iq.sp has no tran line and sources no search}}

test deck-missing {a divider deck that does not exist is a fault} -body {
    set tree [copy_tree missing_deck]
    file delete [file join $tree benches mc.sp]
    solver_faults $tree
} -result {{mc.sp is missing}}

test config-new-bench {a bench deck that the configuration adds is checked too} -body {
    set tree [copy_tree new_bench]
    file copy [file join $tree benches idd.sp] [file join $tree benches extra.sp]
    edit [file join $tree benches extra.sp] $deck_include "* no solver"
    set config [file join $tree signoff cmldiv2.toml]
    write_text $config "[read_text $config]\n\[\[bench\]\]\nname = \"extra\"\ndeck = \"benches/extra.sp\"\n"
    solver_faults $tree
} -result {{extra.sp has 0 lines including benches/solver.spi, expected 1}}

# The solver file

test solver-missing {a missing solver file is a fault} -body {
    set tree [copy_tree no_solver]
    file delete [file join $tree benches solver.spi]
    solver_faults $tree
} -result {{benches/solver.spi is missing}}

test solver-klu-commented {a solver file whose klu line is commented out sets no klu} -body {
    set tree [copy_tree klu_commented]
    edit [file join $tree benches solver.spi] {^\.option klu$} "*.option klu"
    solver_faults $tree
} -result {{benches/solver.spi sets no klu}}

test solver-sparse {a solver file that sets sparse in place of klu is a fault} -body {
    set tree [copy_tree sparse]
    edit [file join $tree benches solver.spi] {^\.option klu$} ".option sparse"
    solver_faults $tree
} -result {{benches/solver.spi sets no klu} {benches/solver.spi sets sparse}}

test solver-no-step {a solver file without the step is a fault} -body {
    set tree [copy_tree no_step]
    edit [file join $tree benches solver.spi] {^\.csparam time_step=.*$} "* no step"
    solver_faults $tree
} -result {{benches/solver.spi has 0 lines .csparam time_step, expected 1}}

# Log reading

test log-missing {a missing log is an error} -body {
    log_solvers [file join $work no_such.log]
} -returnCodes error -match glob -result {no log *no_such.log}

test log-no-solver {a log that names no solver is an error} -body {
    set path [file join $work empty.log]
    write_text $path "Circuit: * run\nInitial Transient Solution\n"
    log_solvers $path
} -returnCodes error -result {empty.log names no linear solver}

test log-both-solvers {a log naming KLU and SPARSE gives both, in either order} -body {
    set one [file join $work klu_first.log]
    set two [file join $work sparse_first.log]
    write_text $one "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    write_text $two "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"
    list [log_solvers $one] [log_solvers $two]
} -result {{KLU {SPARSE 1.3}} {KLU {SPARSE 1.3}}}

# Criteria of the comparison script

# Run Python with benches/char/solver_step.py imported as s
# Returns what it prints.
proc study {code} {
    exec python3 -c "import sys\nsys.path.insert(0, 'benches/char')\nimport solver_step as s\n$code" 2>@1
}

test judge-swing {a swing 1 % off passes and one just past fails, above and below, in both orders} -body {
    study {print(*[s.judge("swing_mvpp", r, v)[2] for r, v in ((500, 505), (500, 505.1), (500, 494.9), (505, 500), (505.1, 500))])}
} -result {pass fail fail pass fail}

test judge-search {a least amplitude one search step off passes and two steps off fail, in both orders} -body {
    study {print(*[s.judge("vmin_mvpp", r, v)[2] for r, v in ((162.5, 175), (162.5, 187.5), (187.5, 162.5), (175, 162.5))])}
} -result {pass fail fail pass}

test judge-iq {an I/Q error 0.1 degree off passes and 0.11 fails, in both orders} -body {
    study {print(*[s.judge("err_deg", r, v)[2] for r, v in ((-1.31, -1.21), (-1.31, -1.2), (-1.2, -1.31), (-1.21, -1.31))])}
} -result {pass fail fail pass}

test judge-ratio {a ratio must stay the same to the printed 4 decimals} -body {
    study {print(*[s.judge("ratio", r, v)[2] for r, v in ((2, 2), (2, 1.9999), (1.9999, 2), (0, 2), (2, 0), (0, 0))])}
} -result {pass fail fail fail fail pass}

test judge-no-figure {a swing of 0 or an I/Q error of 999 on either side is no figure, not a pass} -body {
    study {print(*[s.judge(f, r, v)[2] for f, r, v in (("swing_mvpp", 0, 480), ("swing_mvpp", 480, 0), ("err_deg", 999, 1), ("err_deg", 1, 999))], sep=",")}
} -result {no figure,no figure,no figure,no figure}

test wave-difference {the largest difference is found at the start or the end, above or below} -body {
    study {
ref = {"time": [0, 1, 2], "iout": [0.0, 1.0, 0.0]}
first = {"time": [0, 1, 2], "iout": [0.3, 1.0, -0.1]}
last = {"time": [0, 1, 2], "iout": [0.1, 1.0, -0.3]}
print(*[round(s.largest_difference(a, b, "iout"), 6) for a, b in ((ref, first), (first, ref), (ref, last), (last, ref))])
}
} -result {0.3 0.3 0.3 0.3}

test wave-interpolated {a variant on other time points is interpolated to the reference's} -body {
    study {print(round(s.largest_difference({"time": [0, 1, 2], "iout": [0, 1, 0]}, {"time": [0, 0.5, 2], "iout": [0, 0.5, 0.2]}, "iout"), 6))}
} -result 0.6

test wave-missing-column {a data file without qout is an error} -body {
    set path [file join $work noq.dat]
    write_text $path " time iout\n 0 0\n 1 1\n"
    study "s.read_waves('$path')"
} -returnCodes error -match glob -result {*noq.dat lacks time, iout or qout*}

test wave-garbled {a data file with a word among its numbers is an error} -body {
    set path [file join $work garbled.dat]
    write_text $path " time iout qout\n 0 0 0\n 1 x 1\n"
    study "s.read_waves('$path')"
} -returnCodes error -match glob -result {*could not convert string to float*}

test figures-missing {a log without a figure the bench prints is an error} -body {
    set path [file join $work post.log]
    write_text $path "ratio = 2.0000\nmc: 67 input edges\n"
    study "s.figures_of('$path', \['ratio', 'swing_mvpp'\])"
} -returnCodes error -match glob -result {*post.log prints no swing_mvpp*}

test figures-twice {a log that prints a figure twice is an error} -body {
    set path [file join $work twice.log]
    write_text $path "err_deg = 1.2\nerr_deg = 1.3\n"
    study "s.figures_of('$path', \['err_deg'\])"
} -returnCodes error -match glob -result {*twice.log prints err_deg twice*}

test study-solvers {the script reads both solvers of a log that names two, so the variant check fails} -body {
    set path [file join $work two.log]
    write_text $path "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"
    study "print(s.solvers_of('$path') == \[s.VARIANTS\['klu_5ps'\]\[1\]\])"
} -result False

test merge-pairs {the merge comparison pairs the full extraction with the merged one at the same step} -body {
    study {print(s.pairs_of(["extraction", "merged"])[-1], len(s.pairs_of(["schematic"])), len(s.pairs_of(["merged"])))}
} -result {('merge', 'klu_10ps', 'extraction', 'klu_10ps', 'merged') 2 1}

test merge-jobs {the merge runs give each netlist its own file, once each, at the step corners} -body {
    study {
configs = {v: v + ".toml" for v in s.VARIANTS}
jobs = s.jobs_of(["extraction", "merged"], configs, "layout.gds", "full.spice", "merged.spice")
keys = [(j["variant"], j["netlist"], j["bench"], j["corner"], j["temp"], j["fin_mhz"]) for j in jobs]
merged = [j for j in jobs if j["netlist"] == "merged"]
print(len(keys) == len(set(keys)), len(merged), {j["extracted"] for j in merged}, sorted({j["corner"] for j in merged}))
}
} -result {True 18 {'merged.spice'} ['ff_1v08_rhi', 'ff_1v08_rlo']}

test merge-samples-unjudged {a merged mismatch sample is shown unjudged, a search on both netlists is judged} -body {
    study {
def run(figures, sample=0):
    return [{"sample": sample, "figures": figures, "folder": "none", "seconds": 1.0, "wall": 1.0}]
results = {("klu_10ps", "extraction", "iq", "ff_1v08_rhi", 85, 2080): run({"err_deg": -4.8}, 1),
           ("klu_10ps", "merged", "iq", "ff_1v08_rhi", 85, 2080): run({"err_deg": 1.9}, 1),
           ("klu_10ps", "extraction", "sens", "ff_1v08_rhi", 85, 2080): run({"vmin_mvpp": 100.0, "transients": 5}),
           ("klu_10ps", "merged", "sens", "ff_1v08_rhi", 85, 2080): run({"vmin_mvpp": 112.5, "transients": 5})}
print(*[(r["bench"], r["criterion"], r["verdict"] or "none") for r in s.compare(results, ["merged"])])
}
} -result {('iq', 'other draws', 'none') ('sens', 'within 12.5 mVpp', 'pass')}

test reference-step-line {solver.spi without its step line is refused, whatever step it held} -body {
    set path [file join $work nostep.spi]
    write_text $path "* solver\n.option klu\n"
    study "s.SOLVER = '$path'\ns.check_reference()"
} -returnCodes error -match glob -result {*solver.spi lacks a line *time_step*, so no variant can be written*}

test reference-current {the benches' own solver.spi at 10 ps is a valid reference for the variants} -body {
    study {s.check_reference(); print("ok")}
} -result ok

# Real runs

test run-uses-klu {the idd bench through signoff on the schematic runs with KLU, its include inlined} -setup {
    if {[catch {exec make --no-print-directory -C $root sch 2>@1} out]} {error "make sch failed: $out"}
} -body {
    set log [sim_log idd signoff/cmldiv2.toml idd]
    set deck [read_text [file join [file dirname $log] run.sp]]
    puts "  idd: [log_solvers $log]"
    list [log_solvers $log] [regexp -line {^\.option klu$} $deck]
} -result {KLU 1}

test run-without-include {a copy of the idd bench with its step and without its include runs with the default solver} -body {
    set folder [file join $work plain]
    file mkdir $folder
    set text [read_text [file join $root benches idd.sp]]
    set text [replace_line $text $deck_include ".csparam time_step=5p"]
    set text [replace_line $text {^\.include\s+\S*/cmldiv2\.spice$} ".include [file join $root build sch cmldiv2.spice]"]
    write_text [file join $folder idd.sp] $text
    set config [file join $folder cmldiv2.toml]
    write_text $config "include = \"signoff/cmldiv2.limits.toml\"\n\n\[library\]\ncells = \[\"cmldiv2\"\]\nlayout = \"\"\nschematic = \"build/sch/cmldiv2.spice\"\n\n\[\[bench\]\]\nname = \"idd\"\ndeck = \"[file join build test solver plain idd.sp]\"\npost = \"tclsh benches/meas/post.tcl idd\"\n"
    set log [sim_log plain_idd [file join build test solver plain cmldiv2.toml] idd]
    puts "  plain_idd: [log_solvers $log]"
    log_solvers $log
} -result {{SPARSE 1.3}}

cleanupTests
