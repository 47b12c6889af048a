# Merged-finger extraction

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build test merge]
set case_dir [file join $root tests cases merge]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $work
file mkdir $work
set full [file join $case_dir full.spice]
set targets [file join $case_dir targets.txt]
puts "merge.test: cases in [file tail $case_dir]"

# Read and write a whole file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}
proc spit {path text} {set f [open $path w]; puts -nonewline $f $text; close $f}

# Run a script and keep its exit code and last line
proc run {script args} {
    global python
    if {[catch {exec $python $script {*}$args 2>@1} out opts]} {
        set status [dict get $opts -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {error "python: $out"}
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
        return [list [lindex $status 2] [lindex $lines end]]
    }
    return [list 0 [lindex [split [string trim $out] \n] end]]
}

# Write a variant of a file with replacements, each of which must change it
proc variant {name path args} {
    global work
    set text [slurp $path]
    foreach {from to} $args {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {error "variant $name: '$from' not found in $path"}
        set text $changed
    }
    set out [file join $work $name]
    spit $out $text
    return $out
}

# Merge a netlist into the work folder
proc merge {input name} {
    global work
    set out [file join $work $name]
    return [list {*}[run gen/merge_fingers.py $input $out] $out]
}

# Lines of a merged netlist that start with a prefix
proc cards {path prefix} {
    lsearch -all -inline [split [slurp $path] \n] "$prefix*"
}

set merged [lindex [merge $full merged.spice] 2]

# Merging

test merge-fingers {the pair's two fingers become one device of m 2, the wide finger stays one} -body {
    cards $merged XM
} -result {{XM0 d__t1 g__t1 s__t1 b__t1 sg13_lv_nmos ad=1.19e-12 pd=7.68e-06 as=6.65e-13 ps=3.88e-06 w=3.5u l=0.13u pre_layout=0 m=2} {XM1 d__t3 g__t3 s__t1 b__t1 sg13_lv_nmos ad=6.65e-13 pd=3.88e-06 as=6.65e-13 ps=3.88e-06 w=7u l=0.13u pre_layout=0 m=1}}

test merge-flipped {a finger written source first gives its source area to the merged source} -body {
    set path [variant unflipped.spice $full "X1 s__t2 g__t2 d__t2 b__t2" "X1 d__t2 g__t2 s__t2 b__t2"]
    lassign [merge $path unflipped_merged.spice] status line out
    list $status [lindex [cards $out XM0] 0 6] [lindex [cards $out XM0] 0 8]
} -result {0 ad=9.275e-13 as=9.275e-13}

test merge-wires {wires inside a joined node go, the others join its name} -body {
    cards $merged R
} -result {{Rw0 d d__t1 2.0} {Rw1 d d__t1 3.0} {Rw3 g g__t1 10} {Rw5 g__t1 g__t3 15} {Rw6 s s__t1 1} {Rw8 b b__t1 1} {Rw10 d d__t3 4} {Rfloat0 f 0 1e15}}

test merge-capacitors {a capacitor inside a joined node goes, the others stay whole} -body {
    cards $merged C
} -result {{Cw0 d__t1 0 1f} {Cw1 d__t1 g__t1 2f} {Cw3 f s 1f} {Cw4 d__t3 s__t1 3f}}

test merge-ports {the ports and the other devices keep their names} -body {
    list [cards $merged .subckt] [cards $merged X3]
} -result {{{.subckt pair d g s b}} {{X3 d g__t3 b rppd l=7u w=1u postsim=1}}}

test merge-float {a floating net's tie to ground joins nothing} -body {
    set path [variant float.spice $full "Cw3 f s 1f" "X4 f g__t1 s__t1 b__t1 sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0"]
    lassign [merge $path float_merged.spice] status line out
    list $status [llength [cards $out XM]]
} -result {0 3}

test merge-ports-joined {fingers whose terminals are two ports are refused} -body {
    set path [variant ports.spice $full "X0 d__t1" "X0 d" "X1 s__t2" "X1 s" "Rw10 d d__t3 4" "Rw10 d d__t3 4\nRw11 d s 1"]
    lrange [merge $path ports_merged.spice] 0 1
} -result {1 {merge_fingers: FAIL merging would join the ports d and s}}

# Refusals

test refuse-missing {a missing netlist fails} -body {
    lrange [merge [file join $work none.spice] none_merged.spice] 0 1
} -match glob -result {1 {merge_fingers: FAIL *No such file*}}

test refuse-unknown-line {a line of no known kind fails} -body {
    lrange [merge [variant inductor.spice $full "Rw10 d d__t3 4" "L1 d d__t3 1n"] inductor_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work inductor.spice]:18: an unknown line: L1 d d__t3 1n"]

test refuse-loose-word {a word after the parameters that is none fails} -body {
    lrange [merge [variant model.spice $full "w=7u l=0.13u pre_layout=0" "w=7u l=0.13u pre_layout=0 nokit_nmos"] model_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work model.spice]:6: 'nokit_nmos' is not a parameter"]

test refuse-no-model {a device whose model is missing fails} -body {
    lrange [merge [variant no_model.spice $full "s__t1 b__t1 sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=7u" "s__t1 b__t1 nokit_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=7u"] no_model_merged.spice] 0 1
} -match glob -result {1 {merge_fingers: FAIL *:6: a device of no known model: X2 *}}

test refuse-merged {a netlist whose devices carry m already fails} -body {
    lrange [merge [variant m.spice $full "w=7u l=0.13u pre_layout=0" "w=7u l=0.13u pre_layout=0 m=2"] m_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work m.spice]:6: the device is merged already"]

test refuse-no-area {a transistor without its diffusion areas fails} -body {
    lrange [merge [variant no_area.spice $full "ad=0.665p pd=3.88u as=0.665p ps=3.88u w=7u" "pd=3.88u as=0.665p ps=3.88u w=7u"] no_area_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work no_area.spice]:6: a transistor without ad, as, pd, ps"]

test refuse-value {a garbled value fails} -body {
    lrange [merge [variant value.spice $full "Rw6 s s__t1 1" "Rw6 s s__t1 1x"] value_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work value.spice]:14: '1x' is not a number"]

test refuse-no-ends {a netlist cut short fails} -body {
    lrange [merge [variant no_ends.spice $full ".ends pair" ""] no_ends_merged.spice] 0 1
} -result [list 1 "merge_fingers: FAIL [file join $work no_ends.spice]: no complete .subckt"]

# Checking each node's capacitance

test check-same {the merged netlist keeps every figure of the full one} -body {
    run gen/merge_check.py $full $merged $targets
} -result {0 {merge_check: pass, 5 figures within 5 %}}

test check-total-low {a total 5.17 % low fails and 4.83 % low passes} -body {
    list [run gen/merge_check.py $full [variant low.spice $merged "Cw0 d__t1 0 1f" "Cw0 d__t1 0 0.69f"] $targets] \
        [run gen/merge_check.py $full [variant near_low.spice $merged "Cw0 d__t1 0 1f" "Cw0 d__t1 0 0.71f"] $targets]
} -result {{1 {merge_check: FAIL 1 of 5 figures move past 5 %}} {0 {merge_check: pass, 5 figures within 5 %}}}

test check-total-high {a total 5.17 % high fails and 4.83 % high passes} -body {
    list [run gen/merge_check.py $full [variant high.spice $merged "Cw0 d__t1 0 1f" "Cw0 d__t1 0 1.31f"] $targets] \
        [run gen/merge_check.py $full [variant near_high.spice $merged "Cw0 d__t1 0 1f" "Cw0 d__t1 0 1.29f"] $targets]
} -result {{1 {merge_check: FAIL 1 of 5 figures move past 5 %}} {0 {merge_check: pass, 5 figures within 5 %}}}

test check-complement {a complement coupling 5.3 % low fails while its total and coupling pass} -body {
    catch {exec $python gen/merge_check.py $full [variant complement.spice $merged "Cw4 d__t3 s__t1 3f" "Cw4 d__t3 s__t1 2.84f"] $targets 2>@1} out
    lsearch -all -inline [split $out \n] "* FAIL"
} -result {{d          complement     3.000     2.840   5.33% FAIL}}

test check-missing-node {a node the netlist lacks fails} -body {
    run gen/merge_check.py $full $merged [variant targets_x.txt $targets "g tail" "x tail"]
} -result [list 1 "merge_check: FAIL $full has no net x"]

test check-missing-file {a missing netlist fails} -body {
    run gen/merge_check.py $full [file join $work none.spice] $targets
} -match glob -result {1 {merge_check: FAIL no netlist *none.spice (No such file or directory)}}

test check-garbled-targets {a target line without its four words fails} -body {
    run gen/merge_check.py $full $merged [variant targets_bad.txt $targets "g tail - 1.0" "g tail 1.0"]
} -result [list 1 "merge_check: FAIL [file join $work targets_bad.txt]:3: a target needs NODE KIND COMPLEMENT TARGET_FF"]

test check-split-net {two nets of one name fail} -body {
    run gen/merge_check.py [variant split.spice $full "Cw4 d__t3 s__t1 3f" "Cw4 d__t3 s__t1 3f\nCw5 d__t9 0 1f"] $merged $targets
} -result [list 1 "merge_check: FAIL [file join $work split.spice]: 2 nets are named d"]

cleanupTests
