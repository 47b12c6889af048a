# Unit test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Take the named files, or every test file
set files [expr {$argc ? $argv : [lsort [glob -nocomplain tests/*.test]]}]
if {![llength $files]} {
    puts "no test file found"
    puts "0 passed, 1 failed"
    exit 1
}

set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set passed 0
set failed 0
file mkdir build/test

# Run each file and add up its totals
foreach f $files {
    # Choose tclsh or Magic
    # A file whose first line is "# run: magic" runs in Magic batch mode with
    # the kit's rc file.
    set fh [open $f]
    gets $fh first
    close $fh
    if {[string match "# run: magic*" $first]} {
        # Source the test from a wrapper, since Magic reads only a .tcl file as a script.
        set wrap [file join build test [file rootname [file tail $f]].run.tcl]
        set wf [open $wrap w]; puts $wf [list source $f]; close $wf
        set cmd [list timeout 900 magic -dnull -noconsole -rcfile $rc $wrap]
    } else {
        set cmd [list timeout 900 tclsh $f]
    }

    # Run it and keep its log
    set status 0
    if {[catch {exec {*}$cmd </dev/null 2>@1} out opts]} {
        set status 1
    }
    set log [file join build test [file rootname [file tail $f]].log]
    set lf [open $log w]; puts $lf $out; close $lf

    # Count its totals
    # A file that crashes, times out or prints no tcltest totals counts as one
    # failure.
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s n]} {
        incr passed $p
        incr failed $n
        if {$n} {
            foreach line [split $out \n] {
                if {[regexp {^(==== |---- |Test file error)} $line]} {puts "  $line"}
            }
        }
        if {$status && !$n} {
            puts "$f: exited with an error after its tests (see $log)"
            incr failed
        }
        puts [format "%-28s %3d passed, %d failed" $f $p $n]
    } else {
        puts "$f: no test totals (crashed or timed out; see $log)"
        puts [join [lrange [split $out \n] end-15 end] \n]
        incr failed
    }
}

# Print and keep the summary
set line "$passed passed, $failed failed"
set sf [open build/test/summary w]; puts $sf $line; close $sf
puts $line
exit [expr {$failed ? 1 : 0}]
