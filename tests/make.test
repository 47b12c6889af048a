# Makefile views

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test make]

# Copy fk, gen, xschem and the Makefile to a fresh folder
proc fresh {} {
    global root work
    file delete -force $work
    file mkdir $work
    foreach d {fk gen xschem Makefile} {file copy [file join $root $d] $work}
}

# Run make in the copy
proc mk {args} {
    global work
    set rc [catch {exec make -C $work {*}$args 2>@1} out]
    return [list $rc $out]
}

# Replace text in a file, which must change
proc edit {path from to} {
    set f [open $path]; set t [read $f]; close $f
    set n [string map [list $from $to] $t]
    if {$n eq $t} {error "edit: '$from' not found in $path"}
    set f [open $path w]; puts -nonewline $f $n; close $f
}

set gen [file join $work gen fk_cells.tcl]

test views-build {make views draws the sample cells and writes their GDS} -setup fresh -body {
    lassign [mk views] rc out
    list $rc [file exists $work/build/mag/dp_clk.mag] [file exists $work/build/gds/dp_clk_gr.gds]
} -result {0 1 1}

test r6-tcl-error {a Tcl error in the generator fails make views and leaves no old view} -body {
    # Break the generator of the previous test's copy, which has its views
    edit $gen "package require fukuro" "package require fukuro\n    error \"deliberate test error\""
    lassign [mk views] rc out
    list [expr {$rc != 0}] [file exists $work/build/mag/dp_clk.mag] \
        [file exists $work/build/gds/dp_clk_gr.gds] [string match "*deliberate test error*" $out]
} -result {1 0 0 1}

test r6-refused-argument {an argument the generator refuses fails make views} -setup fresh -body {
    edit $gen "fk::diffpair dp_clk -w 4 -l min -nf 4" "fk::diffpair dp_clk -w 4 -l min -nf 3"
    lassign [mk views] rc out
    list [expr {$rc != 0}] [file exists $work/build/mag/dp_clk.mag] [string match "*-nf 3*odd*" $out]
} -result {1 0 1}

test r6-view-not-written {a generator that ends without writing a view fails make views} -setup fresh -body {
    edit $gen "    fk::guardring dp_l05_gr -tap ptap -around {dp_l05} -space 0.5\n" ""
    lassign [mk views] rc out
    list [expr {$rc != 0}] [string match "*dp_l05_gr.mag was not written*" $out]
} -result {1 1}

test r5-fresh-lvs {on a fresh copy make lvs alone draws the views, writes the GDS, then runs lvs} -setup {
    fresh
    file mkdir $work/tests
    file copy [file join $root signoff] $work
    file copy [file join $root tests cases] $work/tests
} -body {
    lassign [mk lvs] rc out
    list $rc [file exists $work/build/gds/dp_clk_gr.gds] \
        [regexp {gen/fk_cells.tcl.*gen/gds.tcl.*PASS\s+lvs} $out]
} -result {0 1 1}

test r5-rebuild-on-change {after make views, a change in fk/*.tcl draws the views and the GDS again} -setup fresh -body {
    lassign [mk views] rc1 out
    lassign [mk -q views] rc2 out
    set before [file mtime $work/build/gds/dp_clk_gr.gds]
    after 1100
    file mtime [file join $work fk mos.tcl] [clock seconds]
    lassign [mk -n drc] rc3 dry
    lassign [mk gds] rc4 out
    list $rc1 $rc2 $rc3 [string match "*gen/fk_cells.tcl*" $dry] $rc4 \
        [regexp {gen/fk_cells.tcl.*gen/gds.tcl} $out] \
        [expr {[file mtime $work/build/gds/dp_clk_gr.gds] > $before}]
} -result {0 0 0 1 0 1 1}

test sch-netlist {make sch writes the divider netlist with its pins in order} -setup fresh -body {
    lassign [mk sch] rc out
    set f [open $work/build/sch/cmldiv2.spice]; set text [read $f]; close $f
    list $rc [regexp -line {^\.subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n$} $text] \
        [regexp -line {^\.subckt cml_latch } $text]
} -result {0 1 1}

test sch-missing-symbol {a schematic naming a missing symbol fails make sch and leaves no netlist} -setup fresh -body {
    edit $work/xschem/cmldiv2.sch "C {cml_latch.sym} 400" "C {cml_latch_missing.sym} 400"
    lassign [mk sch] rc out
    list [expr {$rc != 0}] [file exists $work/build/sch/cmldiv2.spice]
} -result {1 0}

test sch-pin-order {a divider symbol with its pins out of order fails make sch} -setup fresh -body {
    set symbol $work/xschem/cmldiv2.sym
    edit $symbol "{name=clk_p dir=in}" "{name=clk_x dir=in}"
    edit $symbol "{name=clk_n dir=in}" "{name=clk_p dir=in}"
    edit $symbol "{name=clk_x dir=in}" "{name=clk_n dir=in}"
    lassign [mk sch] rc out
    list [expr {$rc != 0}] [file exists $work/build/sch/cmldiv2.spice] [string match "*pins in order*" $out]
} -result {1 0 1}

test sch-label-mismatch {a schematic pin the symbol does not have fails make sch} -setup fresh -body {
    edit $work/xschem/cmldiv2.sch "{name=p6 lab=i_p}" "{name=p6 lab=i_p_renamed}"
    lassign [mk sch] rc out
    list [expr {$rc != 0}] [file exists $work/build/sch/cmldiv2.spice]
} -result {1 0}

cleanupTests
