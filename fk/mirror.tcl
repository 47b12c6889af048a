# Current mirror in unit devices

# Device letters, reference first
namespace eval fk::mirror {
    variable letters {R A B C E F G H J K}
}

# Unit order along the row
# Split puts the first output's units left of the reference and the second's
# right of it.
proc fk::mirror::order {counts centroid {split 0}} {
    set n [llength $counts]
    if {$split} {
        lassign $counts r a b
        return [concat [lrepeat $a 1] [lrepeat $r 0] [lrepeat $b 2]]
    }
    if {!$centroid} {
        set units {}
        for {set i 0} {$i < $n} {incr i} {
            lappend units {*}[lrepeat [lindex $counts $i] $i]
        }
        return $units
    }

    # Find the centre device
    set odd {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $counts $i] % 2} {lappend odd $i}
    }
    if {[llength $odd] > 1} {
        error "-ratio [join $counts :]: cannot be placed common-centroid in one row, [llength $odd] devices have an odd count of units and only one can take the centre"
    }

    # Spread halves from the centre
    set keyed {}
    for {set i 0} {$i < $n} {incr i} {
        set h [expr {[lindex $counts $i] / 2}]
        for {set k 0} {$k < $h} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $h}] $i]
        }
    }
    set half [lmap x [lsort -real -index 0 $keyed] {lindex $x 1}]

    # Mirror the half
    set units [lreverse $half]
    if {[llength $odd]} {lappend units [lindex $odd 0]}
    lappend units {*}$half
    return $units
}

# Check the arguments, draw nothing
proc fk::mirror_plan {name argv} {
    _name fk::mirror $name
    set o [_opts fk::mirror {-ratio "\0required" -w "\0required" -l min -nf 2 -dummies 1 -type n} $argv {-centroid -split}]
    dict with o {}

    # Ratio in whole units
    set counts [split ${-ratio} :]
    if {[llength $counts] < 2} {
        error "-ratio ${-ratio}: give the reference and at least one output, as R:O\[:O...\]"
    }
    if {[llength $counts] > [llength $fk::mirror::letters]} {
        error "-ratio ${-ratio}: at most [expr {[llength $fk::mirror::letters] - 1}] outputs"
    }
    foreach c $counts {
        if {![string is integer -strict $c] || $c < 1} {
            error "-ratio ${-ratio}: each count must be a whole number of units, at least 1"
        }
    }

    # Split row, one output each side of the reference
    if {${-split} && ${-centroid}} {
        error "-split: cannot be combined with -centroid, give one of them"
    }
    if {${-split} && [llength $counts] != 3} {
        error "-split: needs exactly two outputs, one each side of the reference, not -ratio ${-ratio}"
    }

    # Device and finger sizes
    set type [_type ${-type}]
    set w [_num -w ${-w} 0]
    if {$w <= 0} {error "-w $w: must be above 0"}
    set l [_length ${-l}]
    set nf [_int -nf ${-nf} 2]
    if {$nf % 2} {
        error "-nf $nf: a unit must have an even count of fingers, so that its drains are shared and its ends are the source"
    }
    set dummies [_int -dummies ${-dummies} 1]
    set wf [_finger $w $nf]

    # Finger pattern of the row
    set units [mirror::order $counts ${-centroid} ${-split}]
    set fingers [string repeat D $dummies]
    foreach u $units {
        append fingers [string repeat [lindex $fk::mirror::letters $u] $nf]
    }
    append fingers [string repeat D $dummies]

    # Name the drains
    set drains [list dr]
    set nout [expr {[llength $counts] - 1}]
    for {set i 1} {$i <= $nout} {incr i} {
        lappend drains [expr {$nout == 1 ? "do" : "do$i"}]
    }
    return [dict create name $name type $type w $w l $l nf $nf wf $wf \
        dummies $dummies counts $counts centroid ${-centroid} split ${-split} \
        units $units fingers $fingers drains $drains]
}

proc fk::mirror {name args} {
    set p [mirror_plan $name $args]
    dict with p {}
    namespace upvar ::fk::rule m1_col m1_col M1_b M1_b
    begin $name

    # Row with drain nets renamed
    set row [mos::row $type $wf $l $fingers 0 0]
    set rename [dict create s s]
    set netof [dict create D b]
    foreach d $drains letter [lrange $fk::mirror::letters 0 [llength $drains]-1] {
        dict set rename d[string tolower $letter] $d
        dict set netof $letter g
    }
    set regions {}
    foreach r [dict get $row regions] {
        lassign $r x net
        lappend regions [list $x [dict get $rename $net]]
    }
    dict set row regions $regions

    # Straps above and below
    # In a split row each drain strap ends at its own device.
    set top [mos::straps $row top [concat s $drains] {} $drains [expr {$split ? $drains : {}}]]
    set bot [mos::straps $row bottom {g b} $netof {g}]

    # Tie reference gate to drain
    set xc [expr {[dict get $row xl] - $M1_b - $m1_col / 2.0 - 0.20}]
    lassign [dict get $top dr] rx1 ry1 -> ry2
    lassign [dict get $bot g] gx1 gy1 -> gy2
    set half [expr {$m1_col / 2.0}]
    paint m1 [expr {$xc - $half}] [expr {($gy1 + $gy2) / 2.0}] [expr {$xc + $half}] [expr {($ry1 + $ry2) / 2.0}]
    paint m2 [expr {$xc - 0.15}] $ry1 $rx1 $ry2
    paint m2 [expr {$xc - 0.15}] $gy1 $gx1 $gy2
    via1 $xc [expr {($ry1 + $ry2) / 2.0}]
    via1 $xc [expr {($gy1 + $gy2) / 2.0}]

    # Pins
    foreach net [concat s $drains] {pin $net m2 {*}[dict get $top $net]}
    pin b m2 {*}[dict get $bot b]

    # View lines
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set flags [expr {$centroid ? " -centroid" : ""}][expr {$split ? " -split" : ""}]
    set lines [list "* -ratio [join $counts :] -w $w -l $l -nf $nf -dummies $dummies -type $type$flags; fingers $fingers"]
    foreach d $drains c $counts letter [lrange $fk::mirror::letters 0 [llength $drains]-1] {
        lappend lines "X$letter $d dr s b $model w=[snap [expr {$w * $c}]]u l=[snap $l]u ng=[expr {$nf * $c}]"
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend lines "XD$i s b s b $model w=[snap $wf]u l=[snap $l]u ng=1"
    }
    return [write_views [concat $drains s b] $lines]
}
