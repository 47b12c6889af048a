# Sample cells

# Magic exits 0 when a script fails, so all of it runs inside catch.
if {[catch {
    lappend auto_path [file join [pwd] fk]
    package require fukuro
    if {[info exists env(FK_OUT)]} {fk::config -out $env(FK_OUT)}

    # Clock pair of the latch
    fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1
    fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5

    # p-type pair in an ntap ring
    fk::diffpair dp_p -w 8 -l min -nf 4 -pattern ABBA -dummies 1 -type p
    fk::guardring dp_p_gr -tap ntap -around {dp_p} -space 0.5

    # Long n-type pair
    fk::diffpair dp_l05 -w 4 -l 0.5 -nf 4 -pattern ABBA -dummies 2
    fk::guardring dp_l05_gr -tap ptap -around {dp_l05} -space 0.5

    # Tail mirror, 1:4 common centroid
    fk::mirror tail -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
    fk::guardring tail_gr -tap ptap -around {tail} -space 0.5

    # Load pair, four rppd segments each
    fk::resload rl -dev rppd -w 1 -l 2 -segments 4 -matched
    fk::guardring rl_gr -tap ptap -around {rl} -space 0.5
} e]} {
    puts stderr "gen/fk_cells.tcl: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
