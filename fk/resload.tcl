# fk/resload.tcl: matched rppd load pair
