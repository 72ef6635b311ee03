package ifneeded terbik 0.1 [list source [file join $dir terbik.tcl]]
