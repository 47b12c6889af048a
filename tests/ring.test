# run: magic
# Ring check
if {[catch {
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass error}
lappend auto_path [file join [pwd] fk]
package require fukuro

set cases [file join [pwd] tests cases ring]
set tmp [file join [pwd] build test ring]
file delete -force $tmp
file mkdir $tmp

# Run the check in this Magic
proc check {cell dir args} {
    global tmp
    set rc [catch {fk::ringcheck $cell -mag $dir -work [file join $tmp work] {*}$args} msg]
    return [list $rc $msg]
}
# First line of a text
proc first {text} {return [lindex [split $text \n] 0]}

# Run make in the root
proc mk {args} {
    set rc [catch {exec make --no-print-directory {*}$args 2>@1} out]
    return [list $rc $out]
}

# Hand-written cases

test ring-closed {a closed, contacted ring around a transistor, its metal at port vss, passes} -body {
    lassign [check closed $cases] rc msg
    list $rc [string match "ring check passed for closed: 1 transistor inside one closed ptap loop;*reaches port vss" $msg]
} -result {0 1}

test ring-segment-removed {one ring segment removed: ring open} -body {
    lassign [check segment $cases] rc msg
    list $rc [string match "ring open: no closed loop of ptap diffusion*the 1 transistor of segment" [first $msg]]
} -result {1 1}

test ring-step-gap {a gap of one grid step (5 nm) across the ring: ring open} -body {
    lassign [check step_gap $cases] rc msg
    list $rc [string match "ring open:*" [first $msg]]
} -result {1 1}

test ring-corner-touch {a ring that closes only at a corner touch: ring open} -body {
    lassign [check corner $cases] rc msg
    list $rc [string match "ring open:*" [first $msg]]
} -result {1 1}

test ring-reach-at-max {a contact gap of 12.0 um, every point 6.0 um from a contact at most: passes} -body {
    lassign [check reach_max $cases] rc msg
    list $rc [string match "ring check passed for reach_max:*" $msg]
} -result {0 1}

test ring-reach-past-max {the same gap one grid step longer: contact gap past the maximum, with the gap and where} -body {
    lassign [check reach_past $cases] rc msg
    list $rc $msg
} -result {1 {contact gap past the maximum: ring diffusion at (6.0025, -1.32) um lies 6.0025 um from the nearest contact along the diffusion, over 6 um (LU.d1)}}

test ring-device-outside {one device outside the ring is named with its position} -body {
    lassign [check outside $cases] rc msg
    list $rc $msg
} -result {1 {device outside the ring: nmos at (17, 0)-(17.13, 1) um}}

test ring-metal-cut {the ring's metal cut from port vss (via1 removed)} -body {
    lassign [check metal_cut $cases] rc msg
    list $rc [string match "metal does not reach port vss: ring contact at (*) um is not joined to it by metal" $msg] \
        [llength [split $msg \n]]
} -result {1 1 1}

test ring-missing-file {a missing file cannot be checked} -body {
    lassign [check absent $cases] rc msg
    list $rc [string match "no such file: *tests/cases/ring/absent.mag" $msg]
} -result {1 1}

test ring-garbled {a garbled .mag is refused with its line number} -body {
    lassign [check garbled $cases] rc msg
    list $rc [string match "garbled .mag: *garbled.mag line 14: not a rect line: 'rect 2928 -228 3000'" $msg]
} -result {1 1}

test ring-wrong-kit {a .mag drawn for another technology is refused} -body {
    lassign [check nokit $cases] rc msg
    list $rc [string match "*nokit.mag is drawn for technology nokit, not ihp-sg13g2" $msg]
} -result {1 1}

test ring-no-device {a layout with no transistor cannot be checked} -body {
    lassign [check no_device $cases] rc msg
    list $rc [string match "no transistor in no_device:*" $msg]
} -result {1 1}

test ring-no-port {a cell with no port of the asked name fails} -body {
    lassign [check closed $cases -port vdd] rc msg
    list $rc $msg
} -result {1 {no port vdd in cell closed}}

test ring-wrong-tap {the p ring judged as an ntap ring: ring open} -body {
    lassign [check closed $cases -tap ntap] rc msg
    list $rc [string match "ring open: no closed loop of ntap diffusion*" [first $msg]]
} -result {1 1}

test ring-open-first {ring open comes before any other failure} -body {
    lassign [check segment $cases -port vdd] rc msg
    list $rc [string match "ring open:*" [first $msg]] [lindex [split $msg \n] 1]
} -result {1 1 {no port vdd in cell segment}}

test ring-messages-differ {each failure has its own message} -body {
    set heads {}
    foreach c {segment reach_past outside metal_cut absent garbled no_device} {
        lassign [check $c $cases] rc msg
        lappend heads [lindex [split [first $msg] :] 0]
    }
    lassign [check closed $cases -port vdd] rc msg
    lappend heads [lindex $msg 0]
    llength [lsort -unique $heads]
} -result 8

# Cells drawn by fk

set cells [file join $tmp cells]
file mkdir $cells
fk::config -out $cells
fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1
fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5
fk::diffpair dp_p -w 8 -l min -nf 4 -pattern ABBA -dummies 1 -type p
fk::guardring dp_p_gr -tap ntap -around {dp_p} -space 0.5

test ring-fk-nmos {fk's n pair in its ptap ring passes, every finger and dummy enclosed} -body {
    lassign [check dp_clk_gr $cells -port b -tap ptap] rc msg
    list $rc [string match "ring check passed for dp_clk_gr: 10 transistors inside one closed ptap loop;*port b" $msg]
} -result {0 1}

test ring-fk-pmos {fk's p pair in its ntap ring passes} -body {
    lassign [check dp_p_gr $cells -port b -tap ntap] rc msg
    list $rc [string match "ring check passed for dp_p_gr: 10 transistors inside one closed ntap loop;*(LU.d);*port b" $msg]
} -result {0 1}

test ring-fk-bare-pair {the pair without its ring: ring open (devices come from the layout)} -body {
    lassign [check dp_clk $cells -port b] rc msg
    list $rc [string match "ring open:*the 10 transistors of dp_clk*" [first $msg]]
} -result {1 1}

# Batch entry through make

test ring-make-open {make check-ring on a bad case exits non-zero, ring open first} -body {
    lassign [mk check-ring CELL=segment MAG=tests/cases/ring] rc out
    list $rc [string match "ring open:*" [first $out]]
} -result {1 1}

test ring-make-missing {make check-ring on a missing file exits non-zero (R6)} -body {
    lassign [mk check-ring CELL=absent MAG=tests/cases/ring] rc out
    list $rc [string match "no such file:*absent.mag" [first $out]]
} -result {1 1}

test ring-make-garbled {make check-ring on a garbled .mag exits non-zero (R6)} -body {
    lassign [mk check-ring CELL=garbled MAG=tests/cases/ring] rc out
    list $rc [string match "garbled .mag:*" [first $out]]
} -result {1 1}

test ring-make-pass {make check-ring on a good case exits 0 and says what it checked} -body {
    lassign [mk check-ring CELL=closed MAG=tests/cases/ring] rc out
    list $rc [string match "ring check passed for closed:*" $out]
} -result {0 1}

test ring-make-views {make check-ring draws the views first only for the default MAG} -body {
    lassign [mk -n -W gen/fk_cells.tcl check-ring CELL=dp_clk_gr] rc1 out1
    lassign [mk -n -W gen/fk_cells.tcl check-ring CELL=closed MAG=tests/cases/ring] rc2 out2
    list $rc1 [string match "*gen/fk_cells.tcl*gen/ringcheck.tcl*" $out1] \
        $rc2 [string match "*gen/fk_cells.tcl*" $out2] [string match "*gen/ringcheck.tcl*" $out2]
} -result {0 1 0 0 1}

cleanupTests
} e]} {
    puts "ring.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
