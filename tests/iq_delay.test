# I/Q phase against a known delay

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set work [file join $root build test iq_delay]
set netlist [file join $root build sch cmldiv2.spice]
set post [file join $root benches meas post.tcl]
set tclsh [info nameofexecutable]
source [file join $root benches ngspice.tcl]
file delete -force $work
file mkdir $work

# Added delay on Q and the phase it must add
# 20 ps of an output period of 2 / 2.08 GHz is 7.488 degrees. A swapped sign
# reads -7.5 and a factor of 2 reads 15 or 3.7, far outside 0.3 degrees.
set delay 20e-12
set expected [expr {360.0 * $delay * 2.08e9 / 2.0}]
set tolerance 0.3

# Run the I/Q deck on the schematic, with Q delayed or not
# Q passes through a unity buffer and a matched ideal line, which loads
# nothing on the divider.
proc run_iq {case added} {
    global root work netlist post tclsh
    set code [catch {exec make --no-print-directory -C $root sch 2>@1} out]
    if {$code} {error "make sch failed: $out"}
    set text [read_text [file join $root benches iq.sp]]
    set text [replace_line $text {^\.include\s+\S*/cmldiv2\.spice$} ".include $netlist"]
    if {$added > 0} {
        set lines "Cqn q_n 0 20f\n"
        foreach side {p n} {
            append lines "Eb$side qb_$side 0 q_$side 0 1\n"
            append lines "Td$side qb_$side 0 qd_$side 0 z0=50 td=$added\n"
            append lines "Rd$side qd_$side 0 50\n"
        }
        set text [replace_line $text {^Cqn q_n 0 20f$} [string trimright $lines \n]]
        set text [replace_line $text {^let qout = v\(q_p\) - v\(q_n\)$} "let qout = v(qd_p) - v(qd_n)"]
    }
    set folder [file join $work $case]
    run_ngspice $folder iq.sp $text
    set code [catch {exec $tclsh $post iq $folder 2>@1} out]
    if {$code} {error "post.tcl iq failed: $out"}
    if {![regexp -line {^err_deg = (\S+)$} $out -> value]} {error "no err_deg line: $out"}
    puts "  $case: err_deg $value"
    return $value
}

test iq-known-delay {20 ps more on Q adds 7.49 degrees of I/Q phase error, with its sign} -body {
    set plain [run_iq plain 0]
    set delayed [run_iq delayed $delay]
    set added [expr {$delayed - $plain}]
    if {abs($added - $expected) <= $tolerance} {return ok}
    format "added %.3f degrees, expected %.3f" $added $expected
} -result ok

cleanupTests
