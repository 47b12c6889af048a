# fk sample bench measurements

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test pair_meas]
set cells [file join $root tests cases meas]
set benches [file join $root benches fk]
set figure_names {ca_ff cb_ff cbal_pct vos_mv ratio ra_ohm rb_ohm rmis_pct}
source [file join $root benches ngspice.tcl]

# Run a deck on a synthetic cell, return {exit-code output}
# The deck runs as it is in build/test/pair_meas/CASE, its one .include line
# replaced by the given .param lines and an .include of cell, a path that may
# not exist. The cells in tests/cases/meas each plant a known effect.
proc run_deck {case deck cell {params {}}} {
    global work benches
    set text [read_text [file join $benches $deck]]
    set repl ""
    foreach {name value} $params {append repl ".param $name=$value\n"}
    append repl ".include $cell"
    set text [replace_line $text {^\.include\s.*$} $repl]
    set dir [file join $work $case]

    # Run it and print the outcome
    set rc [catch {run_ngspice $dir $deck $text} message]
    puts "  $case: $deck on [file tail $cell], exit $rc"
    set log [file join $dir [file rootname $deck].log]
    set out [expr {[file exists $log] ? [read_text $log] : $message}]
    return [list $rc $out]
}

# Read the printed figures into a dict
# A figure line whose value is not a plain number, such as "vos_mv = nan", is
# an error, and so is a figure printed twice.
proc figures {out} {
    global figure_names
    set figs [dict create]
    foreach line [split $out \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name value]} continue
        if {$name ni $figure_names} continue
        set value [string trim $value]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "unparsed figure line: '$line'"
        }
        if {[dict exists $figs $name]} {error "figure $name printed twice"}
        dict set figs $name [expr {double($value)}]
    }
    return $figs
}

# Pick one figure of a run that must have succeeded
proc fig {run name} {
    lassign $run rc out
    if {$rc} {error "ngspice failed: [join [lrange [split $out \n] end-5 end] { | }]"}
    set figs [figures $out]
    if {![dict exists $figs $name]} {error "no $name line in the output"}
    return [dict get $figs $name]
}

# Compare within a tolerance
# A miss returns the value in place of 0, so the failed test shows it.
proc within {v want tol} {
    if {abs($v - $want) <= $tol} {return 1}
    return "$v (want $want +- $tol)"
}

# Measure C0 once
# C0 is Ca of the balanced pair clk_bal, the base of the capacitance cases.
proc c0 {} {
    global cells C0
    if {![info exists C0]} {
        set C0 [fig [run_deck c0 dp_clk_gr.sp [file join $cells clk_bal.spice]] ca_ff]
    }
    return $C0
}

# Expected cbal_pct of C0 against C0 + dc
proc hand_cbal {c0 dc} {expr {100.0 * $dc / ((2 * $c0 + $dc) / 2)}}

# Choose the capacitor in fF for cbal_pct p, from p = 200 dc / (2 C0 + dc)
proc cap_for {c0 p} {expr {2.0 * $p * $c0 / (200.0 - $p)}}

# Shared measurement block
# The three decks share one .control block, so the n-type deck's cases cover
# all three.

test control-blocks-same {the three decks' .control blocks are the same text} -body {
    set blocks {}
    foreach d {dp_clk_gr.sp dp_p_gr.sp dp_l05_gr.sp} {
        if {![regexp {(?w)^\.control$.*^\.endc$} [read_text [file join $benches $d]] b]} {
            error "$d: no .control block"
        }
        lappend blocks $b
    }
    llength [lsort -unique $blocks]
} -result 1

# Planted offset

# vos_mv is the input vid = v(ga) - v(gb) at which the drains are equal, so a
# gate A shifted by +X inside the cell reads -X. The p-type bench is mirrored
# in supply, not in sign: equal currents still mean equal gate voltages.

test offset-n-plus5 {n-type: +5 mV on gate A gives vos_mv = -5 mV} -body {
    within [fig [run_deck offset_n_p5 dp_clk_gr.sp [file join $cells clk_vos_p5.spice]] vos_mv] -5.0 0.5
} -result 1

test offset-n-minus5 {n-type: -5 mV on gate A gives vos_mv = +5 mV} -body {
    within [fig [run_deck offset_n_m5 dp_clk_gr.sp [file join $cells clk_vos_m5.spice]] vos_mv] 5.0 0.5
} -result 1

test offset-n-beyond-sweep {n-type: +150 mV on gate A, outside the +-100 mV sweep, prints vos_mv = 999 and exits 0} -body {
    set run [run_deck offset_n_p150 dp_clk_gr.sp [file join $cells clk_vos_p150.spice]]
    list [lindex $run 0] [fig $run vos_mv]
} -result {0 999.0}

test offset-p-plus5 {p-type (mirrored bench): +5 mV on gate A gives vos_mv = -5 mV, the n-type sign} -body {
    within [fig [run_deck offset_p_p5 dp_p_gr.sp [file join $cells p_vos_p5.spice]] vos_mv] -5.0 0.5
} -result 1

test offset-p-minus5 {p-type (mirrored bench): -5 mV on gate A gives vos_mv = +5 mV} -body {
    within [fig [run_deck offset_p_m5 dp_p_gr.sp [file join $cells p_vos_m5.spice]] vos_mv] 5.0 0.5
} -result 1

test offset-l05-plus5 {n-type, L 0.5 deck: +5 mV on gate A gives vos_mv = -5 mV} -body {
    within [fig [run_deck offset_l05_p5 dp_l05_gr.sp [file join $cells l05_vos_p5.spice]] vos_mv] -5.0 0.5
} -result 1

# Capacitance balance, both orders

test cbal-balanced {a balanced pair: Ca = Cb > 0 and cbal_pct below 0.01} -body {
    set run [run_deck cap_bal dp_clk_gr.sp [file join $cells clk_bal.spice]]
    set ca [fig $run ca_ff]
    set cb [fig $run cb_ff]
    list [expr {$ca > 0}] [within $cb $ca 1e-6] [expr {[fig $run cbal_pct] < 0.01}]
} -result {1 1 1}

test cbal-cap-on-da {0.3 fF on da: Ca = C0 + 0.3, Cb = C0, cbal_pct = the hand figure within 0.3 points} -body {
    set c0 [c0]
    set run [run_deck cap_da dp_clk_gr.sp [file join $cells clk_cap_da.spice]]
    list [within [fig $run ca_ff] [expr {$c0 + 0.3}] 0.01] [within [fig $run cb_ff] $c0 0.01] \
        [within [fig $run cbal_pct] [hand_cbal $c0 0.3] 0.3]
} -result {1 1 1}

test cbal-cap-on-db {0.3 fF on db: Cb = C0 + 0.3, Ca = C0, cbal_pct = the hand figure within 0.3 points} -body {
    set c0 [c0]
    set run [run_deck cap_db dp_clk_gr.sp [file join $cells clk_cap_db.spice]]
    list [within [fig $run ca_ff] $c0 0.01] [within [fig $run cb_ff] [expr {$c0 + 0.3}] 0.01] \
        [within [fig $run cbal_pct] [hand_cbal $c0 0.3] 0.3]
} -result {1 1 1}

test cbal-both-orders {the capacitor on da or on db gives the same cbal_pct, with Ca and Cb exchanged} -body {
    set a [run_deck cap_da2 dp_clk_gr.sp [file join $cells clk_cap_da.spice]]
    set b [run_deck cap_db2 dp_clk_gr.sp [file join $cells clk_cap_db.spice]]
    list [within [fig $a cbal_pct] [fig $b cbal_pct] 1e-4] \
        [within [fig $a ca_ff] [fig $b cb_ff] 1e-6] [within [fig $a cb_ff] [fig $b ca_ff] 1e-6]
} -result {1 1 1}

# Either side of the 5 % limit
# Signoff judges the limit itself.

test cbal-just-past-limit {a capacitor on da chosen from C0 for 5.2 % prints cbal_pct within 0.1 of 5.2} -body {
    set dc [cap_for [c0] 5.2]
    set run [run_deck cap_5p2 dp_clk_gr.sp [file join $cells clk_cap_da_x.spice] \
        [list meas_cx [format %.6ef $dc]]]
    within [fig $run cbal_pct] 5.2 0.1
} -result 1

test cbal-just-under-limit {a capacitor on da chosen from C0 for 4.8 % prints cbal_pct within 0.1 of 4.8} -body {
    set dc [cap_for [c0] 4.8]
    set run [run_deck cap_4p8 dp_clk_gr.sp [file join $cells clk_cap_da_x.spice] \
        [list meas_cx [format %.6ef $dc]]]
    within [fig $run cbal_pct] 4.8 0.1
} -result 1

# Missing cell
# Require ngspice to have run and named the missing file, since a missing
# ngspice prints no figure either.
test missing-cell {an .include of a file that does not exist: no vos_mv line, and no other figure} -body {
    set cell [file join $cells no_such_cell.spice]
    if {[file exists $cell]} {error "$cell exists; the case needs a missing file"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    lassign [run_deck missing dp_clk_gr.sp $cell] rc out
    set printed {}
    foreach line [split $out \n] {
        if {[regexp {^\s*(ca_ff|cb_ff|cbal_pct|vos_mv)\s*=} $line -> name]} {lappend printed $name}
    }
    list $printed [string match "*no_such_cell.spice*" $out]
} -result {{} 1}

# Mirror and load benches

test tail-ratio-past-high {an output of 4.09 times the reference reads ratio 4.09, past the 4.08 limit} -body {
    within [fig [run_deck tail_409 tail_gr.sp [file join $cells tail_ratio_4p09.spice]] ratio] 4.09 1e-4
} -result 1

test tail-ratio-past-low {an output of 3.91 times the reference reads ratio 3.91, past the 3.92 limit} -body {
    within [fig [run_deck tail_391 tail_gr.sp [file join $cells tail_ratio_3p91.spice]] ratio] 3.91 1e-4
} -result 1

test tail-missing-cell {the mirror deck with a missing cell prints no ratio} -body {
    lassign [run_deck tail_missing tail_gr.sp [file join $cells no_such_cell.spice]] rc out
    list [regexp -line {^\s*ratio\s*=} $out] [string match "*no_such_cell.spice*" $out]
} -result {0 1}

test rl-a-high {A 1 ohm past the high limit, B 1 ohm past the low one, rmis_pct positive} -body {
    set run [run_deck rl_a_high rl_gr.sp [file join $cells rl_a_high.spice]]
    list [within [fig $run ra_ohm] 2541.9 0.01] [within [fig $run rb_ohm] 2128.8 0.01] \
        [within [fig $run rmis_pct] [expr {100 * (2541.9 - 2128.8) / ((2541.9 + 2128.8) / 2)}] 1e-3]
} -result {1 1 1}

test rl-b-high {the same values the other way round: A and B exchanged, rmis_pct negative} -body {
    set run [run_deck rl_b_high rl_gr.sp [file join $cells rl_b_high.spice]]
    list [within [fig $run ra_ohm] 2128.8 0.01] [within [fig $run rb_ohm] 2541.9 0.01] \
        [within [fig $run rmis_pct] [expr {-100 * (2541.9 - 2128.8) / ((2541.9 + 2128.8) / 2)}] 1e-3]
} -result {1 1 1}

test rl-a-open {an open resistor A reads ra_ohm 0 and rmis_pct 999, and ngspice exits 0} -body {
    set run [run_deck rl_a_open rl_gr.sp [file join $cells rl_a_open.spice]]
    list [lindex $run 0] [fig $run ra_ohm] [within [fig $run rb_ohm] 2335 0.01] [fig $run rmis_pct]
} -result {0 0.0 1 999.0}

test rl-missing-cell {the load deck with a missing cell prints no value} -body {
    lassign [run_deck rl_missing rl_gr.sp [file join $cells no_such_cell.spice]] rc out
    list [regexp -line {^\s*(ra_ohm|rb_ohm|rmis_pct)\s*=} $out] [string match "*no_such_cell.spice*" $out]
} -result {0 1}

# Figure parser

test parser-reads-figures {the parser reads ngspice's printed figures} -body {
    figures "v(da) = 1.000000e+00\nca_ff = 2.562459e+00\nvos_mv = -5.00000e+00\nNo. of Data Rows : 201"
} -result {ca_ff 2.562459 vos_mv -5.0}

test parser-garbled {a garbled figure line is an error, never read as 0} -body {
    set errs {}
    foreach line {"vos_mv = abc" "vos_mv = " "vos_mv = nan" "vos_mv = 1.0x" "cbal_pct = -"} {
        if {[catch {figures "ca_ff = 2.5\n$line\n"} msg]} {
            lappend errs [string match "unparsed figure line*" $msg]
        } else {
            lappend errs "read as: $msg"
        }
    }
    set errs
} -result {1 1 1 1 1}

test parser-twice {a figure printed twice is an error} -body {
    figures "vos_mv = 1.0\nvos_mv = 2.0\n"
} -returnCodes error -result {figure vos_mv printed twice}

cleanupTests
