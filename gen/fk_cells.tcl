# gen/fk_cells.tcl: the sample cells of signoff/fk_cells.toml, each a primitive
# inside its guard ring with the bulk on the ring's port (design review R3).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/fk_cells.tcl </dev/null
# Magic exits 0 when a script fails, so all of it runs inside catch (R6).
if {[catch {
    lappend auto_path [file join [pwd] fk]
    package require fukuro
    if {[info exists env(FK_OUT)]} {fk::config -out $env(FK_OUT)}

    # Clock pair of the divider's latch: n-type, minimum length.
    fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1
    fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5

    # p-type pair in its NWell, tied by an ntap ring.
    fk::diffpair dp_p -w 8 -l min -nf 4 -pattern ABBA -dummies 1 -type p
    fk::guardring dp_p_gr -tap ntap -around {dp_p} -space 0.5

    # n-type pair above minimum length (better matching, a second size point).
    fk::diffpair dp_l05 -w 4 -l 0.5 -nf 4 -pattern ABBA -dummies 2
    fk::guardring dp_l05_gr -tap ptap -around {dp_l05} -space 0.5
} e]} {
    puts stderr "gen/fk_cells.tcl: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
