# run: magic
# fk::place, fk::wire and fk::port
if {[catch {
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] fk]
package require fukuro

set root [pwd]
set tmp [file join $root build test place]
set cells [file join $tmp cells]
set drc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file delete -force $tmp
file mkdir $cells
fk::config -out $cells

# Read a file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}

# Format numbers as the pins files do
proc fmt {args} {lmap v $args {format %.3f $v}}

# Return the layers painted in a small box round X Y in the current cell
proc layers_at {x y} {
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select area
    set types [lsort [lindex [what -list] 0]]
    select clear
    return $types
}

# Return all that the current cell holds, as Magic lists it
proc contents {} {
    box values -200um -200um 200um 200um
    select area
    set all [what -list]
    select clear
    return $all
}

# Count the violations in a KLayout report
proc violations {report} {
    return [regexp -all {<item>} [slurp $report]]
}

# Write a cell's GDS in its own Magic run, then check it with a KLayout deck
proc klayout_drc {cell deck name} {
    global root cells tmp magicrc
    set gds [file join $tmp gds]
    if {![file exists [file join $gds $cell.gds]]} {
        exec env CELL=$cell FK_OUT=$cells FK_GDS=$gds \
            magic -dnull -noconsole -rcfile $magicrc [file join $root gen gds.tcl] </dev/null 2>@1
    }
    set report [file join $gds $cell.$name.lyrdb]
    set log [file join $gds $cell.$name.log]
    exec klayout -b -r $deck -rd input=[file join $gds $cell.gds] -rd report=$report \
        -rd top_cell=$cell -rd topcell=$cell -rd thr=1 -rd threads=1 -rd run_mode=flat \
        -rd log=/dev/null -rd no_recommended=false >$log 2>@1
    if {![file exists $report]} {error "KLayout wrote no report $report (see $log)"}
    return [violations $report]
}

# Draw the cells to place
puts "fk_place.test: drawing a pair, a mirror and their rings"
fk::diffpair pa -w 4 -nf 4
fk::guardring pa_gr -tap ptap -around {pa} -space 0.5
fk::mirror mt -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
fk::guardring mt_gr -tap ptap -around {mt} -space 0.5
set pa_bbox [fk::bbox pa_gr]
set mt_bbox [fk::bbox mt_gr]

# Place a ring as it is, one mirrored in x above it, one mirrored in y beside it
puts "fk_place.test: placing a, b (-mirror x) and c (-mirror y)"
fk::begin wired
fk::place a pa_gr -at {0 0}
fk::place b mt_gr -at {0 16} -mirror x
fk::place c pa_gr -at {15 0} -mirror y

test place-pins-none {without a mirror each pin keeps its box} -body {
    set bad {}
    foreach p [fk::read_pins pa_gr] {
        lassign $p name layer x1 y1 x2 y2
        set want [list $layer {*}[fmt $x1 $y1 $x2 $y2]]
        if {[lsearch -exact [fk::inst_pins a $name] $want] < 0} {lappend bad $name}
    }
    set bad
} -result {}

test place-pins-x {-mirror x at {0 16} takes y to 16 - y} -body {
    set bad {}
    foreach p [fk::read_pins mt_gr] {
        lassign $p name layer x1 y1 x2 y2
        set want [list $layer {*}[fmt $x1 [expr {16 - $y2}] $x2 [expr {16 - $y1}]]]
        if {[lsearch -exact [fk::inst_pins b $name] $want] < 0} {lappend bad $name}
    }
    set bad
} -result {}

test place-pins-y {-mirror y at {15 0} takes x to 15 - x} -body {
    set bad {}
    foreach p [fk::read_pins pa_gr] {
        lassign $p name layer x1 y1 x2 y2
        set want [list $layer {*}[fmt [expr {15 - $x2}] $y1 [expr {15 - $x1}] $y2]]
        if {[lsearch -exact [fk::inst_pins c $name] $want] < 0} {lappend bad $name}
    }
    set bad
} -result {}

test place-bbox {inst_bbox moves the cell's bounding box the same way} -body {
    lassign $pa_bbox px1 py1 px2 py2
    lassign $mt_bbox mx1 my1 mx2 my2
    list [expr {[fk::inst_bbox a] eq [fmt $px1 $py1 $px2 $py2]}] \
        [expr {[fk::inst_bbox b] eq [fmt $mx1 [expr {16 - $my2}] $mx2 [expr {16 - $my1}]]}] \
        [expr {[fk::inst_bbox c] eq [fmt [expr {15 - $px2}] $py1 [expr {15 - $px1}] $py2]}]
} -result {1 1 1}

test place-pin-example {pin s of b reads back as the arithmetic gives it} -body {
    fk::inst_pin b s
} -result {m2 0.540 12.630 9.200 12.930}

# Wire the three instances
puts "fk_place.test: wiring on metal3 and metal2"
fk::wire s_net -from a.s -to b.s -layer m3
fk::wire b_net -from a.b -to b.b -layer m3 -at 0.5
fk::wire db_net -from a.db -to b.do -layer m3 -width 0.7 -at 4.0
fk::wire da_net -from a.da -to c.da -layer m2
fk::wire b_net -from a.b -to c.b -layer m2
fk::port s -from a.s
fk::port b -from a.b

test wire-m3-default {s_net: via2 on each pin at the middle of their x overlap, metal3 between} -body {
    # The pins overlap from x 0.54 to 5.6, so the wire stands at 3.07.
    lassign [fk::inst_pin a s] - - ay1 - ay2
    lassign [fk::inst_pin b s] - - by1 - by2
    list [layers_at 3.07 [expr {($ay1 + $ay2) / 2}]] [layers_at 3.07 [expr {($by1 + $by2) / 2}]] \
        [layers_at 3.07 8.5]
} -result {via2 via2 metal3}

test wire-m3-metal1 {b_net on metal3 from the rings' metal1: via1 under via2 at each end} -body {
    lassign [fk::inst_pin a b] - - ay1 - ay2
    lassign [fk::inst_pin b b] - - by1 - by2
    list [layers_at 0.5 [expr {($ay1 + $ay2) / 2}]] [layers_at 0.5 [expr {($by1 + $by2) / 2}]] \
        [layers_at 0.5 8.5]
} -result {{via1 via2} {via1 via2} metal3}

test wire-m3-wide {a 0.7 um wire holds two via2 in its width at each end} -body {
    lassign [fk::inst_pin a db] - - ay1 - ay2
    lassign [fk::inst_pin b do] - - by1 - by2
    set ya [expr {($ay1 + $ay2) / 2}]
    set yb [expr {($by1 + $by2) / 2}]
    # Cuts at 4.0 -+ 0.205 (V2.a + V2.b over 2), the pads' two metals between them.
    list [layers_at 3.795 $ya] [layers_at 4.205 $ya] [layers_at 4.0 $ya] \
        [layers_at 3.795 $yb] [layers_at 4.205 $yb] [layers_at 4.0 8.5]
} -result {via2 via2 {metal2 metal3} via2 via2 metal3}

test wire-m2 {da_net is metal2 alone between the two da straps} -body {
    lassign [fk::inst_pin a da] - - y1 - y2
    list [layers_at 7.5 [expr {($y1 + $y2) / 2}]] [layers_at 6.0 [expr {($y1 + $y2) / 2}]]
} -result {metal2 metal2}

test wire-m2-metal1 {b_net on metal2 between the rings' metal1: a via1 inside each ring's end} -body {
    lassign [fk::inst_pin a b] - x1 y1 x2 y2
    lassign [fk::inst_pin c b] - cx1
    set y [expr {($y1 + $y2) / 2}]
    # Each cut sits V1.c1 plus half a cut (0.145 um) inside its pin's end.
    list [layers_at [expr {$x2 - 0.145}] $y] [layers_at [expr {$cx1 + 0.145}] $y] [layers_at 7.5 $y]
} -result {via1 via1 metal2}

test wire-labels {each wire carries its net as a plain label on its layer} -body {
    set out {}
    fk::write_views {s b} {}
    set lines [split [slurp [file join $cells wired.mag]] \n]
    foreach net {s_net db_net da_net} {
        set i [lsearch -regexp $lines "^rlabel \\S+ .* $net\$"]
        lappend out $net [lindex $lines $i 1] [string match "port*" [lindex $lines [expr {$i + 1}]]]
    }
    set out
} -result {s_net metal3 0 db_net metal3 0 da_net metal2 0}

test port-pins {fk::port puts the ports in the pins file on the pins' metal} -body {
    split [string trim [slurp [file join $cells wired.pins]]] \n
} -result {{s m2 0.000 4.190 5.600 4.490} {b m1 -0.810 -0.810 6.410 -0.550}}

test magic-drc {Magic's DRC finds nothing in the wired cell} -body {
    load wired
    select top cell
    drc check
    drc catchup
    select clear
    drc list count total
} -result 0

test extract {the extracted netlist names the instances and the wires' nets} -body {
    set dir [file join $tmp ext]
    file mkdir $dir
    extract all
    ext2spice lvs
    ext2spice -o [file join $dir wired.spice]
    set t [slurp [file join $dir wired.spice]]
    list [regexp -line {^Xa .* pa_gr$} $t] [regexp -line {^Xb .* mt_gr$} $t] [regexp -line {^Xc .* pa_gr$} $t] \
        [regexp -line {^Xa .*\mda_net\M.*\mdb_net\M} $t] [regexp -line {^Xc .*\mda_net\M} $t]
} -result {1 1 1 1 1}

test klayout-main {the kit's KLayout deck finds no violation in the wired cell} -body {
    puts "fk_place.test: KLayout main deck on wired"
    klayout_drc wired [file join $drc ihp-sg13g2.drc] main
} -result 0

test klayout-maximal {the kit's maximal deck (endcap rules V2.c1, M3.c1 among them) finds none either} -body {
    puts "fk_place.test: KLayout maximal deck on wired"
    klayout_drc wired [file join $drc rule_decks sg13g2_maximal.drc] maximal
} -result 0

test klayout-counts {the same check finds a metal3 line drawn too narrow (M3.a)} -body {
    puts "fk_place.test: KLayout main deck on a narrow metal3 line"
    fk::begin narrow
    fk::paint m3 0 0 0.1 2
    fk::write_views {} {}
    expr {[klayout_drc narrow [file join $drc ihp-sg13g2.drc] main] > 0}
} -result 1

# Two pins of one name
puts "fk_place.test: a cell with two pins of one name"
fk::begin twin
fk::paint m2 0 0 2 0.3
fk::paint m2 0 1 2 1.3
fk::pin x m2 0 0 2 0.3
fk::pin x m2 0 1 2 1.3
fk::write_views {x} {}
fk::begin twins
fk::place t twin -at {1 1}

test pins-twice {inst_pin gives the first of two pins, inst_pins both} -body {
    list [fk::inst_pin t x] [fk::inst_pins t x]
} -result {{m2 1.000 1.000 3.000 1.300} {{m2 1.000 1.000 3.000 1.300} {m2 1.000 2.000 3.000 2.300}}}

test begin-forgets {fk::begin on the same name starts without the old instances} -body {
    fk::begin twins
    list [catch {fk::inst_bbox t} msg] $msg
} -result {1 {fk::inst_bbox: INST t: no instance t placed in cell twins}}

# Refusals
# Each refusal runs in a cell holding two pairs, and must leave the output
# folder and the cell as they were.
puts "fk_place.test: refusals"
set rdir [file join $tmp refuse]
file mkdir $rdir
fk::config -out $rdir
fk::diffpair rp -w 4 -nf 4
file copy [file join $rdir rp.mag] [file join $rdir lonely.mag]
fk::begin refusals
fk::place p rp -at {0 0}
fk::place q rp -at {0 10} -mirror x
fk::place r rp -at {20 0}

# Run one call, return its message and whether folder and cell stayed
proc refused {args} {
    global rdir
    set files [lsort [glob -tails -directory $rdir *]]
    set before [contents]
    set rc [catch {{*}$args} msg]
    set same [expr {[lsort [glob -tails -directory $rdir *]] eq $files && [contents] eq $before}]
    if {!$rc} {return [list "NO ERROR" $same]}
    return [list $msg $same]
}

# Check a refusal's message and that it changed nothing
proc refusal {pattern args} {
    lassign [refused {*}$args] msg same
    if {![string match $pattern $msg]} {return "message: $msg"}
    if {!$same} {return "changed the folder or the cell: $msg"}
    return ok
}

test refuse-place-twice {an instance name already placed names INST} -body {
    refusal "fk::place: INST p is already placed in cell refusals" fk::place p rp -at {40 0}
} -result ok

test refuse-place-name {an instance name that is not plain names INST} -body {
    refusal "fk::place: INST 'p.1' is not a plain name" fk::place p.1 rp -at {40 0}
} -result ok

test refuse-place-no-mag {a cell with no .mag names CELL} -body {
    refusal "fk::place: CELL nosuch has no *nosuch.mag" fk::place n nosuch -at {40 0}
} -result ok

test refuse-place-no-pins {a cell with a .mag but no .pins names CELL} -body {
    refusal "fk::place: CELL lonely has no *lonely.pins" fk::place n lonely -at {40 0}
} -result ok

test refuse-place-at-one {-at with one number names -at} -body {
    refusal "-at {40}: not two numbers*" fk::place n rp -at 40
} -result ok

test refuse-place-at-words {-at with words names -at} -body {
    refusal "-at {x y}: not two numbers*" fk::place n rp -at {x y}
} -result ok

test refuse-place-mirror {an unknown -mirror names -mirror} -body {
    refusal "-mirror xy: unknown mirror*" fk::place n rp -at {40 0} -mirror xy
} -result ok

test refuse-place-option {an unknown option is named} -body {
    refusal "fk::place: unknown option -rotate*" fk::place n rp -at {40 0} -rotate 90
} -result ok

test refuse-place-no-value {-mirror given last without a value names -mirror} -body {
    refusal "fk::place: option -mirror has no value" fk::place n rp -at {40 0} -mirror
} -result ok

test refuse-place-no-at {-at is required} -body {
    refusal "fk::place: option -at is required" fk::place n rp
} -result ok

test refuse-inst-pin-inst {an unknown instance names INST} -body {
    refusal "fk::inst_pin: INST z: no instance z placed in cell refusals" fk::inst_pin z s
} -result ok

test refuse-inst-pin-pin {an unknown pin names PIN} -body {
    refusal "fk::inst_pin: PIN zz: instance p (cell rp) has no pin zz" fk::inst_pin p zz
} -result ok

test refuse-inst-pins-pin {inst_pins refuses an unknown pin too} -body {
    refusal "fk::inst_pins: PIN zz: *has no pin zz" fk::inst_pins p zz
} -result ok

test refuse-inst-bbox {inst_bbox refuses an unknown instance} -body {
    refusal "fk::inst_bbox: INST z: no instance z*" fk::inst_bbox z
} -result ok

test refuse-wire-pin {an INST.PIN with an unknown pin is named} -body {
    refusal "fk::wire: -from p.nope: instance p (cell rp) has no pin nope" \
        fk::wire n1 -from p.nope -to q.s -layer m3
} -result ok

test refuse-wire-inst {an INST.PIN with an unknown instance is named} -body {
    refusal "fk::wire: -to z.s: no instance z placed*" fk::wire n1 -from p.s -to z.s -layer m3
} -result ok

test refuse-wire-form {an end that is not INST.PIN is named} -body {
    refusal "-from p: not INST.PIN" fk::wire n1 -from p -to q.s -layer m3
} -result ok

test refuse-wire-layer-m4 {-layer m4 is a layer the wire cannot reach} -body {
    refusal "-layer m4: a layer fk::wire cannot reach*" fk::wire n1 -from p.s -to q.s -layer m4
} -result ok

test refuse-wire-layer-m1 {-layer m1 is refused the same way} -body {
    refusal "-layer m1: a layer fk::wire cannot reach*" fk::wire n1 -from p.s -to q.s -layer m1
} -result ok

test refuse-wire-width {a -width under Mn.a names -width} -body {
    refusal "-width 0.15: below the least m3 width 0.20 um (Mn.a)" \
        fk::wire n1 -from p.s -to q.s -layer m3 -width 0.15
} -result ok

test refuse-wire-zero-m3 {a metal3 wire from a pin to itself has zero length} -body {
    refusal "*-from p.s and -to p.s: a wire of zero length" fk::wire n1 -from p.s -to p.s -layer m3
} -result ok

test refuse-wire-zero-m2 {a metal2 wire between pins that meet has zero length} -body {
    refusal "*-from p.da and -to p.da: the pins meet in x, a wire of zero length" \
        fk::wire n1 -from p.da -to p.da -layer m2
} -result ok

test refuse-wire-at-outside {an -at outside the pins names -at} -body {
    refusal "-at 7.0*outside x*" fk::wire n1 -from p.s -to q.s -layer m3 -at 7
} -result ok

test refuse-wire-at-word {an -at that is not a number names -at} -body {
    refusal "-at left: not a number" fk::wire n1 -from p.s -to q.s -layer m3 -at left
} -result ok

test refuse-wire-at-m2 {-at with a metal2 wire names -at} -body {
    refusal "-at 1: only a metal3 wire takes -at" fk::wire n1 -from p.da -to r.da -layer m2 -at 1
} -result ok

test refuse-wire-no-x {pins with no x in common are named} -body {
    refusal "*-from p.s and -to r.s: the pins share no x*" fk::wire n1 -from p.s -to r.s -layer m3
} -result ok

test refuse-wire-no-x-at {an -at cannot join pins with no x in common either} -body {
    refusal "*-from p.s and -to r.s: the pins share no x*" fk::wire n1 -from p.s -to r.s -layer m3 -at 5.5
} -result ok

test refuse-wire-m2-y {a metal2 wire between pins apart in y names the pins} -body {
    refusal "*-from p.s and -to r.da: the pins do not overlap in y*" \
        fk::wire n1 -from p.s -to r.da -layer m2
} -result ok

test refuse-wire-net {a net name that is not plain names NET} -body {
    refusal "fk::wire: NET 'n 1' is not a plain name" fk::wire "n 1" -from p.s -to q.s -layer m3
} -result ok

test refuse-wire-option {an unknown option is named} -body {
    refusal "fk::wire: unknown option -colour*" fk::wire n1 -from p.s -to q.s -layer m3 -colour red
} -result ok

test refuse-wire-no-value {-width given last without a value names -width} -body {
    refusal "fk::wire: option -width has no value" fk::wire n1 -from p.s -to q.s -layer m3 -width
} -result ok

test refuse-wire-no-layer {-layer is required} -body {
    refusal "fk::wire: option -layer is required" fk::wire n1 -from p.s -to q.s
} -result ok

test refuse-port-pin {fk::port refuses an unknown INST.PIN} -body {
    refusal "fk::port: -from p.nope: instance p (cell rp) has no pin nope" fk::port n1 -from p.nope
} -result ok

test refuse-port-name {fk::port refuses a name that is not plain} -body {
    refusal "fk::port: NAME '1n' is not a plain name" fk::port 1n -from p.s
} -result ok

test refusals-drew-nothing {after the refusals the cell still holds its three instances alone} -body {
    contents
} -result {{} {} {{p rp} {q rp} {r rp}}}

test refuse-written-cell {a cell whose views are written takes no more instances, wires or ports} -body {
    fk::begin sealed
    fk::place s1 rp -at {0 0}
    fk::write_views {} {}
    list [refusal "fk::place: cell sealed is written already*" fk::place s2 rp -at {0 10}] \
        [refusal "fk::wire: cell sealed is written already*" fk::wire n1 -from s1.s -to s1.da -layer m3] \
        [refusal "fk::port: cell sealed is written already*" fk::port n1 -from s1.s]
} -result {ok ok ok}

# Buses
puts "fk_place.test: drawing buses"
fk::config -out $cells
fk::bus bus_plain -nets {a b c} -length 5
fk::bus bus_wide -nets {a b} -length 4 -width 0.5
fk::bus bus_spaced -nets {a b c} -length 5 -space 0.6

# Return the bottom and top of each strap of a bus, top down
proc strap_rows {cell} {
    lmap p [fk::read_pins $cell] {list [lindex $p 0] [lindex $p 3] [lindex $p 5]}
}

test bus-plain {straps of 0.30 um, 0.26 um apart, from the top down, each a pin the whole length} -body {
    list [strap_rows bus_plain] [lsort -unique [lmap p [fk::read_pins bus_plain] {lrange $p 1 2}]] \
        [lsort -unique [lmap p [fk::read_pins bus_plain] {lindex $p 4}]]
} -result {{{a -0.300 0.000} {b -0.860 -0.560} {c -1.420 -1.120}} {{m2 0.000}} 5.000}

test bus-wide {a strap wider than 0.39 um keeps Mn.e, 0.24 um, from the next} -body {
    strap_rows bus_wide
} -result {{a -0.500 0.000} {b -1.240 -0.740}}

test bus-space {-space sets the space between straps} -body {
    list [strap_rows bus_spaced] [string match "*-space 0.6*" [slurp [file join $cells bus_spaced.spice]]]
} -result {{{a -0.300 0.000} {b -1.200 -0.900} {c -2.100 -1.800}} 1}

# Refuse one bus and leave no views of it
proc bus_refusal {pattern args} {
    global cells
    set rc [catch {fk::bus bus_refused {*}$args} msg]
    if {!$rc} {return "no error"}
    if {![string match $pattern $msg]} {return "message: $msg"}
    if {[llength [glob -nocomplain -directory $cells bus_refused.*]]} {return "views written"}
    return ok
}

test bus-refuse-space-narrow {a -space under Mn.b names -space} -body {
    bus_refusal "-space 0.205: below the least space 0.21 um*Mn.b*" -nets {a b} -length 2 -space 0.205
} -result ok

test bus-refuse-space-wide {a -space under Mn.e beside a wide strap names -space} -body {
    bus_refusal "-space 0.23: below the least space 0.24 um*Mn.e*" -nets {a b} -length 2 -width 0.5 -space 0.23
} -result ok

test bus-refuse-space-grid {a -space off the 5 nm grid names -space} -body {
    bus_refusal "-space 0.302: not on the 5 nm grid" -nets {a b} -length 2 -space 0.302
} -result ok

test bus-refuse-space-number {a -space that is not a number names -space} -body {
    bus_refusal "-space wide: not a number" -nets {a b} -length 2 -space wide
} -result ok

test bus-refuse-no-net {an empty -nets names -nets} -body {
    bus_refusal "-nets: no net" -nets {} -length 2
} -result ok

test bus-refuse-twice {a net given twice names -nets} -body {
    bus_refusal "-nets: a given twice" -nets {a b a} -length 2
} -result ok

test bus-refuse-length {a -length of 0 names -length} -body {
    bus_refusal "-length 0: must be above 0" -nets {a} -length 0
} -result ok

test bus-refuse-width {a -width under Mn.a names -width} -body {
    bus_refusal "-width 0.15: below Mn.a*" -nets {a} -length 2 -width 0.15
} -result ok

cleanupTests
} e]} {
    puts "fk_place.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
