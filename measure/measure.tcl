package require Tcl 8.6

apply {{home} {
    foreach part {pick wrdata cycles orbit mapfit coupling modelfit bits shape trim steps raw devices search flowreport health} {
        source [file join $home $part.tcl]
    }
}} [file dirname [file normalize [info script]]]

package provide tanseed::measure 1.0
