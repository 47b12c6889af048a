# Matched rppd load pair

# Check the arguments, draw nothing
proc fk::resload_plan {name argv} {
    _name fk::resload $name
    set o [_opts fk::resload {-dev rppd -w "\0required" -l "\0required" -segments "\0required"} \
        $argv {-matched -heads}]
    dict with o {}

    # Device and bar size
    if {${-dev} ne "rppd"} {
        error "-dev ${-dev}: unknown device, only rppd"
    }
    set w [_num -w ${-w}]
    set l [_num -l ${-l}]
    foreach {opt v} [list -w $w -l $l] {
        if {abs([snap $v] - $v) > 1e-9} {error "$opt $v: not on the 5 nm grid"}
    }
    if {$w < $fk::rule::Rppd_a - 1e-9} {
        error "-w $w: below [format %.2f $fk::rule::Rppd_a] um, the kit's minimum rppd width (Rppd.a)"
    }
    if {$l < $fk::rule::Rppd_e - 1e-9} {
        error "-l $l: below [format %.2f $fk::rule::Rppd_e] um, the kit's minimum rppd length (Rppd.e)"
    }

    # Spell out the bars
    set n [_int -segments ${-segments} 1]
    set bars [string repeat AB $n]
    if {${-matched}} {set bars D${bars}D}
    return [dict create name $name dev ${-dev} w $w l $l segments $n \
        matched ${-matched} head_pins ${-heads} bars $bars]
}

# Nets at the ends of a segment. Segment k joins segment k+1 above the row
# for odd k and below it for even k.
proc fk::resload_ends {x k n} {
    set prev [expr {$k == 1 ? "p$x" : "m$x[expr {$k - 1}]"}]
    set next [expr {$k == $n ? "n$x" : "m$x$k"}]
    return [list $prev $next]
}

proc fk::resload {name args} {
    set p [resload_plan $name $args]
    dict with p {}
    namespace upvar ::fk::rule rppd_head head rppd_space space rppd_edge edge \
        Rppd_c Rppd_c Cnt_a Cnt_a Cnt_d Cnt_d M1_c1 M1_c1 m1_col m1_col \
        m2_strap h m2_gap g v1_area v1_area V1_c1 V1_c1
    begin $name
    set pitch [expr {$w + $space}]
    set c [expr {$m1_col / 2.0}]

    # Bars with heads and contacts
    set heads {}
    set count [dict create A 0 B 0]
    set i 0
    foreach ch [split $bars ""] {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $w}]
        paint poly $x1 [expr {-$head}] $x2 0
        paint poly $x1 $l $x2 [expr {$l + $head}]
        paint pres $x1 0 $x2 $l
        foreach yc [list [expr {-$Rppd_c - $Cnt_a}] [expr {$l + $Rppd_c}]] {
            paint pc [expr {$x1 + $Cnt_d}] $yc [expr {$x2 - $Cnt_d}] [expr {$yc + $Cnt_a}]
            paint m1 [expr {$x1 + $Cnt_d - $M1_c1}] [expr {$yc - $M1_c1}] \
                [expr {$x2 - $Cnt_d + $M1_c1}] [expr {$yc + $Cnt_a + $M1_c1}]
        }
        if {$ch eq "D"} {
            set nets {b b}
        } else {
            dict incr count $ch
            set k [dict get $count $ch]
            set nets [resload_ends [string tolower $ch] $k $segments]
            if {$k % 2 == 0} {set nets [lreverse $nets]}
        }
        lappend heads [list [expr {($x1 + $x2) / 2.0}] $ch {*}$nets]
        incr i
    }
    set xl [expr {-$edge}]
    set xr [expr {($i - 1) * $pitch + $w + $edge}]

    # Tracks from the row outward
    set jumps {top {} bottom {}}
    foreach hd $heads {
        lassign $hd x ch bottom top
        foreach side {bottom top} net [list $bottom $top] {
            if {[string match m* $net] && $net ni [dict get $jumps $side]} {
                dict lappend jumps $side $net
            }
        }
    }
    set tracks {top {} bottom {}}
    foreach side {top bottom} {
        foreach x {a b} {
            set nets [lsearch -all -inline [dict get $jumps $side] m$x*]
            if {[llength $nets]} {dict lappend tracks $side $nets}
        }
    }
    # Give the outputs one shared track when their pins end at the heads
    set nside [expr {$segments % 2 ? "top" : "bottom"}]
    dict lappend tracks bottom pa pb
    if {$head_pins} {
        dict lappend tracks $nside [list na nb]
    } else {
        dict lappend tracks $nside na nb
    }
    dict lappend tracks bottom b

    # Place the tracks
    set box [dict create]
    set outer [dict create]
    foreach side {top bottom} {
        set k 0
        foreach nets [dict get $tracks $side] {
            if {$side eq "top"} {
                set y1 [expr {$l + $head + $g + $k * ($h + $g)}]
            } else {
                set y1 [expr {-$head - $g - $k * ($h + $g) - $h}]
            }
            foreach net $nets {dict set box $net [list $side $y1 [expr {$y1 + $h}]]}
            if {$nets ne "b"} {dict set outer $side [list $y1 [expr {$y1 + $h}]]}
            incr k
        }
    }

    # Columns from the heads
    # Run every signal column out to the outermost signal track of its side,
    # so that the columns of A and B cross the same tracks.
    set xs [dict create]
    foreach hd $heads {
        lassign $hd x ch bottom top
        if {$ch eq "D"} {
            # Tie the dummy's heads
            paint m1 [expr {$x - $c}] [expr {-$Rppd_c - $Cnt_a}] [expr {$x + $c}] [expr {$l + $Rppd_c + $Cnt_a}]
        }
        foreach side {bottom top} net [list $bottom $top] {
            if {$ch eq "D" && $side eq "top"} continue
            lassign [lrange [dict get $box $net] 1 2] y1 y2
            set reach [expr {$net eq "b" ? [list $y1 $y2] : [dict get $outer $side]}]
            if {$side eq "top"} {
                paint m1 [expr {$x - $c}] [expr {$l + $Rppd_c}] [expr {$x + $c}] [lindex $reach 1]
            } else {
                paint m1 [expr {$x - $c}] [lindex $reach 0] [expr {$x + $c}] [expr {-$Rppd_c}]
            }
            via1 $x [expr {($y1 + $y2) / 2.0}]
            dict lappend xs $net $x
        }
    }

    # Jumpers and port straps
    set e [expr {$v1_area / 2.0 + $V1_c1}]
    dict for {net where} $box {
        lassign $where side y1 y2
        if {[string match m* $net]} {
            set x [lsort -real [dict get $xs $net]]
            paint m2 [expr {[lindex $x 0] - $e}] $y1 [expr {[lindex $x end] + $e}] $y2
        } elseif {$head_pins && $net in {na nb}} {
            # End the output pin at its head, one bar wide
            set x [dict get $xs $net]
            paint m2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
            pin $net m2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
        } else {
            paint m2 $xl $y1 $xr $y2
            pin $net m2 $xl $y1 $xr $y2
        }
    }

    # View lines
    set u "w=[snap $w]u l=[snap $l]u"
    set flag [expr {$matched ? " -matched" : ""}][expr {$head_pins ? " -heads" : ""}]
    set lines [list "* -dev $dev -w $w -l $l -segments $segments$flag; bars $bars"]
    foreach ch {A B} {
        set x [string tolower $ch]
        for {set k 1} {$k <= $segments} {incr k} {
            lappend lines "XR$ch$k [join [resload_ends $x $k $segments]] b rppd $u"
        }
    }
    if {$matched} {
        lappend lines "XRD1 b b b rppd $u" "XRD2 b b b rppd $u"
    }
    return [write_views {pa na pb nb b} $lines]
}
