namespace eval ::tanseed::measure {
    namespace export branch_slopes contracting_zone

    # slopes of the fitted branches at the attractor's ends and beside the switch
    # point, each taken a step inside its branch
    proc branch_slopes {fit} {
        set a [dict get $fit a]
        if {$a eq ""} {
            error "branch_slopes: the fit has one branch and no switch point"
        }
        if {[check_orientation $fit] ne ""} {
            error "branch_slopes: [check_orientation $fit]"
        }
        set lo [dict get $fit lo]
        set hi [dict get $fit hi]
        set step [expr {1e-6 * ($hi - $lo)}]
        dict create \
            md_top [map_slope $fit [expr {$hi - $step}]] \
            md_switch [map_slope $fit [expr {$a + $step}]] \
            follower_bottom [map_slope $fit [expr {$lo + $step}]] \
            follower_switch [map_slope $fit [expr {$a - $step}]]
    }

    # Width of the zone around the map's minimum where |slope| < 1, from the
    # recorded pairs themselves, since the fitted branches meet in a sharp corner.
    # Neighbours sorted by x are merged until they lie resolution apart, and the
    # secant slopes between the merged points are read outwards from the lowest one.
    proc contracting_zone {pairs {resolution 1e-3}} {
        if {[llength $pairs] < 3} {
            error "contracting_zone: [llength $pairs] pairs, at least 3 are needed"
        }
        set points {}
        set group {}
        foreach pair [lsort -real -index 0 $pairs] {
            if {[llength $group] && [lindex $pair 0] - [lindex $group 0 0] >= $resolution} {
                lappend points [mean_point $group]
                set group {}
            }
            lappend group $pair
        }
        lappend points [mean_point $group]
        set count [llength $points]
        if {$count < 3} {
            error "contracting_zone: the pairs span less than three steps of $resolution"
        }
        set lowest [lindex [pick min [lmap point $points {lindex $point 1}]] 0]
        set slopes [lmap left [lrange $points 0 end-1] right [lrange $points 1 end] {
            expr {([lindex $right 1] - [lindex $left 1]) / ([lindex $right 0] - [lindex $left 0])}
        }]

        # segments lowest-1 and lowest touch the minimum
        set first $lowest
        while {$first > 0 && abs([lindex $slopes $first-1]) < 1} {
            incr first -1
        }
        set last $lowest
        while {$last < $count - 1 && abs([lindex $slopes $last]) < 1} {
            incr last
        }
        set width [expr {[lindex $points $last 0] - [lindex $points $first 0]}]
        set span [expr {[lindex $points end 0] - [lindex $points 0 0]}]
        dict create width $width fraction [expr {$width / $span}] \
            from [lindex $points $first 0] to [lindex $points $last 0]
    }

    proc mean_point {pairs} {
        set count [llength $pairs]
        list [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / double($count)}] \
             [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / double($count)}]
    }
}
