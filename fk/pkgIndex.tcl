package ifneeded fukuro 0.1 [list source [file join $dir fk.tcl]]
