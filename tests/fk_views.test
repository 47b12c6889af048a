# run: magic
# The views a proc writes say what its arguments ask for (the fk core issue,
# step 9): the .spice view of the sample pair dp_clk holds the device count,
# W, L and fingers asked for; a second size point (p-type, long, AB pattern)
# likewise; the .pins view holds every port on metal2; the ring's .spice view
# encloses the pair with its bulk on the ring's port.
if {[catch {
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] fk]
package require fukuro

set dir [file join [pwd] build test views]
file delete -force $dir
file mkdir $dir
fk::config -out $dir

proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}

# Device lines of a .spice view: {name d g s b model w l ng}.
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

cleanupTests
} e]} {
    puts "fk_views.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
