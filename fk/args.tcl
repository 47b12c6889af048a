# Option checks

# Check a number
proc fk::_num {opt v {min ""}} {
    if {![string is double -strict $v]} {
        error "$opt $v: not a number"
    }
    if {$min ne "" && $v < $min} {
        error "$opt $v: below $min"
    }
    return $v
}

# Check a whole count
proc fk::_int {opt v min} {
    if {![string is integer -strict $v] || $v < $min} {
        error "$opt $v: must be an integer of at least $min"
    }
    return $v
}

# Check a cell name
proc fk::_name {proc name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$proc: NAME '$name' is not a cell name"
    }
}

# Parse option pairs against defaults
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

    # Refuse a required option left out
    dict for {k v} $o {
        if {$v eq "\0required"} {error "$proc: option $k is required"}
    }
    return $o
}

# Check the device type
proc fk::_type {v} {
    if {$v ni {n p}} {
        error "-type $v: unknown device type, use n or p"
    }
    return $v
}

# Check the channel length
proc fk::_length {v} {
    if {$v eq "min"} {return $fk::rule::Lmin}
    set l [_num -l $v $fk::rule::Lmin]
    if {abs([snap $l] - $l) > 1e-9} {error "-l $l: not on the 5 nm grid"}
    return $l
}

# Check the finger width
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
