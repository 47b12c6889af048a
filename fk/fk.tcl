# fk/fk.tcl: package fukuro
package provide fukuro 0.1

namespace eval fk {
    variable here [file dirname [file normalize [info script]]]
    variable cfg
    array set cfg {-out build/mag}
}

# fk::config -out DIR   sets where cells are written (default build/mag);
# fk::config -out       returns it.
proc fk::config {args} {
    variable cfg
    if {[llength $args] == 1} {
        set k [lindex $args 0]
        if {![info exists cfg($k)]} {error "fk::config: unknown option $k"}
        return $cfg($k)
    }
    if {[llength $args] % 2} {error "fk::config: options come in pairs: $args"}
    foreach {k v} $args {
        if {![info exists cfg($k)]} {error "fk::config: unknown option $k"}
        set cfg($k) $v
    }
    catch {mg addpath $cfg(-out)}
    return
}

foreach f {rules draw views mos diffpair guardring mirror resload ringcheck} {
    source [file join $fk::here $f.tcl]
}
unset f
