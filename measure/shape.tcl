namespace eval ::tanseed::measure {
    namespace export branch_slopes contracting_zone far_end_slope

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

    # Straight-line slope of the follower branch over its lowest span volts, from
    # the recorded pairs, because the fitted polynomial bends where the pairs thin out.
    proc far_end_slope {pairs switch_point {span 0.020}} {
        foreach {name value} [list switch_point $switch_point span $span] {
            if {![string is double -strict $value]} {
                error "far_end_slope: $name is \"$value\", not a number"
            }
        }
        if {$span <= 0} {
            error "far_end_slope: span is $span V, it must be positive"
        }

        # follower branch
        set below {}
        foreach pair $pairs {
            if {[llength $pair] != 2} {
                error "far_end_slope: \"$pair\" is not a pair of x and y"
            }
            foreach value $pair {
                if {![string is double -strict $value]} {
                    error "far_end_slope: \"$pair\" holds \"$value\", not a number"
                }
            }
            if {[lindex $pair 0] < $switch_point} {
                lappend below $pair
            }
        }
        if {![llength $below]} {
            error "far_end_slope: no pair lies below the switch point $switch_point"
        }

        # far end of the branch
        set lowest [::tcl::mathfunc::min {*}[lmap pair $below {lindex $pair 0}]]
        set window [lmap pair $below {
            if {[lindex $pair 0] - $lowest > $span} continue
            set pair
        }]
        set count [llength $window]
        if {$count < 3} {
            error "far_end_slope: $count pairs within $span V of the lowest x $lowest, at least 3 are needed"
        }

        set highest [::tcl::mathfunc::max {*}[lmap pair $window {lindex $pair 0}]]
        if {$highest == $lowest} {
            error "far_end_slope: the $count pairs within $span V of the lowest x all have x = $lowest"
        }

        lassign [mean_point $window] x_mean y_mean
        set sxx 0.0
        set sxy 0.0
        foreach pair $window {
            lassign $pair x y
            set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
            set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        }
        set slope [expr {$sxy / $sxx}]
        set rss 0.0
        foreach pair $window {
            lassign $pair x y
            set rss [expr {$rss + ($y - $y_mean - $slope * ($x - $x_mean)) ** 2}]
        }
        dict create slope $slope error [expr {sqrt($rss / ($count - 2) / $sxx)}] count $count \
            from $lowest to $highest
    }

    proc mean_point {pairs} {
        set count [llength $pairs]
        list [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / double($count)}] \
             [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / double($count)}]
    }
}
