# Divider wiring check tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases [file join $root tests cases wiring]
set script [file join $root benches meas wiring.tcl]
set tclsh [info nameofexecutable]
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Run the script on case files
# Returns {exit-code output}, without the line that exec adds on a non-zero
# exit. A name without a slash is a file of tests/cases/wiring.
proc wiring {args} {
    global cases script tclsh
    set paths {}
    foreach name $args {
        lappend paths [expr {[string first / $name] < 0 ? [file join $cases $name] : $name}]
    }
    if {[catch {exec $tclsh $script {*}$paths 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "wiring.tcl: $out"}
        regsub {\n?child process exited abnormally$} $out {} out
        set result [list [lindex $code 2] $out]
    } else {
        set result [list 0 $out]
    }
    puts "  wiring.tcl [join $args { }]: exit [lindex $result 0]"
    return $result
}

# Read the node lines of a judged run
# Returns a list of {node kind total complement coupling effective target
# verdict} in printed order. The run must end in its summary line.
proc judged {run} {
    global number_pattern
    lassign $run code out
    set lines [split [string trimright $out \n] \n]
    if {![regexp {^wiring: \d+ of \d+ nodes within target$} [lindex $lines end]]} {
        error "no summary line: $out"
    }
    set rows {}
    foreach line [lrange $lines 2 end-1] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {error "unparsed node line: '$line'"}
        foreach i {2 4 5 6} {
            if {![regexp $number_pattern [lindex $fields $i]]} {error "unparsed figure in '$line'"}
        }
        lappend rows $fields
    }
    return $rows
}

# Pick the verdicts and the summary of a run
proc verdicts {run} {
    set shown {}
    foreach row [judged $run] {lappend shown [lindex $row 0] [lindex $row 7]}
    list [lindex $run 0] $shown [lindex [split [string trimright [lindex $run 1] \n] \n] end]
}

# Check a refused input
# The run must exit 2 with one error line matching the pattern and print no
# node line.
proc refused {run pattern} {
    lassign $run code out
    if {$code != 2} {return "exit $code: $out"}
    if {![regexp -line "^wiring: error, $pattern\$" $out]} {return "no matching error: $out"}
    if {[regexp -line {^wiring: \d+ of} $out]} {return "printed a summary: $out"}
    return ok
}

# Compare within a tolerance
proc within {v want tol} {
    if {abs($v - $want) <= $tol} {return 1}
    return "$v (want $want +- $tol)"
}

# Targets

test target-just-within {a at 9.99 fF against 10 fF is within and exits 0} -body {
    verdicts [wiring pair.spice within.txt]
} -result {0 {a within} {wiring: 1 of 1 nodes within target}}

test target-just-past {b at 10.01 fF against 10 fF is over and exits 1} -body {
    verdicts [wiring pair.spice past.txt]
} -result {1 {b over} {wiring: 0 of 1 nodes within target}}

test target-figures {a reads 9.990 fF total and effective, with no complement} -body {
    lrange [lindex [judged [wiring pair.spice within.txt]] 0] 0 6
} -result {a tail 9.990 - 0.000 9.990 10.000}

test order-within-first {a within listed before b over: both judged, exit 1} -body {
    verdicts [wiring pair.spice order_ab.txt]
} -result {1 {a within b over} {wiring: 1 of 2 nodes within target}}

test order-over-first {b over listed before a within: both judged, exit 1} -body {
    verdicts [wiring pair.spice order_ba.txt]
} -result {1 {b over a within} {wiring: 1 of 2 nodes within target}}

test continued-card {a capacitor card split by a + line reads as one} -body {
    verdicts [wiring continued.spice within.txt]
} -result {0 {a within} {wiring: 1 of 1 nodes within target}}

# Complement counted twice
# p carries 8 fF of which 3 fF go to n. Only the second count of those 3 fF
# takes p past 10 fF.

test complement-twice {p with complement n reads 8 + 3 = 11 fF, over 10 fF} -body {
    set run [wiring complement.spice complement.txt]
    list [lindex $run 0] [lrange [lindex [judged $run] 0] 2 end]
} -result {1 {8.000 n 3.000 11.000 10.000 over}}

test complement-none {p without a complement reads 8 fF, within 10 fF} -body {
    set run [wiring complement.spice complement_none.txt]
    list [lindex $run 0] [lrange [lindex [judged $run] 0] 2 end]
} -result {0 {8.000 - 0.000 8.000 10.000 within}}

# Inputs that must fail

test missing-netlist {a netlist that does not exist is refused} -body {
    refused [wiring none.spice within.txt] {no netlist .*none\.spice}
} -result ok

test empty-netlist {an empty netlist is refused} -body {
    refused [wiring empty.spice within.txt] {netlist .*empty\.spice is empty}
} -result ok

test garbled-value {a capacitor value that is not a number is refused} -body {
    refused [wiring garbled_value.spice within.txt] {garbled_value\.spice line 3: capacitor Cw1 value '3\.99e-1\.5' is not a plain number in farads}
} -result ok

test garbled-capacitor-fields {a capacitor line with three fields is refused} -body {
    refused [wiring garbled_fields.spice within.txt] {garbled_fields\.spice line 3: capacitor with 3 fields, .*}
} -result ok

test self-capacitor {a capacitor from a node to itself is refused} -body {
    refused [wiring self.spice within.txt] {self\.spice line 3: capacitor Cw1 joins node a to itself}
} -result ok

test negative-capacitor {a negative capacitor is refused} -body {
    refused [wiring negative.spice within.txt] {negative\.spice line 3: capacitor Cw1 is negative \(-1e-15\)}
} -result ok

test unknown-line {a line kind the extraction never writes is refused} -body {
    refused [wiring unknown_line.spice within.txt] {unknown_line\.spice line 3: a line the script cannot read: 'L1 a x 1n'}
} -result ok

test second-subckt {a second .subckt is refused} -body {
    refused [wiring second_subckt.spice within.txt] {second_subckt\.spice line 5: a second \.subckt, .*}
} -result ok

test missing-targets {a targets file that does not exist is refused} -body {
    refused [wiring pair.spice none.txt] {no targets .*none\.txt}
} -result ok

test targets-without-node {a targets file of comments alone is refused} -body {
    refused [wiring pair.spice no_node.txt] {targets .*no_node\.txt lists no node}
} -result ok

test garbled-targets-fields {a targets line without its complement is refused} -body {
    refused [wiring pair.spice garbled_fields.txt] {garbled_fields\.txt line 2: 3 fields, .*}
} -result ok

test garbled-target {a target in words is refused} -body {
    refused [wiring pair.spice garbled_target.txt] {garbled_target\.txt line 2: target 'ten' is not a plain number of fF, 0 or more}
} -result ok

test garbled-kind {an unknown kind is refused} -body {
    refused [wiring pair.spice garbled_kind.txt] {garbled_kind\.txt line 2: kind 'drain' is not one of .*}
} -result ok

test node-listed-twice {a node listed twice is refused} -body {
    refused [wiring pair.spice twice.txt] {twice\.txt line 4: node a is listed twice}
} -result ok

test node-without-capacitor {a listed node with no capacitor is refused} -body {
    refused [wiring pair.spice absent.txt] {node c has no capacitor in .*pair\.spice}
} -result ok

test complement-without-capacitor {a complement with no capacitor is refused} -body {
    refused [wiring complement.spice complement_absent.txt] {complement m of node p has no capacitor in .*complement\.spice}
} -result ok

test usage {no argument is a usage error, exit 2} -body {
    lindex [wiring] 0
} -result 2

# Every node, without targets
# A 0 F capacitor still counts on b and vss.

test design-mode {without targets every node prints its total and count, exit 0} -body {
    lassign [wiring pair.spice] code out
    set rows {}
    foreach line [lrange [split [string trimright $out \n] \n] 2 end-1] {lappend rows $line}
    list $code [lmap row $rows {regexp -all -inline {\S+} $row}] [lindex [split [string trimright $out \n] \n] end]
} -result {0 {{a 9.990 2} {b 10.010 3} {vss 13.000 3} {x 7.000 2}} {wiring: 4 nodes}}

test design-mode-refuses {without targets a garbled netlist still fails} -body {
    refused [wiring self.spice] {self\.spice line 3: capacitor Cw1 joins node a to itself}
} -result ok

# The old layout's extraction
# cmldiv2_old.spice is build/wiring/cmldiv2.spice of the old layout, its first
# line naming the command and commit. Summed apart from the script with awk, i_p:
#   awk '/^Cw/ && ($2=="i_p" || $3=="i_p") {all += $4}
#        /^Cw/ && (($2=="i_p" && $3=="i_n") || ($2=="i_n" && $3=="i_p")) {pair += $4}
#        END {printf "%.6f %.6f %.6f\n", all*1e15, pair*1e15, (all+pair)*1e15}' cmldiv2_old.spice
# prints 35.392810 13.570900 48.963710 (fF: total, to i_n, effective).

test old-layout-i-p {i_p of the old layout reads the awk sums 35.393, 13.571 and 48.964 fF} -body {
    set rows [judged [wiring cmldiv2_old.spice [file join $root benches cmldiv2_wiring.txt]]]
    set row [lsearch -inline -index 0 -exact $rows i_p]
    lassign $row node kind total complement coupling effective
    list $complement [within $total 35.392810 0.0006] [within $coupling 13.570900 0.0006] \
        [within $effective 48.963710 0.0006]
} -result {i_n 1 1 1}

test old-layout-every-node {every node of benches/cmldiv2_wiring.txt is judged on the old layout} -body {
    set run [wiring cmldiv2_old.spice [file join $root benches cmldiv2_wiring.txt]]
    list [expr {[lindex $run 0] in {0 1}}] [lmap row [judged $run] {lindex $row 0}]
} -result {1 {i_p i_n q_p q_n xm_tail xs_tail xm_sense xm_hold xs_sense xs_hold}}

cleanupTests
