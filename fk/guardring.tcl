# Guard ring around drawn cells

# Check the arguments, draw nothing
proc fk::guardring_plan {name argv} {
    _name fk::guardring $name
    set o [_opts fk::guardring {-tap "\0required" -around "\0required" -space 0.5 -port b -bulk b} $argv]
    dict with o {}

    # Tap and space
    if {${-tap} ni {ptap ntap}} {
        error "-tap ${-tap}: unknown tap, use ptap or ntap"
    }
    # Refuse only a negative space, since a space below the rules is for the
    # kit's DRC to find.
    set space [_num -space ${-space}]
    if {$space < 0} {error "-space $space: must not be negative"}

    # Cells to enclose
    if {[llength ${-around}] == 0} {error "-around: no cell to enclose"}
    set n [llength ${-around}]
    set i 0
    foreach c ${-around} {
        set dir [config -out]
        foreach ext {mag pins spice} {
            if {![file exists [file join $dir $c.$ext]]} {
                error "-around: cell $c does not exist (no [file join $dir $c.$ext])"
            }
        }
        set pins [read_pins $c]
        set hasbulk [expr {[lsearch -index 0 $pins ${-bulk}] >= 0}]
        if {$hasbulk && $i > 0 && $i < $n - 1} {
            error "-around: cell $c has a pin ${-bulk} but lies between others; only the first and the last cell can reach the ring"
        }
        incr i
    }

    # Port name
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} ${-port}]} {
        error "-port ${-port}: not a pin name"
    }
    return [dict create name $name tap ${-tap} around ${-around} space $space \
        port ${-port} bulk ${-bulk}]
}

# Ports of a cell's subckt
proc fk::_subckt_ports {cell} {
    foreach line [split [read_subckt $cell] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return $ports
        }
    }
    error "fk: [config -out]/$cell.spice has no subckt $cell"
}

proc fk::guardring {name args} {
    set p [guardring_plan $name $args]
    dict with p {}
    namespace upvar ::fk::rule tap_w tw Cnt_a ca NW_e NW_e
    set dir [config -out]

    # Load the enclosed cells
    set boxes {}
    catch {mg addpath $dir}
    foreach c $around {
        if {[mg cellname list exists $c] eq "0"} {mg load $c}
        lappend boxes [bbox $c]
    }
    begin $name

    # Place the cells in a row
    set x 0.0
    set placed {}
    set ymax 0.0
    foreach c $around bb $boxes {
        lassign $bb bx1 by1 bx2 by2
        mg box values [snap $x]um 0um [snap $x]um 0um
        mg getcell $c
        lappend placed [list $c [expr {$x - $bx1}] [expr {0.0 - $by1}]]
        set x [expr {$x + ($bx2 - $bx1) + 1.0}]
        set ymax [expr {max($ymax, $by2 - $by1)}]
    }
    set xmax [expr {$x - 1.0}]

    # Ring outline
    set ix1 [expr {-$space}]
    set iy1 [expr {-$space}]
    set ix2 [expr {$xmax + $space}]
    set iy2 [expr {$ymax + $space}]
    set ox1 [expr {$ix1 - $tw}]
    set oy1 [expr {$iy1 - $tw}]
    set ox2 [expr {$ix2 + $tw}]
    set oy2 [expr {$iy2 + $tw}]

    # Tap layers, NWell for ntap
    if {$tap eq "ptap"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
        paint nwell [expr {$ox1 - $NW_e}] [expr {$oy1 - $NW_e}] [expr {$ox2 + $NW_e}] [expr {$oy2 + $NW_e}]
    }

    # Centre lines and half widths
    set h [expr {$tw / 2.0}]
    set hc [expr {$ca / 2.0}]
    set hm [expr {$hc + $fk::rule::M1_c1}]
    set cx1 [expr {$ox1 + $h}]; set cx2 [expr {$ox2 - $h}]
    set cy1 [expr {$oy1 + $h}]; set cy2 [expr {$oy2 - $h}]

    # Paint the four sides
    foreach {layer d} [list $diff $h m1 $hm $cont $hc] {
        paint $layer [expr {$cx1 - $d}] [expr {$cy1 - $d}] [expr {$cx2 + $d}] [expr {$cy1 + $d}]
        paint $layer [expr {$cx1 - $d}] [expr {$cy2 - $d}] [expr {$cx2 + $d}] [expr {$cy2 + $d}]
        paint $layer [expr {$cx1 - $d}] [expr {$cy1 - $d}] [expr {$cx1 + $d}] [expr {$cy2 + $d}]
        paint $layer [expr {$cx2 - $d}] [expr {$cy1 - $d}] [expr {$cx2 + $d}] [expr {$cy2 + $d}]
    }

    # Port on the bottom side
    pin $port m1 [expr {$cx1 - $hm}] [expr {$cy1 - $hm}] [expr {$cx2 + $hm}] [expr {$cy1 + $hm}]

    # Join the enclosed cells
    set ports {}
    set xlines {}
    set subckts {}
    set i 0
    foreach pl $placed {
        lassign $pl c dx dy
        set map [dict create]
        foreach pn [read_pins $c] {
            lassign $pn pname layer x1 y1 x2 y2
            set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]
            set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]

            # Take the bulk to the nearer side
            if {$pname eq $bulk} {
                set yc [expr {($y1 + $y2) / 2.0}]
                if {$i == 0} {
                    paint m2 [expr {$cx1 - 0.15}] $y1 $x1 $y2
                    via1 $cx1 $yc
                } else {
                    paint m2 $x2 $y1 [expr {$cx2 + 0.15}] $y2
                    via1 $cx2 $yc
                }
                dict set map $pname $port
                continue
            }

            # Label the other pins here
            set top [expr {[llength $placed] > 1 ? "${c}_$pname" : $pname}]
            paint $layer $x1 $y1 $x2 $y2
            pin $top $layer $x1 $y1 $x2 $y2
            dict set map $pname $top
        }

        # Instance in the ring's names
        set conn {}
        foreach pt [_subckt_ports $c] {
            if {![dict exists $map $pt]} {
                error "fk::guardring: pin $pt of $c is in its subckt but not in its pins"
            }
            set top [dict get $map $pt]
            lappend conn $top
            if {$top ne $port && $top ni $ports} {lappend ports $top}
        }
        lappend xlines "X$c [join $conn] $c"
        lappend subckts [read_subckt $c]
        incr i
    }

    # View lines
    lappend ports $port
    set lines [concat [list "* -tap $tap -around {$around} -space $space -port $port -bulk $bulk"] $xlines]
    return [write_views $ports $lines $subckts]
}
