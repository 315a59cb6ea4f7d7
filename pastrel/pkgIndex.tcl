package ifneeded pastrel 1.0 [list source [file join $dir pastrel.tcl]]
