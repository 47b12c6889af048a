# fk/ringcheck.tcl: guard-ring check
