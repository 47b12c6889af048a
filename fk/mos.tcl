# Row of MOS fingers

namespace eval fk::mos {}

# Region nets of a pattern
proc fk::mos::regions {fingers} {
    if {![regexp {^[A-Z]+$} $fingers]} {
        error "fk::mos: pattern '$fingers' must be capital letters, one a finger"
    }
    set n [string length $fingers]
    set r [lrepeat [expr {$n + 1}] s]

    # Name the drains of each run
    set i 0
    while {$i < $n} {
        set c [string index $fingers $i]
        set j $i
        while {$j + 1 < $n && [string index $fingers [expr {$j + 1}]] eq $c} {incr j}
        set k [expr {$j - $i + 1}]
        if {$c ne "D"} {
            if {$k % 2} {
                error "fk::mos: pattern '$fingers' has a run of $k fingers of $c: a run must be even, so that its drains are shared and its ends are the source"
            }
            for {set m 1} {$m < $k} {incr m 2} {
                lset r [expr {$i + $m}] d[string tolower $c]
            }
        }
        set i [expr {$j + 1}]
    }
    return $r
}

# Draw one row
proc fk::mos::row {type wf l fingers x0 y0} {
    namespace upvar ::fk::rule sd_in sd_in sd_end sd_end Cnt_c Cnt_c Cnt_a Cnt_a \
        Cnt_f Cnt_f Cnt_e Cnt_e Cnt_d Cnt_d Gat_c Gat_c poly_head poly_head \
        m1_col m1_col M1_c1 M1_c1 NW_c NW_c
    set nets [regions $fingers]
    set n [string length $fingers]

    # Diffusion, NWell for p
    if {$type eq "n"} {
        set diff ndiff; set dc ndc
    } else {
        set diff pdiff; set dc pdc
    }
    set len [expr {2 * $sd_end + $n * $l + ($n - 1) * $sd_in}]
    set xl $x0
    set xr [expr {$x0 + $len}]
    set ytop [expr {$y0 + $wf}]
    ::fk::paint $diff $xl $y0 $xr $ytop
    if {$type eq "p"} {
        ::fk::paint nwell [expr {$xl - $NW_c}] [expr {$y0 - $NW_c}] \
            [expr {$xr + $NW_c}] [expr {$ytop + $NW_c}]
    }

    # Gate contact below the Activ
    # Set the contact 0.16 um below where Cnt.e alone puts it, so that its
    # metal1 pad ends 0.27 um below the columns' metal1 (M1.b asks 0.18 um)
    # and pads and columns alternate at half the gate pitch.
    set pc_top [expr {$y0 - $Cnt_e - 0.16}]
    set pc_bot [expr {$pc_top - $Cnt_a}]
    set head_top [expr {$pc_top + $Cnt_d}]
    set head_bot [expr {$pc_bot - $Cnt_d}]
    set hw [expr {max($l, $poly_head) / 2.0}]
    set ycap [expr {$ytop + $Gat_c}]
    set ypad [expr {$pc_bot - $M1_c1}]
    set c [expr {$m1_col / 2.0}]

    # Regions and gates, left to right
    set gates {}
    set regs {}
    for {set i 0} {$i <= $n} {incr i} {
        # Contact column of a region
        if {$i == 0} {
            set xc [expr {$xl + $Cnt_c + $Cnt_a / 2.0}]
        } else {
            set xc [expr {$xl + $sd_end + $i * $l + ($i - 1) * $sd_in + $Cnt_f + $Cnt_a / 2.0}]
        }
        ::fk::paint $dc [expr {$xc - $Cnt_a / 2.0}] [expr {$y0 + $Cnt_c}] \
            [expr {$xc + $Cnt_a / 2.0}] [expr {$ytop - $Cnt_c}]
        ::fk::paint m1 [expr {$xc - $c}] [expr {$y0 + $Cnt_c - $M1_c1}] \
            [expr {$xc + $c}] [expr {$ytop - $Cnt_c + $M1_c1}]
        lappend regs [list [::fk::snap $xc] [lindex $nets $i]]
        if {$i == $n} break
        # Gate with its contact
        set xg [expr {$xl + $sd_end + $i * ($l + $sd_in)}]
        set gc [expr {$xg + $l / 2.0}]
        ::fk::paint poly $xg $head_top [expr {$xg + $l}] $ycap
        ::fk::paint poly [expr {$gc - $hw}] $head_bot [expr {$gc + $hw}] $head_top
        ::fk::paint pc [expr {$gc - $Cnt_a / 2.0}] $pc_bot [expr {$gc + $Cnt_a / 2.0}] $pc_top
        ::fk::paint m1 [expr {$gc - $c}] $ypad [expr {$gc + $c}] [expr {$pc_top + $M1_c1}]
        lappend gates [list [::fk::snap $gc] [string index $fingers $i]]
    }
    return [dict create regions $regs gates $gates xl $xl xr $xr y0 $y0 \
        ytop $ytop ypad $ypad ycap $ycap]
}

# Straps and columns on one side
# The straps of the nets in ENDS end at their own outer columns, past the
# via1 pads, in place of running the whole row.
proc fk::mos::straps {row side order netof full {ends {}}} {
    namespace upvar ::fk::rule m2_strap h m2_gap g m1_col m1_col v1_area v1_area V1_c1 V1_c1
    set c [expr {$m1_col / 2.0}]
    set xl [expr {[dict get $row xl] - 0.10}]
    set xr [expr {[dict get $row xr] + 0.10}]

    # Columns from regions or gates
    if {$side eq "top"} {
        set cols [dict get $row regions]
        set from [expr {[dict get $row ytop] - 0.10}]
    } else {
        set cols {}
        foreach gt [dict get $row gates] {
            lassign $gt x letter
            if {![dict exists $netof $letter]} {
                error "fk::mos: no gate net for finger $letter"
            }
            lappend cols [list $x [dict get $netof $letter]]
        }
        set from [expr {[dict get $row ypad] + 0.10}]
    }
    foreach col $cols {
        lassign $col x net
        if {[lsearch -exact $order $net] < 0} {
            error "fk::mos: no $side strap for net $net"
        }
    }

    # Straps from the row outward
    set pad [expr {$v1_area / 2.0 + $V1_c1}]
    set straps [dict create]
    set k 0
    foreach net $order {
        if {$side eq "top"} {
            set y1 [expr {[dict get $row ycap] + $g + $k * ($h + $g)}]
            set y2 [expr {$y1 + $h}]
        } else {
            set y2 [expr {[dict get $row ypad] - $g - $k * ($h + $g)}]
            set y1 [expr {$y2 - $h}]
        }
        set x1 $xl
        set x2 $xr
        if {[lsearch -exact $ends $net] >= 0} {
            set xs {}
            foreach col $cols {
                if {[lindex $col 1] eq $net} {lappend xs [lindex $col 0]}
            }
            if {![llength $xs]} {error "fk::mos: no $side column for net $net"}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        }
        ::fk::paint m2 $x1 $y1 $x2 $y2
        dict set straps $net [list [::fk::snap $x1] [::fk::snap $y1] [::fk::snap $x2] [::fk::snap $y2]]
        incr k
    }

    # Run the columns of nets in full out to the outermost strap, so that
    # matched nets cross the same straps.
    set outer [dict get $straps [lindex $order end]]
    foreach col $cols {
        lassign $col x net
        set own [dict get $straps $net]
        set reach [expr {[lsearch $full $net] >= 0 ? $outer : $own}]
        if {$side eq "top"} {
            set to [lindex $reach 3]
        } else {
            set to [lindex $reach 1]
        }
        ::fk::paint m1 [expr {$x - $c}] $from [expr {$x + $c}] $to
        ::fk::via1 $x [expr {([lindex $own 1] + [lindex $own 3]) / 2.0}]
    }
    return $straps
}
