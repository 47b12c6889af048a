# EXTBlock over rppd
package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test extblock]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $work
file mkdir $work

# Write and read files
proc put {path text} {set f [open $path w]; puts -nonewline $f $text; close $f}
proc slurp {path} {set f [open $path]; fconfigure $f -translation binary; set t [read $f]; close $f; return $t}

# Run a Magic script
proc magic {script args} {
    global magicrc
    set rc [catch {exec env {*}$args magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} out]
    return [list $rc $out]
}

# Bodies, blocks and uncovered area
put [file join $work figures.py] {import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cells()[0]
def flat(l, d):
    i = ly.find_layer(l, d)
    return db.Region() if i is None else db.Region(top.begin_shapes_rec(i))
bodies = flat(128, 0)
heads = flat(5, 0).interacting(bodies)
block = flat(111, 0).merged()
need = heads.sized(180)
for p in bodies.each():
    b = p.bbox()
    need.insert(db.Box(b.left - 200, b.bottom, b.right + 200, b.top))
print(bodies.count(), block.count(), round((need - block).area() * ly.dbu ** 2, 4))
}
proc figures {gds} {
    global python work
    exec $python [file join $work figures.py] $gds
}

# Count rppd read back
proc extracted {gds top} {
    global work
    set dir [file join $work read_[file rootname [file tail $gds]]]
    file mkdir $dir
    set script [file join $dir read.tcl]
    put $script [string map [list @GDS@ $gds @DIR@ $dir @TOP@ $top] {
if {[catch {
    cd @DIR@
    drc off
    gds read @GDS@
    load @TOP@
    extract all
    ext2spice lvs
    ext2spice -o read.spice
} e]} {puts stderr $e; exit 1}
quit -noprompt
}]
    lassign [magic $script] rc out
    if {$rc} {error "extraction failed: $out"}
    return [regexp -all -line {^X\S+ .* rppd } [slurp [file join $dir read.spice]]]
}

# Draw cells, one GDS run each
puts "extblock.test: drawing"
set draw [file join $work draw.tcl]
put $draw [string map [list @ROOT@ $root @OUT@ [file join $work mag]] {
if {[catch {
    lappend auto_path [file join @ROOT@ fk]
    package require fukuro
    fk::config -out @OUT@
    fk::resload rs -dev rppd -w 0.5 -l 1 -segments 1 -matched
    fk::guardring rs_gr -tap ptap -around {rs} -space 0.5
    fk::diffpair dq -w 4 -nf 4
} e]} {puts stderr $e; exit 1}
quit -noprompt
}]
lassign [magic $draw] rc out
if {$rc} {puts "extblock.test: drawing failed: $out"}
set gds [file join $work gds]
foreach c {rs_gr dq} {
    lassign [magic [file join $root gen gds.tcl] CELL=$c FK_OUT=[file join $work mag] FK_GDS=$gds] rc out
    if {$rc} {puts "extblock.test: gds of $c failed: $out"}
}
file copy -force [file join $gds rs_gr.gds] [file join $work rs_gr.bare.gds]
set bare [file join $work rs_gr.bare.gds]

test magic-leaves-it-out {Magic's GDS of a load pair has its 4 bars and no EXTBlock} -body {
    lassign [figures $bare] bodies blocks open
    list $bodies $blocks [expr {$open > 0}]
} -result {4 0 1}

test magic-bare-extracts-nothing {read back without EXTBlock, Magic extracts no rppd} -body {
    extracted $bare rs_gr
} -result 0

test added {gen/extblock.py adds one EXTBlock enclosing every body and head as the PCell does} -body {
    set out [exec $python [file join $root gen extblock.py] [file join $gds rs_gr.gds]]
    puts $out
    list [string match "*rs: EXTBlock 1 polygon*" $out] [figures [file join $gds rs_gr.gds]]
} -result {1 {4 1 0.0}}

test added-extracts {read back with EXTBlock, Magic extracts the 2 segments and 2 dummies} -body {
    extracted [file join $gds rs_gr.gds] rs_gr
} -result 4

test second-run {a second run finds nothing to add and leaves the file as it was} -body {
    set before [slurp [file join $gds rs_gr.gds]]
    set out [exec $python [file join $root gen extblock.py] [file join $gds rs_gr.gds]]
    list [string match "*nothing to add*" $out] [expr {[slurp [file join $gds rs_gr.gds]] eq $before}]
} -result {1 1}

test no-rppd {a GDS without rppd is left as it was} -body {
    set before [slurp [file join $gds dq.gds]]
    set out [exec $python [file join $root gen extblock.py] [file join $gds dq.gds]]
    list [string match "*left as it was*" $out] [expr {[slurp [file join $gds dq.gds]] eq $before}]
} -result {1 1}

test gds-one-cell {gen/gds.tcl refuses two cells in one run} -body {
    lassign [magic [file join $root gen gds.tcl] "CELL=rs_gr dq" FK_OUT=[file join $work mag] \
        FK_GDS=[file join $work gds2]] rc out
    list [expr {$rc != 0}] [string match "*one cell*" $out] [file exists [file join $work gds2 rs_gr.gds]]
} -result {1 1 0}

test lost-psd {a GDS whose rppd lost its pSD (two writes in one Magic run) is refused} -body {
    set twice [file join $work twice.tcl]
    set dir [file join $work gds3]
    put $twice [string map [list @MAG@ [file join $work mag] @DIR@ $dir] {
if {[catch {
    file mkdir @DIR@
    addpath @MAG@
    foreach c {rs rs_gr} {
        load [file join @MAG@ $c]
        gds write [file join @DIR@ $c.gds]
    }
} e]} {puts stderr $e; exit 1}
quit -noprompt
}]
    lassign [magic $twice] rc out
    set rc [catch {exec $python [file join $root gen extblock.py] [file join $dir rs_gr.gds] 2>@1} out]
    list $rc [string match "*cell rs: 4 rppd body(ies) without pSD*" $out]
} -result {1 1}

cleanupTests
