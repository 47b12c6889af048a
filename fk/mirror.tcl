# fk/mirror.tcl: current mirror in unit devices
