# CACE result writer

source [file join [file dirname [file dirname [file normalize [info script]]]] benches meas divider.tcl]

# Report a usage error
proc usage {message} {
    puts stderr "measure.tcl: $message"
    puts stderr "usage: tclsh cace/measure.tcl transient DATA RESULT"
    puts stderr "       tclsh cace/measure.tcl iq DATA RESULT"
    puts stderr "       tclsh cace/measure.tcl search VMIN_MVPP TRANSIENTS RESULT"
    exit 2
}

# Check a number
proc number {name value} {
    global divider_number
    if {![regexp $divider_number $value]} {error "$name is '$value', not a number"}
    return $value
}

# Write the result line
# Write a temporary file and rename it, so that CACE finds either the whole
# line or no file at all.
proc write_result {path values} {
    set temporary $path.part
    set f [open $temporary w]
    puts $f [join $values " "]
    close $f
    file rename -force $temporary $path
}

# Measure one transient
# Returns the ratio, the swing in V and the supply current in A, in the
# order of the datasheet's variables.
proc transient {data} {
    lassign [measure_divide $data] ratio note
    puts "measure.tcl: ratio $ratio. $note"
    lassign [measure_swing $data] swing note
    puts "measure.tcl: swing $swing mVpp. $note"
    lassign [measure_idd $data] idd note
    puts "measure.tcl: supply current $idd uA. $note"
    return [list [number ratio $ratio] \
        [format %.6e [expr {[number swing $swing] * 1e-3}]] \
        [format %.6e [expr {[number idd $idd] * 1e-6}]]]
}

# Measure the I/Q phase error of one transient
# Returns the error in degrees. A run that does not divide has no phase and
# gets 999 degrees, the failing value of benches/meas/post.tcl iq, so that it
# misses the row as it does in signoff. A missing or unreadable transient
# stays an error.
proc iq {data} {
    lassign [measure_divide $data] ratio note
    if {$ratio == 0} {
        puts "measure.tcl: I/Q phase error 999 degrees, the run does not divide. $note"
        return [list 999]
    }
    lassign [measure_iq $data] phase note
    puts "measure.tcl: I/Q phase error $phase degrees. $note"
    return [list [number phase $phase]]
}

# Take the search's result
# Returns the least dividing amplitude in V.
proc search {vmin count} {
    number transients $count
    if {$count < 1} {error "the search ran no transient"}
    puts "measure.tcl: least dividing amplitude [number vmin $vmin] mVpp after $count transients"
    return [list [format %.6e [expr {$vmin * 1e-3}]]]
}

# Read the arguments
if {$argc < 1} {usage "expected a kind"}
set kind [lindex $argv 0]
switch -- $kind {
    transient {
        if {$argc != 3} {usage "transient takes DATA and RESULT"}
        lassign $argv - data result
        set command [list transient $data]
    }
    iq {
        if {$argc != 3} {usage "iq takes DATA and RESULT"}
        lassign $argv - data result
        set command [list iq $data]
    }
    search {
        if {$argc != 4} {usage "search takes VMIN_MVPP, TRANSIENTS and RESULT"}
        lassign $argv - vmin count result
        set command [list search $vmin $count]
    }
    default {usage "unknown kind '$kind'"}
}

# Measure and write
# Delete any old result first, so that a failed measurement leaves none and
# CACE reports the run as failed.
file delete -force $result
if {[catch {{*}$command} values]} {
    puts stderr "measure.tcl: no result, [regsub -all {\s+} $values { }]"
    exit 1
}
write_result $result $values
puts "measure.tcl: wrote $result: $values"
exit 0
