# fk sample bench measurements

# Each case runs one deck of benches/fk as it is, with its cell replaced by a
# synthetic one from tests/cases/meas that plants a known effect.
package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test pair_meas]
set cells [file join $root tests cases meas]
set benches [file join $root benches fk]
set figure_names {ca_ff cb_ff cbal_pct vos_mv ratio ra_ohm rb_ohm rmis_pct}
source [file join $root benches ngspice.tcl]

# Run a copy of benches/fk/DECK in build/test/pair_meas/CASE/
# Its one .include line gives way to the given .param lines and an .include of
# CELL, a path that may not exist. Returns {exit-code output}.
proc run_deck {case deck cell {params {}}} {
    global work benches
    set text [read_text [file join $benches $deck]]
    set repl ""
    foreach {name value} $params {append repl ".param $name=$value\n"}
    append repl ".include $cell"
    set text [replace_line $text {^\.include\s.*$} $repl]
    set dir [file join $work $case]
    set rc [catch {run_ngspice $dir $deck $text} message]
    set log [file join $dir [file rootname $deck].log]
    set out [expr {[file exists $log] ? [read_text $log] : $message}]
    return [list $rc $out]
}

# The figures a run printed, as a dict name -> number. A figure line whose value is not a plain
# number (e.g. "vos_mv = abc", "vos_mv = ", "vos_mv = nan") is an error, as is a figure printed twice.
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

# One figure of a run that must have succeeded.
proc fig {run name} {
    lassign $run rc out
    if {$rc} {error "ngspice failed: [join [lrange [split $out \n] end-5 end] { | }]"}
    set figs [figures $out]
    if {![dict exists $figs $name]} {error "no $name line in the output"}
    return [dict get $figs $name]
}

# 1 when |v - want| <= tol, else a message with the value (so a failure shows it).
proc within {v want tol} {
    if {abs($v - $want) <= $tol} {return 1}
    return "$v (want $want +- $tol)"
}

# C0: Ca of the balanced pair (clk_bal), measured once by this file and used by the capacitance cases.
proc c0 {} {
    global cells C0
    if {![info exists C0]} {
        set C0 [fig [run_deck c0 dp_clk_gr.sp [file join $cells clk_bal.spice]] ca_ff]
    }
    return $C0
}
# Hand figure of cbal_pct for a pair of C0 and C0 + dc.
proc hand_cbal {c0 dc} {expr {100.0 * $dc / ((2 * $c0 + $dc) / 2)}}
# The capacitor (fF) that gives cbal_pct = p on a pair of C0: p = 200 dc / (2 C0 + dc).
proc cap_for {c0 p} {expr {2.0 * $p * $c0 / (200.0 - $p)}}

# ---- the three decks share one measurement block, so the n-type deck's cases cover it ----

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

# ---- 1. planted offset ----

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

# ---- 2. capacitance balance, both orders ----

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

# ---- 3. either side of the 5 % limit (the limit itself is judged by signoff) ----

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

# ---- 4. a missing cell ----

# ngspice must have run and named the missing file: a missing ngspice also prints no figure, and
# that is a failure here, not a pass.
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

# ---- 5. the mirror and load benches ----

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

# ---- 6. the parser ----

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
