package ifneeded kutro 0.1 [list source [file join $dir kutro.tcl]]
