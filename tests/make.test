# The Makefile's views (design review R5, R6), in a copy of fk/, gen/ and the
# Makefile under build/test/make:
#  R6: a Tcl error in a generator, or an argument the generator refuses, makes
#      `make views` exit non-zero and leaves no old layout behind;
#  R5: on a fresh copy `make lvs` would first draw and write the views, and
#      after a change to fk/*.tcl `make drc` draws them again.
package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test make]

proc fresh {} {
    global root work
    file delete -force $work
    file mkdir $work
    foreach d {fk gen Makefile} {file copy [file join $root $d] $work}
}
proc mk {args} {
    global work
    set rc [catch {exec make -C $work {*}$args 2>@1} out]
    return [list $rc $out]
}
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
    # The copy from the previous test has its views; break its generator.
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

cleanupTests
