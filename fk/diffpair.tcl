# fk/diffpair.tcl: matched pair in one row

proc fk::_num {opt v {min ""}} {
    if {![string is double -strict $v]} {
        error "$opt $v: not a number"
    }
    if {$min ne "" && $v < $min} {
        error "$opt $v: below $min"
    }
    return $v
}

proc fk::_int {opt v min} {
    if {![string is integer -strict $v] || $v < $min} {
        error "$opt $v: must be an integer of at least $min"
    }
    return $v
}

proc fk::_name {proc name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$proc: NAME '$name' is not a cell name"
    }
}

# Parse "-opt value" pairs against a dict of defaults; an unknown option or a
# missing value is an error naming it. Options named in flags take no value
# and read 1 when given, 0 when not.
proc fk::_opts {proc defaults argv {flags {}}} {
    set o $defaults
    foreach f $flags {dict set o $f 0}
    set known [concat [dict keys $defaults] $flags]
    set i 0
    while {$i < [llength $argv]} {
        set k [lindex $argv $i]
        if {$k ni $known} {
            error "$proc: unknown option $k (options: [join $known {, }])"
        }
        if {$k in $flags} {
            dict set o $k 1
            incr i
            continue
        }
        if {$i + 1 >= [llength $argv]} {
            error "$proc: option $k has no value"
        }
        dict set o $k [lindex $argv [expr {$i + 1}]]
        incr i 2
    }
    dict for {k v} $o {
        if {$v eq "\0required"} {error "$proc: option $k is required"}
    }
    return $o
}

# Device type n or p
proc fk::_type {v} {
    if {$v ni {n p}} {
        error "-type $v: unknown device type, use n or p"
    }
    return $v
}

# Channel length in um, "min" for the kit's least
proc fk::_length {v} {
    if {$v eq "min"} {return $fk::rule::Lmin}
    set l [_num -l $v $fk::rule::Lmin]
    if {abs([snap $l] - $l) > 1e-9} {error "-l $l: not on the 5 nm grid"}
    return $l
}

# Finger width of a device of width w in nf fingers
proc fk::_finger {w nf} {
    set wf [expr {$w / double($nf)}]
    if {abs([snap $wf] - $wf) > 1e-9} {
        error "-w $w / -nf $nf: finger width $wf um is not on the 5 nm grid"
    }
    if {$wf < $fk::rule::wf_min - 1e-9} {
        error "-w $w / -nf $nf: finger width $wf um is below [format %.2f $fk::rule::wf_min] um, the least that holds a contact"
    }
    return $wf
}

# Check the arguments and return what the pair needs to be drawn; draws nothing.
proc fk::diffpair_plan {name argv} {
    _name fk::diffpair $name
    set o [_opts fk::diffpair {-w "\0required" -l min -nf 4 -pattern ABBA -dummies 1 -type n} $argv]
    dict with o {}
    set type [_type ${-type}]
    set w [_num -w ${-w} 0]
    if {$w <= 0} {error "-w $w: must be above 0"}
    set l [_length ${-l}]
    set nf [_int -nf ${-nf} 1]
    set pattern ${-pattern}
    if {$pattern ni {ABBA ABAB AB}} {
        error "-pattern $pattern: unknown, use ABBA, ABAB or AB"
    }
    # Fingers of A in one repeat of the pattern (two for each letter A).
    set per [expr {2 * [regexp -all A $pattern]}]
    if {$nf % 2} {
        error "-nf $nf: odd -nf cannot be drawn with -pattern $pattern (each letter is two fingers around a shared drain)"
    }
    if {$nf % $per} {
        error "-nf $nf: -pattern $pattern needs a multiple of $per fingers a device"
    }
    set dummies [_int -dummies ${-dummies} 1]
    set wf [_finger $w $nf]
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
    set row [mos::row $type $wf $l $fingers 0 0]
    set top [mos::straps $row top {da s db} {} {da db}]
    set bot [mos::straps $row bottom {ga b gb} {A ga B gb D b} {ga gb}]
    foreach net {da s db} {pin $net m2 {*}[dict get $top $net]}
    foreach net {ga b gb} {pin $net m2 {*}[dict get $bot $net]}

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
