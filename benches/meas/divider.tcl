# Divider bench measurements

# Crossing detector and window of the locked division rule
set divider_hysteresis 0.010
set divider_settle_edges 16
set divider_window_edges 48
set divider_window_outputs 24
set divider_number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Read a data file into columns
# Returns a dict from column name to its list of numbers. Refuse nan and inf,
# which ngspice prints for a failed value, as any other word.
proc read_columns {path} {
    global divider_number
    set name [file tail $path]
    if {![file isfile $path]} {error "$name is missing"}
    set f [open $path]
    set text [read $f]
    close $f

    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue

        # Take the header
        if {![llength $names]} {
            foreach field $fields {
                if {[regexp $divider_number $field]} {
                    error "$name has no header line of column names (line $line_number starts with numbers)"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$name names a column twice in its header"
            }
            set names $fields
            foreach column $names {set values($column) {}}
            continue
        }

        # Check and store one row
        if {[llength $fields] != [llength $names]} {
            error "$name line $line_number has [llength $fields] fields, the header names [llength $names] columns"
        }
        foreach column $names field $fields {
            if {![regexp $divider_number $field]} {
                error "$name line $line_number column $column holds '$field', not a number"
            }
            lappend values($column) $field
        }
        incr rows
    }

    if {![llength $names]} {error "$name is empty"}
    if {$rows < 2} {error "$name holds $rows data rows, at least 2 are needed"}

    # Check that time increases
    if {[info exists values(time)]} {
        set previous ""
        set row 0
        foreach t $values(time) {
            incr row
            if {$previous ne "" && $t <= $previous} {
                error "$name data row $row does not advance in time"
            }
            set previous $t
        }
    }
    return [array get values]
}

# Pick columns by name
proc pick_columns {data path names} {
    set result {}
    foreach name $names {
        if {![dict exists $data $name]} {error "[file tail $path] has no column $name"}
        lappend result [dict get $data $name]
    }
    return $result
}

# Find rising crossings with hysteresis
# A crossing counts when the signal goes from below -h to above +h. Its time is
# the interpolated zero crossing last before the signal exceeds +h.
proc rising_crossings {times values {hysteresis ""}} {
    global divider_hysteresis
    if {$hysteresis eq ""} {set hysteresis $divider_hysteresis}
    set low [expr {-$hysteresis}]
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set armed [expr {$v0 < $low}]
    set zero ""
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$armed} {
            if {$v0 <= 0 && $v > 0} {
                set zero [expr {$t0 - $v0 * ($t - $t0) / ($v - $v0)}]
            }
            if {$v > $hysteresis} {
                lappend edges $zero
                set armed 0
            }
        } elseif {$v < $low} {
            set armed 1
        }
        set t0 $t
        set v0 $v
    }
    return $edges
}

# Find the settled window
# Returns the times of input edges 16 and 64.
proc settled_window {tin} {
    global divider_settle_edges divider_window_edges
    set last [expr {$divider_settle_edges + $divider_window_edges}]
    if {[llength $tin] <= $last} {
        error "the run ends after [llength $tin] input edges, before input edge $last closes the window"
    }
    return [list [lindex $tin $divider_settle_edges] [lindex $tin $last]]
}

# Check the division of one output
# Returns a dict of ratio (0 on a failure), reason (empty on a pass), start
# (j0), inputs and outputs (edges in the window) and spread (ps).
proc division_check {tin tout} {
    global divider_settle_edges divider_window_edges divider_window_outputs
    set result [dict create ratio 0 reason "" start "" inputs "" outputs "" spread ""]
    set settle $divider_settle_edges
    set span $divider_window_edges
    set needed $divider_window_outputs

    # Find the settled start
    if {[llength $tin] <= $settle} {
        dict set result reason "only [llength $tin] input edges, settling takes $settle"
        return $result
    }
    set settled [lindex $tin $settle]
    set k0 -1
    foreach t $tout {
        incr k0
        if {$t >= $settled} break
    }
    if {![llength $tout] || [lindex $tout $k0] < $settled} {
        dict set result reason "no output edge after input edge $settle"
        return $result
    }
    set first [lindex $tout $k0]
    set j0 $settle
    while {$j0 + 1 < [llength $tin] && [lindex $tin [expr {$j0 + 1}]] <= $first} {incr j0}
    dict set result start $j0

    # Count edges in the window
    if {$j0 + $span >= [llength $tin]} {
        dict set result reason "the run ends after [llength $tin] input edges, before input edge [expr {$j0 + $span}] closes the window"
        return $result
    }
    set begin [lindex $tin $j0]
    set end [lindex $tin [expr {$j0 + $span}]]
    set inputs 0
    foreach t $tin {
        if {$t >= $begin && $t < $end} {incr inputs}
    }
    set outputs 0
    foreach t $tout {
        if {$t >= $begin && $t < $end} {incr outputs}
    }
    dict set result inputs $inputs
    dict set result outputs $outputs
    if {[llength $tout] - $k0 < $needed} {
        dict set result reason "only [expr {[llength $tout] - $k0}] output edges after settling, $needed needed"
        return $result
    }

    # Check the fixed pairing
    # Delays are taken as they are: a reduction modulo the input period would
    # hide a slipped toggle.
    set period [expr {($end - $begin) / $span}]
    set bound [expr {$period / 8.0}]
    set d0 [expr {$first - $begin}]
    set low $d0
    set high $d0
    set failed ""
    for {set k 0} {$k < $needed} {incr k} {
        set delay [expr {[lindex $tout [expr {$k0 + $k}]] - [lindex $tin [expr {$j0 + 2 * $k}]]}]
        if {$delay < $low} {set low $delay}
        if {$delay > $high} {set high $delay}
        if {$failed eq "" && abs($delay - $d0) > $bound} {
            set failed [format "output edge %d lies %.1f ps off edge 0, past the %.1f ps bound" \
                $k [expr {($delay - $d0) * 1e12}] [expr {$bound * 1e12}]]
        }
    }
    dict set result spread [expr {($high - $low) * 1e12}]
    if {$failed ne ""} {
        dict set result reason $failed
        return $result
    }
    if {!$outputs} {
        dict set result reason "no output edge in the window"
        return $result
    }
    dict set result ratio [expr {double($inputs) / $outputs}]
    return $result
}

# Pick the worse ratio
proc worse_ratio {a b} {
    if {$a == 0 || $b == 0} {return 0}
    if {abs($b - 2.0) > abs($a - 2.0)} {return $b}
    return $a
}

# Measure peak to peak in a window
proc window_swing {times values begin end} {
    set low ""
    set high ""
    foreach t $times v $values {
        if {$t < $begin} continue
        if {$t > $end} break
        if {$low eq "" || $v < $low} {set low $v}
        if {$high eq "" || $v > $high} {set high $v}
    }
    if {$low eq ""} {error "no sample in the window"}
    return [expr {$high - $low}]
}

# Average over a window
# Integrate the straight lines between samples, cut at the window's ends, so
# that uneven time steps weigh right.
proc window_mean {times values begin end} {
    if {$begin < [lindex $times 0] || $end > [lindex $times end] || $end <= $begin} {
        error "the window lies outside the data"
    }
    set area 0.0
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $times $i]
        if {$tb <= $begin} continue
        set ta [lindex $times [expr {$i - 1}]]
        if {$ta >= $end} break
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set lo [expr {max($ta, $begin)}]
        set hi [expr {min($tb, $end)}]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set vlo [expr {$va + $slope * ($lo - $ta)}]
        set vhi [expr {$va + $slope * ($hi - $ta)}]
        set area [expr {$area + ($hi - $lo) * ($vlo + $vhi) / 2.0}]
    }
    return [expr {$area / ($end - $begin)}]
}

# Measure the division ratio
proc measure_divide {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk iout qout}] times clk iout qout
    set tin [rising_crossings $times $clk]
    set ratio ""
    set notes {}
    foreach output {I Q} values [list $iout $qout] {
        set check [division_check $tin [rising_crossings $times $values]]
        set r [dict get $check ratio]
        set ratio [expr {$ratio eq "" ? $r : [worse_ratio $ratio $r]}]

        # Describe the window
        set window ""
        if {[dict get $check inputs] ne ""} {
            set window "window from input edge [dict get $check start], [dict get $check inputs] input and [dict get $check outputs] output edges"
            if {[dict get $check spread] ne ""} {
                append window [format ", delay spread %.1f ps" [dict get $check spread]]
            }
        }
        if {[dict get $check reason] eq ""} {
            lappend notes "$output ok ($window)."
        } elseif {$window ne ""} {
            lappend notes "$output fails, [dict get $check reason] ($window)."
        } else {
            lappend notes "$output fails, [dict get $check reason]."
        }
    }
    set value 0
    if {$ratio != 0} {set value [format %.4f $ratio]}
    return [list $value "[llength $tin] input edges. [join $notes { }]"]
}

# Measure the swing
proc measure_swing {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk iout qout}] times clk iout qout
    lassign [settled_window [rising_crossings $times $clk]] begin end
    set swing_i [expr {1000.0 * [window_swing $times $iout $begin $end]}]
    set swing_q [expr {1000.0 * [window_swing $times $qout $begin $end]}]
    set note [format "I %.1f mVpp, Q %.1f mVpp over input edges 16 to 64 (%.3f to %.3f ns)" \
        $swing_i $swing_q [expr {$begin * 1e9}] [expr {$end * 1e9}]]
    return [list [format %.1f [expr {min($swing_i, $swing_q)}]] $note]
}

# Measure the supply current
proc measure_idd {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk isupply}] times clk isupply
    lassign [settled_window [rising_crossings $times $clk]] begin end
    set mean [expr {1e6 * [window_mean $times $isupply $begin $end]}]
    set note [format "mean of isupply over input edges 16 to 64 (%.3f to %.3f ns)" \
        [expr {$begin * 1e9}] [expr {$end * 1e9}]]
    return [list [format %.2f $mean] $note]
}

# Measure the I/Q phase error
# Each of the 24 output periods after settling gives 360 (tQ - tI) / Tout -
# 90 degrees, from the rising crossing of I to the next rising crossing of Q.
# The figure is their mean, positive when Q lags I by more than 90 degrees.
proc measure_iq {path} {
    global divider_window_outputs divider_window_edges
    set data [read_columns $path]
    lassign [pick_columns $data $path {time clk iout qout}] times clk iout qout
    set tin [rising_crossings $times $clk]
    set ti [rising_crossings $times $iout]
    set tq [rising_crossings $times $qout]

    # Require both outputs to divide
    foreach output {I Q} edges [list $ti $tq] {
        set check [division_check $tin $edges]
        if {[dict get $check reason] ne ""} {
            error "$output does not divide, [dict get $check reason]"
        }
    }

    # Average the phase over the window
    lassign [settled_window $tin] begin end
    set tout [expr {2.0 * ($end - $begin) / $divider_window_edges}]
    set sum 0.0
    set count 0
    foreach t $ti {
        if {$t < $begin} continue
        if {$count == $divider_window_outputs} break
        set next ""
        foreach u $tq {
            if {$u > $t} {set next $u; break}
        }
        if {$next eq ""} {error "no Q edge after I edge at [format %.3f [expr {$t * 1e9}]] ns"}
        set sum [expr {$sum + 360.0 * ($next - $t) / $tout - 90.0}]
        incr count
    }
    if {$count < $divider_window_outputs} {error "only $count I edges after settling, $divider_window_outputs needed"}
    set mean [expr {$sum / $count}]
    set note [format "mean over %d output periods of %.1f ps each, Q lags I by %.2f degrees" \
        $count [expr {$tout * 1e12}] [expr {90.0 + $mean}]]
    set text [format %.2f $mean]
    if {$text eq "-0.00"} {set text 0.00}
    return [list $text $note]
}

# Measure the free-running frequency
# Count the rising crossings of I over the last two thirds of the run, after
# the start-up.
proc measure_free {path} {
    set data [read_columns $path]
    lassign [pick_columns $data $path {time iout}] times iout
    set from [expr {[lindex $times end] / 3.0}]
    set edges {}
    foreach t [rising_crossings $times $iout] {
        if {$t >= $from} {lappend edges $t}
    }
    if {[llength $edges] < 4} {error "only [llength $edges] output edges after [format %.1f [expr {$from * 1e9}]] ns, no free-running oscillation"}
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    set frequency [expr {([llength $edges] - 1) / $span}]
    set note [format "%d output edges from %.2f to %.2f ns" [llength $edges] \
        [expr {[lindex $edges 0] * 1e9}] [expr {[lindex $edges end] * 1e9}]]
    return [list [format %.4f [expr {$frequency / 1e9}]] $note]
}
