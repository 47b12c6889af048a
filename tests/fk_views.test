# run: magic
# fk views
if {[catch {
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] fk]
package require fukuro

set dir [file join [pwd] build test views]
file delete -force $dir
file mkdir $dir
fk::config -out $dir

# Read a file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}

# Device lines of a view
proc devices {cell} {
    global dir
    set devs {}
    foreach line [split [slurp [file join $dir $cell.spice]] \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)$} \
                $line -> n d g s b m w l ng]} {
            lappend devs [list $n $d $g $s $b $m [expr {$w + 0}] [expr {$l + 0}] $ng]
        }
    }
    return $devs
}

# Pairs and a ring
fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1
fk::diffpair dpx -w 6 -l 0.5 -nf 6 -pattern AB -dummies 2 -type p
fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5

test dp_clk-spice {dp_clk: two devices of W 4, L 0.13, 4 fingers, and 2 dummies} -body {
    devices dp_clk
} -result {{A da ga s b sg13_lv_nmos 4.0 0.13 4} {B db gb s b sg13_lv_nmos 4.0 0.13 4} {D1 s b s b sg13_lv_nmos 1.0 0.13 1} {D2 s b s b sg13_lv_nmos 1.0 0.13 1}}

test dpx-spice {p-type, L 0.5, AB, 6 fingers, 2 dummies a side: 6 devices} -body {
    set d [devices dpx]
    list [llength $d] [lrange [lindex $d 0] 5 end] [lrange [lindex $d 1] 5 end] \
        [lsort -unique [lmap x [lrange $d 2 end] {lrange $x 1 end}]]
} -result {6 {sg13_lv_pmos 6.0 0.5 6} {sg13_lv_pmos 6.0 0.5 6} {{s b s b sg13_lv_pmos 1.0 0.5 1}}}

test dp_clk-subckt-ports {ports in the order da db ga gb s b} -body {
    regexp -line {^\.subckt dp_clk (.*)$} [slurp [file join $dir dp_clk.spice]] -> p
    set p
} -result {da db ga gb s b}

test dp_clk-pins {every port is a metal2 strap in the .pins view} -body {
    lsort [lmap p [fk::read_pins dp_clk] {lrange $p 0 1}]
} -result {{b m2} {da m2} {db m2} {ga m2} {gb m2} {s m2}}

test ring-spice {the ring encloses the pair, the pair's bulk on the ring's port b} -body {
    set t [slurp [file join $dir dp_clk_gr.spice]]
    list [regexp -line {^\.subckt dp_clk_gr da db ga gb s b$} $t] \
        [regexp -line {^Xdp_clk da db ga gb s b dp_clk$} $t] \
        [regexp -line {^\.subckt dp_clk da db ga gb s b$} $t]
} -result {1 1 1}

test ring-pins {the ring's port b is on metal1; the pair's other pins are labelled in the ring's cell} -body {
    lsort [lmap p [fk::read_pins dp_clk_gr] {lrange $p 0 1}]
} -result {{b m1} {da m2} {db m2} {ga m2} {gb m2} {s m2}}

test ring-encloses {the ring's port lies outside the pair's straps by -space and more} -body {
    set ring [lindex [fk::read_pins dp_clk_gr] [lsearch -index 0 [fk::read_pins dp_clk_gr] b]]
    set gb [lindex [fk::read_pins dp_clk_gr] [lsearch -index 0 [fk::read_pins dp_clk_gr] gb]]
    expr {[lindex $ring 5] <= [lindex $gb 3] - 0.5}
} -result 1

test ring-from-disk {a ring around a cell that is only on disk (not in Magic's memory) encloses it} -body {
    fk::diffpair dq -w 4 -nf 4
    cellname delete dq
    set gone [cellname list exists dq]
    fk::guardring dq_gr -tap ptap -around {dq}
    set ring [lindex [fk::read_pins dq_gr] [lsearch -index 0 [fk::read_pins dq_gr] b]]
    set gb [lindex [fk::read_pins dq_gr] [lsearch -index 0 [fk::read_pins dq_gr] gb]]
    list $gone [cellname list exists dq] [expr {[lindex $ring 5] <= [lindex $gb 3] - 0.5}]
} -result {0 dq 1}

# Load pairs and their ring
fk::resload rl -dev rppd -w 1 -l 2 -segments 4 -matched
fk::resload rl3 -dev rppd -w 0.5 -l 1.5 -segments 3
fk::resload rlh -dev rppd -w 1 -l 2 -segments 2 -matched -heads
fk::resload rlh3 -dev rppd -w 0.5 -l 1.5 -segments 3 -heads
fk::guardring rl_gr -tap ptap -around {rl} -space 0.5

# Rppd lines of a view
proc rppds {cell} {
    global dir
    set devs {}
    foreach line [split [slurp [file join $dir $cell.spice]] \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u$} \
                $line -> n a b bn w l]} {
            lappend devs [list $n $a $b $bn [expr {$w + 0}] [expr {$l + 0}]]
        }
    }
    return $devs
}

# Bars of a layout in um
proc bars {cell} {
    global dir
    set in 0
    set out {}
    foreach line [split [slurp [file join $dir $cell.mag]] \n] {
        if {[string match "<< *" $line]} {set in [expr {$line eq "<< ppolyres >>"}]; continue}
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend out [lmap v [list $x1 $y1 $x2 $y2] {expr {$v / 100.0}}]
        }
    }
    return [lsort -real -index 0 $out]
}

test rl-spice {rl: A and B each 4 segments in series from p to n, 2 dummies on b, all W 1 L 2} -body {
    rppds rl
} -result {{RA1 pa ma1 b 1.0 2.0} {RA2 ma1 ma2 b 1.0 2.0} {RA3 ma2 ma3 b 1.0 2.0} {RA4 ma3 na b 1.0 2.0} {RB1 pb mb1 b 1.0 2.0} {RB2 mb1 mb2 b 1.0 2.0} {RB3 mb2 mb3 b 1.0 2.0} {RB4 mb3 nb b 1.0 2.0} {RD1 b b b 1.0 2.0} {RD2 b b b 1.0 2.0}}

test rl3-spice {rl3: 3 segments a resistor of W 0.5 L 1.5, no dummies without -matched} -body {
    rppds rl3
} -result {{RA1 pa ma1 b 0.5 1.5} {RA2 ma1 ma2 b 0.5 1.5} {RA3 ma2 na b 0.5 1.5} {RB1 pb mb1 b 0.5 1.5} {RB2 mb1 mb2 b 0.5 1.5} {RB3 mb2 nb b 0.5 1.5}}

test rl-subckt-ports {ports in the order pa na pb nb b} -body {
    regexp -line {^\.subckt rl (.*)$} [slurp [file join $dir rl.spice]] -> p
    set p
} -result {pa na pb nb b}

test rl-pins {every port is a metal2 strap; b is drawn without -matched too} -body {
    list [lsort [lmap p [fk::read_pins rl] {lrange $p 0 1}]] \
        [lsort [lmap p [fk::read_pins rl3] {lrange $p 0 1}]]
} -result {{{b m2} {na m2} {nb m2} {pa m2} {pb m2}} {{b m2} {na m2} {nb m2} {pa m2} {pb m2}}}

test rl-bars {one bar a segment and dummy, each W by L, side by side at one pitch} -body {
    set b [bars rl]
    set sizes [lsort -unique [lmap r $b {format "%.2f %.2f" [expr {[lindex $r 2] - [lindex $r 0]}] [expr {[lindex $r 3] - [lindex $r 1]}]}]]
    set pitch {}
    for {set i 1} {$i < [llength $b]} {incr i} {
        lappend pitch [format %.2f [expr {[lindex $b $i 0] - [lindex $b $i-1 0]}]]
    }
    list [llength $b] $sizes [lsort -unique $pitch]
} -result {10 {{1.00 2.00}} 1.40}

test rl-n-ends {na and nb lie below the row for an even count, above it for an odd count} -body {
    set out {}
    foreach {cell l} {rl 2 rl3 1.5} {
        set pins [fk::read_pins $cell]
        foreach n {pa na nb} {
            set y1 [lindex $pins [lsearch -index 0 $pins $n] 3]
            lappend out [expr {$y1 > $l ? "above" : "below"}]
        }
    }
    set out
} -result {below below below below above above}

test rl-heads-pins {-heads: na and nb one bar wide over a bar each, on one track, pa and pb the whole row} -body {
    set out {}
    foreach cell {rlh rlh3} {
        set pins [fk::read_pins $cell]
        set b [bars $cell]
        lassign [lrange [lsearch -inline -index 0 $pins pa] 2 end] p1 - p2
        lassign [lrange [lsearch -inline -index 0 $pins na] 2 end] a1 ay1 a2
        lassign [lrange [lsearch -inline -index 0 $pins nb] 2 end] b1 by1 b2
        lappend out [format %.2f [expr {$a2 - $a1}]] [format %.2f [expr {$b2 - $b1}]] \
            [expr {$ay1 == $by1}] [expr {$p1 <= [lindex $b 0 0] && $p2 >= [lindex $b end 2]}] \
            [expr {[lsearch -exact -real -index 0 $b $a1] >= 0}] [expr {[lsearch -exact -real -index 0 $b $b1] >= 0}]
    }
    set out
} -result {1.00 1.00 1 1 1 1 0.50 0.50 1 1 1 1}

test rl-heads-ends {-heads: each output pin ends at the bar that ends its resistor} -body {
    set out {}
    foreach cell {rlh rlh3} {
        set pins [fk::read_pins $cell]
        set b [bars $cell]
        foreach pin {na nb} {
            set x1 [lindex [lsearch -inline -index 0 $pins $pin] 2]
            lappend out $pin [lsearch -exact -real -index 0 $b $x1]
        }
    }
    set out
} -result {na 3 nb 4 na 4 nb 5}

test rl-heads-spice {-heads draws the same resistors, named in the view's comment} -body {
    set t [slurp [file join $dir rlh.spice]]
    list [llength [rppds rlh]] [string match "*-matched -heads;*" $t]
} -result {6 1}

test rl-ring {the ring encloses the load pair, its bulk on the ring's port b} -body {
    set t [slurp [file join $dir rl_gr.spice]]
    list [regexp -line {^\.subckt rl_gr pa na pb nb b$} $t] \
        [regexp -line {^Xrl pa na pb nb b rl$} $t] \
        [lsort [lmap p [fk::read_pins rl_gr] {lrange $p 0 1}]]
} -result {1 1 {{b m1} {na m2} {nb m2} {pa m2} {pb m2}}}

cleanupTests
} e]} {
    puts "fk_views.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
