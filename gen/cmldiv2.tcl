# CML divide-by-2

# Magic exits 0 when a script fails, so all of it runs inside catch.
if {[catch {
    lappend auto_path [file join [pwd] fk]
    package require fukuro
    if {[info exists env(FK_OUT)]} {fk::config -out $env(FK_OUT)}

    # Space between stacked cells, between the two pairs of a row and between
    # the columns, and the pitch of metal3 tracks, in um
    set gap 1.0
    set row_gap 0.6
    set column_gap 1.5
    set pitch 0.6

    # Return a drawn cell's first pin of a name, as {layer x1 y1 x2 y2}
    proc cell_pin {cell name} {
        return [lrange [lsearch -inline -exact -index 0 [fk::read_pins $cell] $name] 1 end]
    }

    # Return the middle of a placed pin in x
    proc middle {inst pin} {
        lassign [fk::inst_pin $inst $pin] - x1 - x2
        return [expr {($x1 + $x2) / 2.0}]
    }

    # Return the origin that puts a cell a gap above or below an instance
    proc above {inst cell} {
        global gap
        return [expr {[lindex [fk::inst_bbox $inst] 3] + $gap - [lindex [fk::bbox $cell] 1]}]
    }
    proc below {inst cell} {
        global gap
        return [expr {[lindex [fk::inst_bbox $inst] 1] - $gap - [lindex [fk::bbox $cell] 3]}]
    }

    # Return the origin that centres a cell on x
    proc centred {cell x} {
        lassign [fk::bbox $cell] x1 - x2
        return [expr {$x - ($x1 + $x2) / 2.0}]
    }

    # Devices of one latch
    # Each load is one rppd bar of 7 um, 1868 ohm.
    fk::diffpair dp_sense -w 14 -l min -nf 4 -pattern ABBA -dummies 1
    fk::diffpair dp_latch -w 14 -l min -nf 4 -pattern ABBA -dummies 1
    fk::diffpair dp_clock -w 28 -l min -nf 8 -pattern ABBA -dummies 1
    fk::resload rl_load -dev rppd -w 1 -l 7 -segments 1 -matched -heads

    # Place the latch as one column
    # The sense and latch pairs share one row, turned over so that their
    # drains face the clock pair below and their gates the load above. The
    # latch pair stands on the left, the sense pair on the right where the
    # other column faces it. Where the latch pair's fingers are longer, it
    # sits that much higher, so that the drain straps of both line up.
    set lift [expr {[lindex [cell_pin dp_latch da] 2] - [lindex [cell_pin dp_sense da] 2]}]
    fk::begin latch
    fk::place pair dp_latch -at [list [expr {-[lindex [fk::bbox dp_latch] 0]}] $lift] -mirror x
    set sense_x [expr {[lindex [fk::inst_bbox pair] 2] + $row_gap - [lindex [fk::bbox dp_sense] 0]}]
    fk::place sense dp_sense -at [list $sense_x 0] -mirror x
    set row_middle [expr {([lindex [fk::inst_bbox pair] 0] + [lindex [fk::inst_bbox sense] 2]) / 2.0}]
    fk::place clock dp_clock -at [list [centred dp_clock $row_middle] [below sense dp_clock]]

    # Put the load's output heads over the latch pair
    # The load is turned about its horizontal axis, which brings its output
    # heads down to face the latch pair. It stands right of the pair's left
    # edge, so that nb's head ends over the pair's right edge and its vss
    # strap reaches over the sense pair.
    lassign [fk::bbox rl_load] - - - ly2
    lassign [cell_pin rl_load nb] - - - nb_x2
    set load_x [expr {[lindex [fk::inst_bbox pair] 2] - $nb_x2}]
    set load_y [expr {[lindex [fk::inst_bbox pair] 3] + $gap + $ly2}]
    fk::place load rl_load -at [list $load_x $load_y] -mirror x

    # Join the drains and the outputs of the two pairs
    # Device A of the latch pair is MLN, drain q_n and gate q_p, so that its
    # drains meet those of the sense pair's MSP on one strap.
    fk::wire q_n -from pair.da -to sense.da -layer m2
    fk::wire q_p -from pair.db -to sense.db -layer m2

    # Run each output from its load head through the latch gate to the drains
    set qp_x [middle load na]
    set qn_x [middle load nb]
    fk::wire q_p -from load.na -to pair.ga -layer m3 -at $qp_x
    fk::wire q_p -from pair.ga -to pair.db -layer m3 -at $qp_x
    fk::wire q_n -from load.nb -to pair.gb -layer m3 -at $qn_x
    fk::wire q_n -from pair.gb -to pair.da -layer m3 -at $qn_x

    # Tie the pairs' bulks to the load's, with vss between the two outputs
    fk::wire vss -from load.b -to pair.b -layer m3 -at [expr {($qp_x + $qn_x) / 2.0}]
    fk::wire vss -from load.b -to sense.b -layer m3 -at [expr {[lindex [fk::inst_bbox load] 2] - 0.7}]

    # Join the pairs' sources to the clock pair
    fk::wire sense -from clock.da -to sense.s -layer m3 -at [expr {[lindex [fk::inst_bbox clock] 2] - 1.0}]
    fk::wire hold -from clock.db -to pair.s -layer m3 -at [expr {[lindex [fk::inst_bbox pair] 2] - 1.0}]

    # Join the load's supply straps
    fk::wire vdd -from load.pa -to load.pb -layer m3 -at [expr {[lindex [fk::inst_bbox load] 2] - 1.5}]

    # Label the latch's ports
    foreach {port pin} {vdd load.pa vss load.b vss_clock clock.b ck clock.ga ckb clock.gb
                        tail clock.s d_p sense.ga d_n sense.gb q_p sense.db q_n sense.da} {
        fk::port $port -from $pin
    }
    fk::write_views {vdd vss vss_clock ck ckb tail d_p d_n q_p q_n} {}

    # Bias mirror, the reference between the two tails
    fk::mirror bias -ratio 1:3:3 -w 7 -l 0.3 -nf 2 -dummies 1 -split

    # Size the bridges between the sense pairs
    # The four outputs cross from one column to the other on metal2 straps in
    # the sense pairs' row, between their drain and gate straps, in the order
    # i_p, q_p, i_n, q_n, so that no output runs beside its complement. The
    # master stands at the core's origin, so its tracks are the latch's.
    set axis [expr {2 * [lindex [fk::bbox latch] 2] + $column_gap}]
    set center [expr {$axis / 2.0}]
    set band_low [expr {[lindex [cell_pin latch q_n] 4] + 0.3}]
    set band_high [expr {[lindex [cell_pin latch d_p] 2] - 0.3}]
    set share [expr {($band_high - $band_low - 4 * $fk::rule::m2_strap) / 3.0}]
    set space [fk::snap [expr {max($fk::rule::Mn_b, floor($share / $fk::rule::grid - 1e-6) * $fk::rule::grid)}]]
    set tracks [lmap k {0 1 2 3} {expr {[lindex [fk::bbox latch] 2] - 0.5 - $k * $pitch}}]
    set reach [expr {[lindex $tracks end] - 0.4}]
    fk::bus bridges -nets {i_p q_p i_n q_n} -length [expr {$axis - 2 * $reach}] -space $space

    # Place both columns
    # The slave is the master turned about a vertical axis, so that I and Q
    # see the same wiring and the two sense pairs face each other.
    lassign [fk::bbox latch] - ly1
    fk::bus clocks -nets {clk_p clk_n} -length [expr {$axis - 2.0}]
    fk::begin cmldiv2_core
    fk::place bias bias -at [list [centred bias $center] 0]
    fk::place clocks clocks -at [list 1.0 [above bias clocks]]
    set latch_y [expr {[lindex [fk::inst_bbox clocks] 3] + $gap - $ly1}]
    fk::place master latch -at [list 0 $latch_y]
    fk::place slave latch -at [list $axis $latch_y] -mirror y
    fk::place cross bridges -at [list $reach [expr {$latch_y + $band_high}]]

    # Wire one column to the other, the clock bus and the mirror
    # x is the master's track; the slave takes its reflection.
    proc hook {inst net from to x} {
        global axis
        if {$inst eq "slave"} {set x [expr {$axis - $x}]}
        fk::wire $net -from $from -to $to -layer m3 -at $x
    }

    # Wire the outputs across
    # Each column's outputs rise to their straps, and the straps rise on to
    # the other column's sense gates. The tracks alternate a column's own
    # outputs with the other's, so that each output lies 1 um from its
    # complement.
    lassign $tracks t0 t1 t2 t3
    foreach {inst q_p q_n d_p d_n} {master i_p i_n q_n q_p slave q_p q_n i_p i_n} {
        hook $inst $q_p $inst.q_p cross.$q_p $t0
        hook $inst $d_p cross.$d_p $inst.d_p $t1
        hook $inst $q_n $inst.q_n cross.$q_n $t2
        hook $inst $d_n cross.$d_n $inst.d_n $t3
    }

    # Wire the clocks, tails and bulks
    # Drop each tail at the inner end of its strap, clear of the sense wire
    # that leaves the clock pair's right end.
    set clock_x1 [lindex [fk::inst_pin master ck] 1]
    set tail_x [expr {max([lindex [fk::inst_pin bias do1] 1], [lindex [fk::inst_pin master tail] 1]) + 0.4}]
    foreach {inst ck ckb tail} {master clk_p clk_n do1 slave clk_n clk_p do2} {
        hook $inst $ck $inst.ck clocks.$ck [expr {$clock_x1 + 3.3}]
        hook $inst $ckb $inst.ckb clocks.$ckb [expr {$clock_x1 + 3.9}]
        hook $inst tail_$inst bias.$tail $inst.tail $tail_x
    }
    fk::wire vss -from master.vss -to slave.vss -layer m2
    fk::wire vss -from master.vss_clock -to slave.vss_clock -layer m2
    fk::wire vdd -from master.vdd -to slave.vdd -layer m2

    # Tie the mirror's source to its bulk
    fk::wire vss -from bias.s -to bias.b -layer m3 -at [expr {[lindex [fk::inst_pin bias s] 1] + 0.4}]

    # Label the core's ports
    # Three pins carry vss, so that the ring joins the loads, the clock pairs
    # and the mirror each by its own stub.
    foreach {port pin} {vdd master.vdd vss master.vss vss master.vss_clock vss bias.b
                        clk_p clocks.clk_p clk_n clocks.clk_n ibias bias.dr
                        i_p cross.i_p i_n cross.i_n q_p cross.q_p q_n cross.q_n} {
        fk::port $port -from $pin
    }
    fk::write_views {vdd vss clk_p clk_n ibias i_p i_n q_p q_n} {}

    # Ring the core, its vss on the ring's port
    fk::guardring cmldiv2 -tap ptap -around {cmldiv2_core} -space 0.5 -port vss -bulk vss
} e]} {
    puts stderr "gen/cmldiv2.tcl: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
