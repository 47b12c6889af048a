# gen/gds.tcl: Magic writes build/gds/CELL.gds for each cell named in $env(CELLS),
# from build/mag (its subcells with it). Run from the project's root:
#   CELLS="a b" magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/gds.tcl </dev/null
# Magic exits 0 when a script fails, so all of it runs inside catch (R6).
if {[catch {
    set mag [expr {[info exists env(FK_OUT)] ? $env(FK_OUT) : "build/mag"}]
    set gds [expr {[info exists env(FK_GDS)] ? $env(FK_GDS) : "build/gds"}]
    if {![info exists env(CELLS)] || [llength $env(CELLS)] == 0} {
        error "no cell named in CELLS"
    }
    file mkdir $gds
    addpath $mag
    foreach c $env(CELLS) {
        if {![file exists [file join $mag $c.mag]]} {
            error "no [file join $mag $c.mag]"
        }
        load [file join $mag $c]
        gds write [file join $gds $c.gds]
    }
} e]} {
    puts stderr "gen/gds.tcl: $e"
    exit 1
}
quit -noprompt
