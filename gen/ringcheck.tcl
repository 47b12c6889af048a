# Ring check of one cell

# Magic exits 0 when a script fails, so all of it runs inside catch.
if {[catch {
    # Load the library
    lappend auto_path [file join [pwd] fk]
    package require fukuro

    # Read CELL, PORT, TAP and MAG from the environment
    set arg [dict create CELL "" PORT vss TAP ptap MAG build/mag]
    dict for {name value} $arg {
        if {[info exists env($name)] && $env($name) ne ""} {dict set arg $name $env($name)}
    }
    if {[dict get $arg CELL] eq ""} {error "gen/ringcheck.tcl: no cell named in CELL"}

    # Report on stderr, since Magic's own messages fill stdout.
    puts stderr [fk::ringcheck [dict get $arg CELL] -port [dict get $arg PORT] \
        -tap [dict get $arg TAP] -mag [dict get $arg MAG] -work build/ringcheck]
} e]} {
    puts stderr $e
    exit 1
}
quit -noprompt
