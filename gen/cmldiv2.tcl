# CML divide-by-2

# Magic exits 0 when a script fails, so all of it runs inside catch.
if {[catch {
    lappend auto_path [file join [pwd] fk]
    package require fukuro
    if {[info exists env(FK_OUT)]} {fk::config -out $env(FK_OUT)}

    # Space between placed cells and the pitch of metal3 tracks, in um
    set gap 1.0
    set pitch 0.6

    # Return track k from an instance's left edge, or from its right edge
    proc track {inst k} {
        global pitch
        return [expr {[lindex [fk::inst_bbox $inst] 0] + 0.5 + $k * $pitch}]
    }
    proc track_right {inst k} {
        global pitch
        return [expr {[lindex [fk::inst_bbox $inst] 2] - 0.5 - $k * $pitch}]
    }

    # Return the origin that puts a cell a gap above, below or right of an instance
    proc above {inst cell} {
        global gap
        return [expr {[lindex [fk::inst_bbox $inst] 3] + $gap - [lindex [fk::bbox $cell] 1]}]
    }
    proc below {inst cell} {
        global gap
        return [expr {[lindex [fk::inst_bbox $inst] 1] - $gap - [lindex [fk::bbox $cell] 3]}]
    }
    proc right_of {inst cell space} {
        return [expr {[lindex [fk::inst_bbox $inst] 2] + $space - [lindex [fk::bbox $cell] 0]}]
    }

    # Return the origin that centres a cell on x
    proc centred {cell x} {
        lassign [fk::bbox $cell] x1 - x2
        return [expr {$x - ($x1 + $x2) / 2.0}]
    }

    # Devices of one latch
    fk::diffpair dp_sense -w 8 -l min -nf 4 -pattern ABBA -dummies 1
    fk::diffpair dp_latch -w 9 -l min -nf 4 -pattern ABBA -dummies 1
    fk::diffpair dp_clock -w 16 -l min -nf 8 -pattern ABBA -dummies 1
    fk::resload rl_load -dev rppd -w 1 -l 2.5 -segments 4 -matched

    # Place the latch
    # The clock pair sits at the bottom, the sense and latch pairs above it,
    # the loads on top. The cell is named apart from the schematic's
    # cml_latch, whose tail lives in the bias mirror here.
    fk::begin latch
    fk::place sense dp_sense -at [list [expr {-[lindex [fk::bbox dp_sense] 0]}] 0]
    fk::place pair dp_latch -at [list [right_of sense dp_latch 2.3] 0]
    set middle [expr {([lindex [fk::inst_bbox sense] 0] + [lindex [fk::inst_bbox pair] 2]) / 2.0}]
    fk::place clock dp_clock -at [list [centred dp_clock $middle] [below sense dp_clock]]
    fk::place load rl_load -at [list [centred rl_load $middle] [above pair rl_load]]

    # Wire the outputs to the loads and the pairs
    fk::wire q_p -from load.na -to sense.db -layer m3 -at [track sense 0]
    fk::wire q_n -from load.nb -to sense.da -layer m3 -at [track sense 1]
    fk::wire q_p -from load.na -to pair.da -layer m3 -at [track pair 0]
    fk::wire q_n -from load.nb -to pair.db -layer m3 -at [track pair 1]

    # Cross-couple the latch pair
    fk::wire q_n -from pair.db -to pair.ga -layer m3 -at [track pair 4]
    fk::wire q_p -from pair.da -to pair.gb -layer m3 -at [track pair 5]

    # Join the pairs' sources to the clock pair
    fk::wire sense -from sense.s -to clock.da -layer m3 -at [track sense 4]
    fk::wire hold -from pair.s -to clock.db -layer m3 -at [track pair 2]

    # Tie the bulks and the supply
    fk::wire vss -from load.b -to sense.b -layer m3 -at [track sense 5]
    fk::wire vss -from sense.b -to clock.b -layer m3 -at [track sense 6]
    fk::wire vss -from load.b -to pair.b -layer m3 -at [track pair 3]
    fk::wire vdd -from load.pa -to load.pb -layer m3 -at [track_right load 0]

    # Label the latch's ports
    foreach {port pin} {vdd load.pa vss clock.b ck clock.ga ckb clock.gb tail clock.s
                        d_p sense.ga d_n sense.gb q_p load.na q_n load.nb} {
        fk::port $port -from $pin
    }
    fk::write_views {vdd vss ck ckb tail d_p d_n q_p q_n} {}

    # Bias mirror, the reference and both tails in one row
    fk::mirror bias -ratio 1:4:4 -w 4 -l 0.3 -nf 2 -dummies 1 -centroid

    # Place both latches and the mirror
    # The slave is the master mirrored about a vertical axis, so that I and Q
    # see the same wiring. Its tracks are the master's reflected.
    set axis [expr {2 * [lindex [fk::bbox latch] 2] + 1.5}]
    set center [expr {$axis / 2.0}]
    fk::bus bus_low -nets {clk_n clk_p vss} -length [expr {$axis + 0.4}]
    fk::bus bus_high -nets {q_n q_p i_n i_p vdd} -length [expr {$axis + 0.4}]
    fk::begin cmldiv2_core
    fk::place bias bias -at [list [centred bias $center] 0]
    fk::place low bus_low -at [list -0.2 [above bias bus_low]]
    fk::place master latch -at [list 0 [above low latch]]
    fk::place slave latch -at [list $axis [above low latch]] -mirror y
    fk::place high bus_high -at [list -0.2 [above master bus_high]]

    # Wire one latch to the buses and the mirror
    # x is the master's track; the slave takes its reflection.
    proc hook {inst net pin bus_pin x} {
        global axis
        if {$inst eq "slave"} {set x [expr {$axis - $x}]}
        fk::wire $net -from $inst.$pin -to $bus_pin -layer m3 -at $x
    }
    # Keep clear of the latch's own tracks, which start at the left of each pair
    set clock_x [lindex [fk::inst_pin master ck] 1]
    set sense_x [lindex [fk::inst_pin master d_p] 3]
    set load_x [lindex [fk::inst_pin master vdd] 3]
    foreach {inst ck ckb d_p d_n q_p q_n tail_pin} {
        master clk_p clk_n q_n q_p i_p i_n do1
        slave  clk_n clk_p i_p i_n q_p q_n do2
    } {
        hook $inst $ck ck low.$ck [expr {$clock_x + 4.2}]
        hook $inst $ckb ckb low.$ckb [expr {$clock_x + 4.8}]
        hook $inst vss vss low.vss [expr {$clock_x + 5.4}]
        hook $inst tail_$inst tail bias.$tail_pin [expr {$clock_x + 9.1}]
        hook $inst $d_p d_p high.$d_p [expr {$sense_x - 0.9}]
        hook $inst $d_n d_n high.$d_n [expr {$sense_x - 0.3}]
        hook $inst $q_p q_p high.$q_p [expr {$load_x - 1.7}]
        hook $inst $q_n q_n high.$q_n [expr {$load_x - 1.1}]
        hook $inst vdd vdd high.vdd [expr {$load_x - 0.5}]
    }

    # Tie the mirror's source and bulk to vss
    fk::wire vss -from bias.s -to low.vss -layer m3 -at [expr {$center - 0.6}]
    fk::wire vss -from bias.b -to low.vss -layer m3 -at [expr {$center + 0.6}]

    # Label the core's ports
    foreach {port pin} {vdd high.vdd vss low.vss clk_p low.clk_p clk_n low.clk_n ibias bias.dr
                        i_p high.i_p i_n high.i_n q_p high.q_p q_n high.q_n} {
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
