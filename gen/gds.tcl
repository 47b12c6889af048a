# GDS of one cell

# Magic exits 0 when a script fails, so all of it runs inside catch.
if {[catch {
    # Read the folders
    set mag [expr {[info exists env(FK_OUT)] ? $env(FK_OUT) : "build/mag"}]
    set gds [expr {[info exists env(FK_GDS)] ? $env(FK_GDS) : "build/gds"}]

    # Refuse a second cell
    # Write one cell a run, since Magic's second gds write in one session
    # drops the pSD over an rppd drawn in a subcell already written.
    if {![info exists env(CELL)] || [llength $env(CELL)] != 1} {
        error "name one cell in CELL (one Magic run a cell)"
    }
    set c $env(CELL)

    # Load and write the cell
    file mkdir $gds
    addpath $mag
    if {![file exists [file join $mag $c.mag]]} {
        error "no [file join $mag $c.mag]"
    }
    load [file join $mag $c]
    gds write [file join $gds $c.gds]
    puts "gen/gds.tcl: wrote [file join $gds $c.gds]"
} e]} {
    puts stderr "gen/gds.tcl: $e"
    exit 1
}
quit -noprompt
