# ngspice deck runs

# Solver options that every divider deck includes as solver.spi
set ngspice_solver [file join [file dirname [file normalize [info script]]] solver.spi]

# Read and write a whole file
proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Replace the one line that matches pattern
proc replace_line {text pattern line} {
    set n [regexp -all -line -- $pattern $text]
    if {$n != 1} {error "$n lines match {$pattern}, expected 1"}
    regsub -line -- $pattern $text [string map {\\ \\\\ & \\&} $line] text
    return $text
}

# Run a deck in its own folder, return the log's path
# The kit's .spiceinit beside the deck finds the models through PDK, so a shell
# that names another kit, or none, gets "library file not found". ngspice exits
# 0 when a command inside .control fails, so the caller reads the log. The
# benches' solver.spi goes beside the deck too, since a divider deck includes
# it by its bare name.
proc run_ngspice {folder name text} {
    global env ngspice_solver
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on PATH"}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {error "no kit .spiceinit at $spiceinit"}
    if {![file exists $ngspice_solver]} {error "no solver options at $ngspice_solver"}

    # Write the run copy beside the kit's .spiceinit and the solver options
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder $name] $text
    file copy -force $spiceinit $folder
    file copy -force $ngspice_solver $folder

    # Run with PDK set
    set log [file join $folder [file rootname $name].log]
    set old [pwd]
    cd $folder
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) ihp-sg13g2
    set status [catch {exec timeout 300 ngspice -b $name </dev/null >& $log} message]
    set env(PDK) $saved
    cd $old
    if {$status} {error "ngspice failed: [string trim $message] (see $log)"}
    return $log
}
