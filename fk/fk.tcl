# Package fukuro
package provide fukuro 0.1

namespace eval fk {
    variable here [file dirname [file normalize [info script]]]
    variable cfg
    array set cfg {-out build/mag}
}

# Set or read the output folder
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

# Load the parts, option checks before the primitives
foreach f {rules draw views args mos diffpair guardring mirror resload bus ringcheck place} {
    source [file join $fk::here $f.tcl]
}
unset f
