# Matched pair in one row

# Check the arguments, draw nothing
proc fk::diffpair_plan {name argv} {
    _name fk::diffpair $name
    set o [_opts fk::diffpair {-w "\0required" -l min -nf 4 -pattern ABBA -dummies 1 -type n} $argv]
    dict with o {}

    # Device size
    set type [_type ${-type}]
    set w [_num -w ${-w} 0]
    if {$w <= 0} {error "-w $w: must be above 0"}
    set l [_length ${-l}]
    set nf [_int -nf ${-nf} 1]

    # Pattern and finger count
    set pattern ${-pattern}
    if {$pattern ni {ABBA ABAB AB}} {
        error "-pattern $pattern: unknown, use ABBA, ABAB or AB"
    }
    set per [expr {2 * [regexp -all A $pattern]}]
    if {$nf % 2} {
        error "-nf $nf: odd -nf cannot be drawn with -pattern $pattern (each letter is two fingers around a shared drain)"
    }
    if {$nf % $per} {
        error "-nf $nf: -pattern $pattern needs a multiple of $per fingers a device"
    }
    set dummies [_int -dummies ${-dummies} 1]
    set wf [_finger $w $nf]

    # Spell out the row
    set unit ""
    foreach ch [split $pattern ""] {append unit $ch$ch}
    set fingers [string repeat D $dummies][string repeat $unit [expr {$nf / $per}]][string repeat D $dummies]
    return [dict create name $name type $type w $w l $l nf $nf wf $wf \
        dummies $dummies pattern $pattern fingers $fingers]
}

proc fk::diffpair {name args} {
    set p [diffpair_plan $name $args]
    dict with p {}
    begin $name

    # Row, straps and pins
    set row [mos::row $type $wf $l $fingers 0 0]
    set top [mos::straps $row top {da s db} {} {da db}]
    set bot [mos::straps $row bottom {ga b gb} {A ga B gb D b} {ga gb}]
    foreach net {da s db} {pin $net m2 {*}[dict get $top $net]}
    foreach net {ga b gb} {pin $net m2 {*}[dict get $bot $net]}

    # View lines
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set u [list w=[snap $w]u l=[snap $l]u]
    set lines [list \
        "* -w $w -l $l -nf $nf -pattern $pattern -dummies $dummies -type $type; fingers $fingers" \
        "XA da ga s b $model [join $u] ng=$nf" \
        "XB db gb s b $model [join $u] ng=$nf"]
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend lines "XD$i s b s b $model w=[snap $wf]u l=[snap $l]u ng=1"
    }
    return [write_views {da db ga gb s b} $lines]
}
