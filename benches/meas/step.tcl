# Sensitivity search step

source [file join [file dirname [file normalize [info script]]] divider.tcl]

# Ratio band of row 1
set ratio_low 1.99
set ratio_high 2.01

# Read the arguments
if {$argc != 3} {
    puts stderr "usage: tclsh benches/meas/step.tcl DATA VERDICT LABEL"
    exit 2
}
lassign $argv data verdict label

# Measure the step
# A step that cannot be measured does not divide, so that the search goes on
# upward and a broken step never reads as a pass.
set divides 0
if {[catch {measure_divide $data} result]} {
    set note "no figure, [regsub -all {\s+} $result { }]"
} else {
    lassign $result value note
    if {$value >= $ratio_low && $value <= $ratio_high} {set divides 1}
    set note "ratio $value. $note"
}

# Write the verdict for ngspice
set f [open $verdict w]
puts $f "*ng_script"
puts $f "let divides = $divides"
close $f

# Print the step
set word [expr {$divides ? "divides" : "does not divide"}]
puts "$label: $word, [regsub -all {\s*=\s*} $note { is }]"
exit 0
