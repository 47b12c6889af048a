# Guard-ring check

namespace eval fk::ring {
    # Technology tables, by file path
    variable tech {}
    # Transistor types, tap kinds, reach rules
    variable fets {nmos pmos hvnmos hvpmos hvnmosesd hvpmosesd}
    variable taps {ptap {psd psc} ntap {nsd nsc}}
    variable rule_of {ptap LU.d1 ntap LU.d}
    # Growth step of the contact reach, um
    variable step 0.05
    # Sections and label layers outside the technology
    variable special {checkpaint labels properties end error_p error_s error_ps}
    variable builtin {space error_p error_s error_ps magnet fence rotate comment}
}

# Check the ring round a cell
proc fk::ringcheck {cell args} {
    _name fk::ringcheck $cell
    set o [_opts fk::ringcheck [list -port vss -tap ptap -mag [config -out] -work build/ringcheck] $args]
    dict with o {}
    set port ${-port}
    set tap ${-tap}
    if {$tap ni {ptap ntap}} {error "-tap $tap: unknown tap, use ptap or ntap"}
    set tech [ring::tech_tables]
    set path [file join ${-mag} $cell.mag]

    # Read the top cell strictly before Magic sees it
    set top [ring::read_mag $path $tech]

    # Flatten it in Magic
    set flat [ring::flatten $cell ${-mag} ${-work} $tech]
    set geo [ring::read_mag $flat $tech]
    if {[llength [dict get $geo uses]]} {
        error "fk::ringcheck: $flat still holds subcells after flattening"
    }
    set lambda [ring::lambda_um]
    set unit [expr {$lambda * [ring::magscale $geo]}]
    set rects [dict get $geo rects]

    # Gather transistors into devices
    set fetrects {}
    set fettypes {}
    foreach t $ring::fets {
        foreach r [ring::rects_of $rects $t] {
            lappend fetrects $r
            lappend fettypes $t
        }
    }
    set devices {}
    foreach g [ring::groups $fetrects] {
        set box [ring::bbox [ring::pick $fetrects $g]]
        lappend devices [list [lindex $fettypes [lindex $g 0]] $box]
    }
    set devices [lsort -index 1 -command ring::by_place $devices]
    if {![llength $devices]} {
        error "no transistor in $cell: nothing for a ring to enclose (in $path)"
    }

    # Tap rects of the asked kind
    lassign [dict get $ring::taps $tap] dalias calias
    set dtype [dict get $tech canon $dalias]
    set ctype [dict get $tech canon $calias]
    set contacts [ring::rects_of $rects $ctype]
    set taprects [concat [ring::rects_of $rects $dtype] $contacts]

    # Join the tap into strips and groups
    # Merge the tiles first, since Magic cuts the diffusion round every
    # contact and the union is far smaller than its tiles.
    set strips [ring::merge $taprects]
    set groups [ring::groups $strips]
    set k 0
    foreach g $groups {
        foreach i $g {set group_of($i) $k}
        incr k
    }
    set index [ring::index $strips]
    set group_contacts [dict create]
    foreach c $contacts {
        dict lappend group_contacts $group_of([ring::locate $index [ring::centre $c]]) $c
    }

    # Find the loops that enclose devices
    set boxes {}
    foreach d $devices {lappend boxes [lindex $d 1]}
    set loops {}
    set k -1
    foreach g $groups {
        incr k
        set walls [ring::pick $strips $g]
        if {![ring::could_enclose [ring::bbox $walls] $boxes]} continue
        set inside [ring::enclosed $walls $boxes]
        set n [llength [lsearch -all $inside 1]]
        set cont [expr {[dict exists $group_contacts $k] ? [dict get $group_contacts $k] : {}}]
        if {$n} {lappend loops [list $n [ring::area [ring::bbox $walls]] $walls $cont $inside]}
    }
    set ndev [llength $devices]
    set faults {}
    if {![llength $loops]} {
        set what [expr {[llength $taprects] ? "" : " (the layout holds no $tap diffusion)"}]
        lappend faults "ring open: no closed loop of $tap diffusion ($dtype, $ctype) encloses the [ring::count $ndev transistor] of $cell$what"
        set port_fault [ring::port_fault $top $port $cell]
        if {$port_fault ne ""} {lappend faults $port_fault}
        return -code error -errorcode {FK RING OPEN} [join $faults \n]
    }

    # Judge the loops that enclose the most devices, innermost first
    set loops [lsort -integer -index 1 $loops]
    set loops [lsort -integer -decreasing -index 0 $loops]
    set most [lindex $loops 0 0]
    set rule [dict get $ring::rule_of $tap]
    set reach $::fk::rule::ring_contact_reach
    set best {}
    foreach loop $loops {
        lassign $loop n - walls cont inside
        if {$n < $most} break
        set lf [ring::judge_loop $walls $cont $rects $tech \
            $top $port $cell $reach $rule $unit $lambda]
        if {$best eq "" || [llength $lf] < [llength [lindex $best 1]]} {
            set best [list $inside $lf]
        }
        if {![llength $lf]} break
    }
    lassign $best inside loop_faults

    # Devices outside the chosen loop
    set out 0
    foreach d $devices flag $inside {
        if {$flag} continue
        incr out
        if {$out > 10} continue
        lassign $d type box
        lappend faults "device outside the ring: $type at [ring::where $box $unit]"
    }
    if {$out > 10} {lappend faults "device outside the ring: [expr {$out - 10}] more"}
    set faults [concat $faults $loop_faults]
    if {[llength $faults]} {
        return -code error -errorcode {FK RING FAIL} [join $faults \n]
    }
    return "ring check passed for $cell: [ring::count $ndev transistor] inside one closed $tap loop;\
        loop contacted, no diffusion farther than [ring::um $reach] um from a contact ($rule);\
        its metal reaches port $port"
}

# Judge one loop's contacts and metal
proc fk::ring::judge_loop {diff cont rects tech top port cell reach rule unit lambda} {
    set faults {}

    # Check the contact reach along the diffusion
    if {![llength $cont]} {
        lappend faults "contact gap past the maximum: the ring has no contact at all ($rule allows [um $reach] um of diffusion beyond a contact)"
    } else {
        set worst [reach $diff $cont [expr {$reach / $unit}] [expr {max(1, round($::fk::ring::step / $unit))}]]
        if {[llength $worst]} {
            lassign $worst d x y
            lappend faults "contact gap past the maximum: ring diffusion at ([um [expr {$x * $unit}]], [um [expr {$y * $unit}]]) um\
                lies [um [expr {$d * $unit}]] um from the nearest contact along the diffusion, over [um $reach] um ($rule)"
        }
    }

    # Follow the metal from the contacts to the port
    set pf [port_fault $top $port $cell]
    if {$pf ne ""} {
        lappend faults $pf
        return $faults
    }
    set mf [metal_fault $cont $rects $tech $top $port $unit $lambda]
    if {$mf ne ""} {lappend faults $mf}
    return $faults
}

# Check the port exists
proc fk::ring::port_fault {top port cell} {
    set labels [lsearch -all -inline -index 5 -exact [dict get $top labels] $port]
    if {![llength $labels]} {return "no port $port in cell $cell"}
    if {![llength [lsearch -all -index 6 $labels 1]]} {
        return "no port $port in cell $cell (a label $port, not a port)"
    }
    return ""
}

# Check the metal reaches the port
proc fk::ring::metal_fault {cont rects tech top port unit lambda} {
    # Join each level's conductors into strips and number them
    set levels [dict get $tech metal]
    set all {}
    dict for {level types} $levels {
        set mine {}
        foreach t $types {lappend mine {*}[rects_of $rects $t]}
        set strips [merge $mine]
        dict set first $level [llength $all]
        dict set index $level [index $strips]
        lappend all {*}$strips
    }
    for {set i 0} {$i < [llength $all]} {incr i} {set up($i) $i}

    # Join touching strips of a level
    dict for {level types} $levels {
        set base [dict get $first $level]
        set n [llength [dict get $index $level rects]]
        set ids {}
        for {set i 0} {$i < $n} {incr i} {lappend ids [expr {$base + $i}]}
        join_touching up $all $ids
    }

    # Join the levels at each via
    dict for {level types} $levels {
        if {![dict exists $levels [expr {$level + 1}]]} continue
        foreach t $types {
            if {$t ni [dict get $levels [expr {$level + 1}]]} continue
            foreach r [rects_of $rects $t] {
                set p [centre $r]
                set a [expr {[dict get $first $level] + [locate [dict get $index $level] $p]}]
                set b [expr {[dict get $first [expr {$level + 1}]] + [locate [dict get $index [expr {$level + 1}]] $p]}]
                set fa [find up $a]
                set fb [find up $b]
                if {$fa != $fb} {set up($fa) $fb}
            }
        }
    }

    # Find the metal under the port's labels
    set top_unit [expr {$lambda * [magscale $top]}]
    set k [expr {$top_unit / $unit}]
    set roots [dict create]
    set layers {}
    foreach l [lsearch -all -inline -index 5 -exact [dict get $top labels] $port] {
        lassign $l type x1 y1 x2 y2 text isport
        if {!$isport} continue
        if {[dict exists $tech canon $type]} {set type [dict get $tech canon $type]}
        lappend layers $type
        set box [list [expr {$x1 * $k}] [expr {$y1 * $k}] [expr {$x2 * $k}] [expr {$y2 * $k}]]
        dict for {level types} $levels {
            if {$type ni $types} continue
            set base [dict get $first $level]
            set i 0
            foreach r [dict get $index $level rects] {
                if {[meets $r $box]} {dict set roots [find up [expr {$base + $i}]] 1}
                incr i
            }
        }
    }
    if {![dict size $roots]} {
        return "metal does not reach port $port: the port lies on no metal ([join [lsort -unique $layers] {, }])"
    }

    # Check each contact's net
    set base [dict get $first 1]
    foreach c [lsort -command by_place $cont] {
        set id [expr {$base + [locate [dict get $index 1] [centre $c]]}]
        if {![dict exists $roots [find up $id]]} {
            return "metal does not reach port $port: ring contact at [where $c $unit] is not joined to it by metal"
        }
    }
    return ""
}

# Read the technology tables
proc fk::ring::tech_tables {} {
    variable tech
    set path [::fk::mg tech filename]
    if {[dict size $tech] && [dict get $tech file] eq $path} {return $tech}
    set f [open $path]
    set text [read $f]
    close $f
    set canon [dict create]
    set contacts {}
    set section ""
    foreach line [split $text \n] {
        set word [string trim $line]
        if {$word eq "" || [string index $word 0] eq "#"} continue
        # Sections start at column 0, items are indented
        if {[regexp {^[a-z]+$} $line]} {
            set section [expr {$line eq "end" ? "" : $line}]
            continue
        }
        if {$section eq "types"} {
            set names [split [lindex $word 1] ,]
            foreach n $names {dict set canon $n [lindex $names 0]}
        } elseif {$section eq "contact" && [lindex $word 0] ne "stackable"} {
            lappend contacts $word
        }
    }
    set residues [dict create]
    foreach c $contacts {
        set names {}
        foreach n $c {
            if {![dict exists $canon $n]} {
                error "fk::ringcheck: $path: contact line '$c' names an unknown type $n"
            }
            lappend names [dict get $canon $n]
        }
        dict set residues [lindex $names 0] [lrange $names 1 end]
    }

    # List each metal level's conductors
    set metal [dict create]
    for {set k 1} {$k <= 7} {incr k} {
        if {![dict exists $canon metal$k]} break
        set m [dict get $canon metal$k]
        set types [list $m]
        if {[dict exists $canon m${k}fill]} {lappend types [dict get $canon m${k}fill]}
        dict for {c res} $residues {
            if {$m in $res} {lappend types $c}
        }
        dict set metal $k $types
    }
    variable fets
    foreach n [concat $fets psd psc nsd nsc] {
        if {![dict exists $canon $n]} {
            error "fk::ringcheck: the technology [::fk::mg tech name] has no layer $n"
        }
    }
    set tech [dict create file $path name [::fk::mg tech name] canon $canon metal $metal]
    return $tech
}

# Lambda in um
proc fk::ring::lambda_um {} {
    lassign [::fk::mg tech lambda] a b
    set s [::fk::mg cif scale out]
    return [expr {round($s * $b / $a * 1e7) / 1e7}]
}

# Lambdas per unit of a .mag
proc fk::ring::magscale {mag} {
    lassign [dict get $mag scale] n d
    return [expr {double($n) / $d}]
}

# Flatten CELL into a file under WORK
proc fk::ring::flatten {cell dir work tech} {
    set want [file normalize $dir]
    set here [::fk::mg cellname list self]
    if {[::fk::mg cellname list exists $cell] ne "0"} {
        set from [file dirname [file normalize [::fk::mg cellname list filepath $cell]]]
        if {$from ne $want} {
            error "fk::ringcheck: a cell $cell is already loaded from $from, not from $dir"
        }
    }
    ::fk::mg load [file join $dir $cell]

    # Give the flat copy a name no layout uses
    set flat ringcheck_flat_$cell
    if {[::fk::mg cellname list exists $flat] ne "0"} {::fk::mg cellname delete $flat}
    ::fk::mg flatten -nolabels $flat

    # Read every subcell's file strictly
    set todo [list $cell]
    set seen [list $cell]
    while {[llength $todo]} {
        set c [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach ch [::fk::mg cellname list children $c] {
            if {$ch in $seen} continue
            lappend seen $ch
            lappend todo $ch
            set fp [::fk::mg cellname list filepath $ch]
            set fp [file rootname $fp].mag
            if {![file isfile $fp]} {
                error "no such file: $fp (subcell $ch of $c)"
            }
            read_mag $fp $tech
        }
    }

    # Write the flat copy and drop it from memory
    file mkdir $work
    ::fk::mg load $flat
    ::fk::mg cellname filepath $flat $work
    ::fk::mg save
    if {$here ni [list "" "(UNNAMED)" $flat]} {
        ::fk::mg load $here
    } else {
        ::fk::mg load $cell
    }
    ::fk::mg cellname delete $flat
    set out [file join $work $flat.mag]
    if {![file isfile $out]} {error "fk::ringcheck: Magic did not write $out"}
    return $out
}

# Read a .mag strictly, refusing any unknown line
proc fk::ring::read_mag {path tech} {
    variable special
    variable builtin
    if {![file isfile $path]} {error "no such file: $path"}
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {set lines [lrange $lines 0 end-1]}
    set canon [dict get $tech canon]
    set int {(-?[0-9]+)}
    set rects [dict create]
    set labels {}
    set uses {}
    set scale {1 1}
    set state start
    set section ""
    set n 0
    foreach line $lines {
        incr n
        set bad ""
        # Paint rects first, the bulk of any file
        if {$state eq "paint" && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2] \
                && $x1 < $x2 && $y1 < $y2} {
            dict lappend rects $section [list $x1 $y1 $x2 $y2]
            continue
        }
        if {$state eq "start"} {
            if {$line ne "magic"} {set bad "the first line is not 'magic'"}
            set state tech
        } elseif {$state eq "tech"} {
            if {![regexp {^tech (\S+)$} $line -> name]} {
                set bad "the second line is not 'tech NAME'"
            } elseif {$name ne [dict get $tech name]} {
                error "wrong technology: $path is drawn for technology $name, not [dict get $tech name]"
            }
            set state header
        } elseif {$state eq "end"} {
            set bad "text after << end >>"
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            # New section
            if {$state eq "use"} {set bad [use_done $use]}
            if {$name eq "end"} {
                set state end
            } elseif {$name in $special} {
                set state $name
            } elseif {[dict exists $canon $name]} {
                set state paint
                set section [dict get $canon $name]
            } else {
                set bad "unknown layer $name"
            }
        } elseif {[regexp {^use (\S+) +(\S+)(?: (\S+))?$} $line -> cname id cpath]} {
            # Subcell use
            if {$state eq "use"} {set bad [use_done $use]}
            if {$state in {labels properties}} {
                set bad "a use after the labels"
            }
            set use [dict create cell $cname id $id path $cpath]
            lappend uses $use
            set state use
        } elseif {$state eq "header"} {
            if {[regexp "^magscale $int $int\$" $line -> a b] && $a > 0 && $b > 0} {
                set scale [list $a $b]
            } elseif {![regexp {^timestamp [0-9]+$} $line]} {
                set bad "not a header line"
            }
        } elseif {$state eq "use"} {
            if {[regexp "^transform $int $int $int $int $int $int\$" $line]} {
                dict set use transform 1
            } elseif {[regexp "^box $int $int $int $int\$" $line]} {
                dict set use box 1
            } elseif {![regexp "^array $int $int $int $int $int $int\$" $line] \
                    && ![regexp {^timestamp [0-9]+$} $line]} {
                set bad "not a line of a subcell use"
            }
        } elseif {$state in {paint checkpaint error_p error_s error_ps}} {
            if {[regexp "^rect $int $int $int $int\$" $line -> x1 y1 x2 y2]} {
                if {$x1 >= $x2 || $y1 >= $y2} {
                    set bad "a rect with no area"
                } elseif {$state eq "paint"} {
                    dict lappend rects $section [list $x1 $y1 $x2 $y2]
                }
            } elseif {[string match "tri *" $line]} {
                set bad "a non-Manhattan triangle, which the ring check does not read"
            } else {
                set bad "not a rect line"
            }
        } elseif {$state eq "labels"} {
            lassign [read_label $line $canon $builtin] ok lab
            if {$ok} {
                lappend labels $lab
            } elseif {[regexp {^port [0-9]+ [nsewc]*( [a-z_]+)*$} $line] && [llength $labels]} {
                lset labels end 6 1
            } else {
                set bad $lab
            }
        } elseif {$state eq "properties"} {
            if {![regexp {^string \S+} $line]} {set bad "not a property line"}
        } else {
            set bad "a line outside any section"
        }
        if {$bad ne ""} {
            error "garbled .mag: $path line $n: $bad: '$line'"
        }
    }
    if {$state ne "end"} {
        error "garbled .mag: $path line $n: the file ends without << end >>"
    }
    return [dict create tech [dict get $tech name] scale $scale rects $rects \
        labels $labels uses $uses]
}

# Check a use is complete
proc fk::ring::use_done {use} {
    if {![dict exists $use transform] || ![dict exists $use box]} {
        return "the use of [dict get $use cell] lacks its transform or box"
    }
    return ""
}

# Parse one label line
proc fk::ring::read_label {line canon builtin} {
    set int {(-?[0-9]+)}
    if {[regexp "^rlabel (\\S+)(?: s)? $int $int $int $int (\[0-9\]+) (\\S.*)\$" $line -> type x1 y1 x2 y2 pos text]} {
    } elseif {[regexp "^flabel (\\S+)(?: s)? $int $int $int $int (\[0-9\]+) \\S+ \[0-9\]+ $int $int $int (\\S.*)\$" $line \
            -> type x1 y1 x2 y2 pos - - - text]} {
    } else {
        return {0 {not a label line}}
    }
    if {![dict exists $canon $type] && $type ni $builtin} {
        return [list 0 "a label on an unknown layer $type"]
    }
    if {$x1 > $x2 || $y1 > $y2} {return {0 {a label box turned inside out}}}
    return [list 1 [list $type $x1 $y1 $x2 $y2 $text 0]]
}

# Rects of one type
proc fk::ring::rects_of {rects type} {
    if {[dict exists $rects $type]} {return [dict get $rects $type]}
    return {}
}

# Pick list items
proc fk::ring::pick {list indices} {
    set out {}
    foreach i $indices {lappend out [lindex $list $i]}
    return $out
}

# Bounding box of rects
proc fk::ring::bbox {rects} {
    lassign [lindex $rects 0] a b c d
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set a [expr {min($a, $x1)}]
        set b [expr {min($b, $y1)}]
        set c [expr {max($c, $x2)}]
        set d [expr {max($d, $y2)}]
    }
    return [list $a $b $c $d]
}

# Area of a box
proc fk::ring::area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# Order rects lower left first
proc fk::ring::by_place {a b} {
    lassign $a ax ay
    lassign $b bx by
    if {$ay != $by} {return [expr {$ay < $by ? -1 : 1}]}
    if {$ax != $bx} {return [expr {$ax < $bx ? -1 : 1}]}
    return 0
}

# Count a noun
proc fk::ring::count {n noun} {
    return "$n $noun[expr {$n == 1 ? "" : "s"}]"
}

# Format a length in um
proc fk::ring::um {v} {
    set s [format %.4f $v]
    set s [string trimright [string trimright $s 0] .]
    return [expr {$s eq "-0" ? "0" : $s}]
}

# Format a box in um
proc fk::ring::where {box unit} {
    lassign $box x1 y1 x2 y2
    return "([um [expr {$x1 * $unit}]], [um [expr {$y1 * $unit}]])-([um [expr {$x2 * $unit}]], [um [expr {$y2 * $unit}]]) um"
}

# Test closed boxes for a shared point
proc fk::ring::meets {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)}]
}

# Test rects for overlap or a shared edge, a corner is not enough
proc fk::ring::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Find a union-find root
proc fk::ring::find {upname i} {
    upvar 1 $upname up
    set r $i
    while {$up($r) != $r} {set r $up($r)}
    while {$up($i) != $r} {
        set next $up($i)
        set up($i) $r
        set i $next
    }
    return $r
}

# Join touching rects in a union-find
proc fk::ring::join_touching {upname rects ids} {
    upvar 1 $upname up
    if {[llength $ids] < 2} return
    set box [bbox [pick $rects $ids]]
    lassign $box bx1 by1 bx2 by2
    set side [expr {max(1, 2 * int(sqrt(double($bx2 - $bx1) * ($by2 - $by1) / [llength $ids])))}]
    foreach i $ids {
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set bx [expr {$x1 / $side}]} {$bx <= $x2 / $side} {incr bx} {
            for {set by [expr {$y1 / $side}]} {$by <= $y2 / $side} {incr by} {
                lappend bin($bx,$by) $i
            }
        }
    }
    foreach key [array names bin] {
        set list $bin($key)
        set n [llength $list]
        for {set a 0} {$a < $n} {incr a} {
            set i [lindex $list $a]
            set ri [lindex $rects $i]
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                set j [lindex $list $b]
                if {[touch $ri [lindex $rects $j]]} {
                    set fi [find up $i]
                    set fj [find up $j]
                    if {$fi != $fj} {set up($fi) $fj}
                }
            }
        }
    }
}

# Group touching rects
proc fk::ring::groups {rects} {
    set n [llength $rects]
    if {!$n} {return {}}
    set ids {}
    for {set i 0} {$i < $n} {incr i} {
        set up($i) $i
        lappend ids $i
    }
    join_touching up $rects $ids
    set out [dict create]
    foreach i $ids {dict lappend out [find up $i] $i}
    return [dict values $out]
}

# Merge rects into horizontal strips
proc fk::ring::merge {rects} {
    set ys {}
    foreach r $rects {lappend ys [lindex $r 1] [lindex $r 3]}
    set ys [lsort -integer -unique $ys]
    set sorted [lsort -integer -index 1 $rects]
    set k 0
    set active {}
    set out {}
    set open {}
    set prev {}
    for {set b 0} {$b < [llength $ys] - 1} {incr b} {
        set lo [lindex $ys $b]
        set hi [lindex $ys [expr {$b + 1}]]
        while {$k < [llength $sorted] && [lindex $sorted $k 1] <= $lo} {
            lappend active [lindex $sorted $k]
            incr k
        }
        set still {}
        foreach r $active {if {[lindex $r 3] > $lo} {lappend still $r}}
        set active $still

        # Merge the x intervals of this band
        set spans {}
        foreach r [lsort -integer -index 0 $active] {
            lassign $r x1 - x2
            if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans [list $x1 $x2]
            }
        }

        # Stack onto the band below when the spans repeat
        if {$spans eq $prev && [llength $open] && [lindex $open 0 1] == $lo} {
            set grown {}
            foreach s $open {lappend grown [lreplace $s 1 1 $hi]}
            set open $grown
            continue
        }
        foreach s $open {
            lassign $s y1 y2 x1 x2
            lappend out [list $x1 $y1 $x2 $y2]
        }
        set open {}
        foreach s $spans {lappend open [list $lo $hi {*}$s]}
        set prev $spans
    }
    foreach s $open {
        lassign $s y1 y2 x1 x2
        lappend out [list $x1 $y1 $x2 $y2]
    }
    return $out
}

# Test whether a box holds a device
proc fk::ring::could_enclose {box devices} {
    lassign $box bx1 by1 bx2 by2
    foreach d $devices {
        lassign $d x1 y1 x2 y2
        if {$x1 > $bx1 && $y1 > $by1 && $x2 < $bx2 && $y2 < $by2} {return 1}
    }
    return 0
}

# Find the grid cell of a coordinate
proc fk::ring::cell_of {edges v} {
    return [lsearch -sorted -integer -bisect $edges $v]
}

# Find the devices inside the walls
# Fill from outside diagonally too, so that walls that meet only at a corner
# leave the hole open.
proc fk::ring::enclosed {walls devices} {
    set xs {}
    set ys {}
    foreach r $walls {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Mark the wall cells
    foreach r $walls {
        lassign $r x1 y1 x2 y2
        set i2 [cell_of $xs $x2]
        set j2 [cell_of $ys $y2]
        for {set i [cell_of $xs $x1]} {$i < $i2} {incr i} {
            for {set j [cell_of $ys $y1]} {$j < $j2} {incr j} {set wall($i,$j) 1}
        }
    }

    # Fill from the frame
    set seen(0,0) 1
    set queue [list 0 0]
    set q 0
    while {$q < [llength $queue]} {
        set i [lindex $queue $q]
        set j [lindex $queue [expr {$q + 1}]]
        incr q 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists seen($a,$b)] || [info exists wall($a,$b)]} continue
            set seen($a,$b) 1
            lappend queue $a $b
        }
    }

    # Keep devices whose cells the fill missed
    set out {}
    foreach d $devices {
        lassign $d x1 y1 x2 y2
        set i1 [cell_of $xs $x1]
        set j1 [cell_of $ys $y1]
        set i2 [cell_of $xs $x2]
        set j2 [cell_of $ys $y2]
        if {[lindex $xs $i2] < $x2} {incr i2}
        if {[lindex $ys $j2] < $y2} {incr j2}
        set inside [expr {$i1 >= 0 && $j1 >= 0 && $i2 <= $nx && $j2 <= $ny}]
        for {set i $i1} {$inside && $i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                if {[info exists seen($i,$j)] || [info exists wall($i,$j)]} {
                    set inside 0
                    break
                }
            }
        }
        lappend out $inside
    }
    return $out
}

# Farthest diffusion from a contact
# Grow the contacts by squares in small steps, each clipped to the diffusion,
# as the kit's decks measure LU.d and LU.d1, so that a reach never cuts across
# the ring's inside. Round a corner a step may cut the reach by less than one
# step (0.05 um here, finer than the decks' 0.21 um). Coordinates are doubled
# so that half units stay whole.
proc fk::ring::reach {diff cont max step} {
    set diff [merge [double $diff]]
    set index [index $diff]
    set total [area_of $diff]
    set max [expr {int(floor(2.0 * $max + 1e-9))}]
    set step [expr {max(1, 2 * $step)}]

    # Grow the contacts up to the maximum
    set held [merge [clip [double $cont] $index]]
    set grown 0
    while {$grown < $max && [area_of $held] < $total} {
        set s [expr {min($step, $max - $grown)}]
        set held [merge [clip [grow $held $s] $index]]
        set grown [expr {$grown + $s}]
    }
    if {[area_of $held] >= $total} {return {}}

    # Find the farthest point, coarse to fine
    foreach s [list [expr {10 * $step}] $step 1] {
        while 1 {
            set next [merge [clip [grow $held $s] $index]]
            if {[area_of $next] >= $total} break
            set held $next
            set grown [expr {$grown + $s}]
        }
    }
    set left [minus $diff $held]
    lassign [lindex [lsort -real -decreasing -index 4 [lmap r $left {list {*}$r [area_of [list $r]]}]] 0] x1 y1 x2 y2
    return [list [expr {($grown + 1) / 2.0}] [expr {($x1 + $x2) / 4.0}] [expr {($y1 + $y2) / 4.0}]]
}

# Double the coordinates
proc fk::ring::double {rects} {
    return [lmap r $rects {lmap v $r {expr {2 * $v}}}]
}

# Grow rects by a margin
proc fk::ring::grow {rects s} {
    return [lmap r $rects {
        lassign $r x1 y1 x2 y2
        list [expr {$x1 - $s}] [expr {$y1 - $s}] [expr {$x2 + $s}] [expr {$y2 + $s}]
    }]
}

# Total area of rects
proc fk::ring::area_of {rects} {
    set a 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        incr a [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $a
}

# Bin fixed rects
proc fk::ring::index {rects} {
    if {![llength $rects]} {return [dict create rects {} side 1 bins {}]}
    lassign [bbox $rects] bx1 by1 bx2 by2
    set side [expr {max(1, 2 * int(sqrt(double($bx2 - $bx1) * ($by2 - $by1) / [llength $rects])))}]
    set bins [dict create]
    set i 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set bx [expr {$x1 / $side}]} {$bx <= $x2 / $side} {incr bx} {
            for {set by [expr {$y1 / $side}]} {$by <= $y2 / $side} {incr by} {
                dict lappend bins $bx,$by $i
            }
        }
        incr i
    }
    return [dict create rects $rects side $side bins $bins]
}

# Clip rects to an indexed set
proc fk::ring::clip {rects index} {
    set fixed [dict get $index rects]
    set side [dict get $index side]
    set bins [dict get $index bins]
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set near [dict create]
        for {set bx [expr {$x1 / $side}]} {$bx <= $x2 / $side} {incr bx} {
            for {set by [expr {$y1 / $side}]} {$by <= $y2 / $side} {incr by} {
                if {[dict exists $bins $bx,$by]} {
                    foreach i [dict get $bins $bx,$by] {dict set near $i 1}
                }
            }
        }
        foreach i [dict keys $near] {
            lassign [lindex $fixed $i] fx1 fy1 fx2 fy2
            set a [expr {max($x1, $fx1)}]
            set b [expr {max($y1, $fy1)}]
            set c [expr {min($x2, $fx2)}]
            set d [expr {min($y2, $fy2)}]
            if {$a < $c && $b < $d} {lappend out [list $a $b $c $d]}
        }
    }
    return $out
}

# Find the rect holding a point
proc fk::ring::locate {index p} {
    lassign $p x y
    set side [dict get $index side]
    set key [expr {int(floor($x / $side))}],[expr {int(floor($y / $side))}]
    set bins [dict get $index bins]
    if {[dict exists $bins $key]} {
        foreach i [dict get $bins $key] {
            lassign [lindex [dict get $index rects] $i] x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {return $i}
        }
    }
    error "fk::ringcheck: no strip holds the point ($x, $y)"
}

# Centre of a rect
proc fk::ring::centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Subtract rects
proc fk::ring::minus {rects cut} {
    set out {}
    foreach r $rects {
        set pieces [list $r]
        foreach c $cut {
            lassign $c cx1 cy1 cx2 cy2
            set next {}
            foreach p $pieces {
                lassign $p x1 y1 x2 y2
                if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
                    lappend next $p
                    continue
                }
                if {$cy1 > $y1} {lappend next [list $x1 $y1 $x2 $cy1]}
                if {$cy2 < $y2} {lappend next [list $x1 $cy2 $x2 $y2]}
                set b [expr {max($y1, $cy1)}]
                set t [expr {min($y2, $cy2)}]
                if {$cx1 > $x1} {lappend next [list $x1 $b $cx1 $t]}
                if {$cx2 < $x2} {lappend next [list $cx2 $b $x2 $t]}
            }
            set pieces $next
        }
        lappend out {*}$pieces
    }
    return $out
}
