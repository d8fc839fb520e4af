package ifneeded tanseed::measure 1.0 [list source [file join $dir measure.tcl]]
