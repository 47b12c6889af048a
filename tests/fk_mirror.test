# run: magic
# fk::mirror refusals, order and views
if {[catch {
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] fk]
package require fukuro

set tmp [file join [pwd] build test mirror]
file delete -force $tmp
file mkdir $tmp

# Read a file
proc slurp {path} {set f [open $path]; set t [read $f]; close $f; return $t}

# Run one call in an empty folder
proc refused {args} {
    global tmp
    set dir [file join $tmp [incr ::n]]
    file mkdir $dir
    fk::config -out $dir
    set rc [catch {{*}$args} msg]
    set files [glob -nocomplain -tails -directory $dir *]
    if {!$rc} {return [list "NO ERROR" $files]}
    return [list $msg $files]
}
set n 0

test mirror-refuse-two-odd {1:3 common-centroid has two odd counts and names -ratio} -body {
    lassign [refused fk::mirror m1 -ratio 1:3 -w 2 -centroid] msg files
    list [string match "-ratio 1:3: cannot be placed common-centroid*" $msg] $files
} -result {1 {}}

test mirror-refuse-three-odd {1:1:1 common-centroid names -ratio} -body {
    lassign [refused fk::mirror m1 -ratio 1:1:1 -w 2 -centroid] msg files
    list [string match "-ratio 1:1:1: cannot be placed*" $msg] $files
} -result {1 {}}

test mirror-refuse-one-count {a ratio without an output names -ratio} -body {
    lassign [refused fk::mirror m1 -ratio 4 -w 2] msg files
    list [string match "-ratio 4:*" $msg] $files
} -result {1 {}}

test mirror-refuse-zero {a count of 0 names -ratio} -body {
    lassign [refused fk::mirror m1 -ratio 1:0 -w 2] msg files
    list [string match "-ratio 1:0:*whole number*" $msg] $files
} -result {1 {}}

test mirror-refuse-garbled {a count that is not a number names -ratio} -body {
    lassign [refused fk::mirror m1 -ratio 1:x -w 2] msg files
    list [string match "-ratio 1:x:*" $msg] $files
} -result {1 {}}

test mirror-refuse-odd-nf {an odd -nf names -nf} -body {
    lassign [refused fk::mirror m1 -ratio 1:4 -w 3 -nf 3] msg files
    list [string match "-nf 3*even*" $msg] $files
} -result {1 {}}

test mirror-refuse-no-dummies {-dummies 0 names -dummies} -body {
    lassign [refused fk::mirror m1 -ratio 1:4 -w 2 -dummies 0] msg files
    list [string match "-dummies 0*" $msg] $files
} -result {1 {}}

test mirror-refuse-narrow {a finger too narrow for a contact names -w} -body {
    lassign [refused fk::mirror m1 -ratio 1:4 -w 0.4 -nf 2] msg files
    list [string match "-w 0.4*" $msg] $files
} -result {1 {}}

test mirror-refuse-flag-value {-centroid takes no value, so its value reads as an unknown option} -body {
    lassign [refused fk::mirror m1 -ratio 1:4 -w 2 -centroid yes] msg files
    list [string match "*unknown option yes*" $msg] $files
} -result {1 {}}

test mirror-order-1-4 {1:4 common-centroid puts the reference in the middle} -body {
    fk::mirror::order {1 4} 1
} -result {1 1 0 1 1}

test mirror-order-1-2-2 {1:2:2 common-centroid mirrors each output about the reference} -body {
    fk::mirror::order {1 2 2} 1
} -result {2 1 0 1 2}

test mirror-order-2-1 {2:1 puts the odd output in the middle} -body {
    fk::mirror::order {2 1} 1
} -result {0 1 0}

test mirror-order-plain {without -centroid the units follow the ratio's order} -body {
    fk::mirror::order {1 3} 0
} -result {0 1 1 1}

test mirror-order-split {1:2:3 split puts the first output left of the reference, the second right} -body {
    fk::mirror::order {1 2 3} 0 1
} -result {1 1 0 2 2 2}

test mirror-refuse-split-centroid {-split with -centroid names -split} -body {
    lassign [refused fk::mirror m1 -ratio 1:4:4 -w 2 -split -centroid] msg files
    list [string match "-split: cannot be combined with -centroid*" $msg] $files
} -result {1 {}}

test mirror-refuse-split-one-output {-split with one output names -split} -body {
    lassign [refused fk::mirror m1 -ratio 1:4 -w 2 -split] msg files
    list [string match "-split: needs exactly two outputs*" $msg] $files
} -result {1 {}}

test mirror-refuse-split-three-outputs {-split with three outputs names -split} -body {
    lassign [refused fk::mirror m1 -ratio 1:2:2:2 -w 2 -split] msg files
    list [string match "-split: needs exactly two outputs*" $msg] $files
} -result {1 {}}

# Sample and three-output views
set dir [file join $tmp views]
file mkdir $dir
fk::config -out $dir
fk::mirror tail -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
fk::mirror bias -ratio 2:2:2 -w 1 -l 0.5 -nf 2 -dummies 2 -type p -centroid
fk::mirror halves -ratio 1:2:2 -w 2 -l 0.3 -nf 2 -dummies 1 -split

# Return a pin's box
proc box {cell name} {
    lrange [lsearch -inline -exact -index 0 [fk::read_pins $cell] $name] 2 end
}

test mirror-spice {1:4: reference of one unit, output of four, two dummies} -body {
    lsearch -all -inline -regexp [split [slurp [file join $dir tail.spice]] \n] {^X}
} -result {{XR dr dr s b sg13_lv_nmos w=2.000u l=0.300u ng=2} {XA do dr s b sg13_lv_nmos w=8.000u l=0.300u ng=8} {XD1 s b s b sg13_lv_nmos w=1.000u l=0.300u ng=1} {XD2 s b s b sg13_lv_nmos w=1.000u l=0.300u ng=1}}

test mirror-pattern {1:4 row reads D AAAA RR AAAA D} -body {
    regexp {fingers (\S+)} [slurp [file join $dir tail.spice]] -> f
    set f
} -result DAAAARRAAAAD

test mirror-pins {every port is a metal2 strap} -body {
    lsort [lmap p [fk::read_pins tail] {lrange $p 0 1}]
} -result {{b m2} {do m2} {dr m2} {s m2}}

test mirror-three-outputs {2:2:2 p-type: ports dr do1 do2 s b, four dummies} -body {
    set t [slurp [file join $dir bias.spice]]
    list [regexp -line {^\.subckt bias dr do1 do2 s b$} $t] \
        [regexp -all -line {^XD\d s b s b sg13_lv_pmos} $t] \
        [regexp -line {^XB do2 dr s b sg13_lv_pmos w=2.000u l=0.500u ng=4$} $t]
} -result {1 4 1}

test mirror-split-pattern {1:2:2 split reads D AAAA RR BBBB D} -body {
    regexp {fingers (\S+)} [slurp [file join $dir halves.spice]] -> f
    list $f [string match "* -split;*" [slurp [file join $dir halves.spice]]]
} -result {DAAAARRBBBBD 1}

test mirror-split-straps {each drain strap ends past its own columns, the source runs the row} -body {
    lassign [box halves do1] a1 - a2
    lassign [box halves do2] b1 - b2
    lassign [box halves dr] r1 - r2
    lassign [box halves s] s1 - s2
    # The left output ends before the reference, the right starts after it
    list [expr {$a2 < $r1}] [expr {$r2 < $b1}] [expr {$s1 <= $a1 && $s2 >= $b2}] \
        [expr {$a1 > $s1 + 0.5}] [expr {$b2 < $s2 - 0.5}]
} -result {1 1 1 1 1}

test mirror-unsplit-straps {without -split every drain strap runs the whole row} -body {
    lassign [box tail do] a1 - a2
    lassign [box tail s] s1 - s2
    list [expr {$a1 == $s1}] [expr {$a2 == $s2}]
} -result {1 1}

cleanupTests
} e]} {
    puts "fk_mirror.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
