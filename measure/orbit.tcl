namespace eval ::tanseed::measure {
    namespace export return_map periodic_fit periodic_fit_mv period_of

    proc return_map {sequence} {
        lmap x [lrange $sequence 0 end-1] y [lrange $sequence 1 end] {list $x $y}
    }

    # largest |x_n+p - x_n| of every window. Both cycles of a difference must lie
    # inside the window, which is the stricter reading of the definition.
    proc window_fits {sequence period window} {
        if {$period < 1 || $period >= $window} {
            error "period $period does not fit a window of $window cycles"
        }
        set count [llength $sequence]
        if {$count < $window} {
            error "$count values, a window needs $window"
        }
        set steps [lmap x [lrange $sequence 0 end-$period] y [lrange $sequence $period end] {
            expr {abs($y - $x)}
        }]
        set result {}
        for {set start 0} {$start + $window <= $count} {incr start} {
            set last [expr {$start + $window - $period - 1}]
            lappend result [lindex [pick max [lrange $steps $start $last]] 1]
        }
        return $result
    }

    # smallest window fit over periods 1 to periods, with its period and first cycle
    proc periodic_fit {sequence {periods 16} {window 32}} {
        set fits {}
        set labels {}
        for {set period 1} {$period <= $periods} {incr period} {
            set start 0
            foreach fit [window_fits $sequence $period $window] {
                lappend fits $fit
                lappend labels [list $period $start]
                incr start
            }
        }
        lassign [pick min $fits] best fit
        lassign [lindex $labels $best] period start
        dict create fit $fit period $period start $start
    }

    # v_c in volts
    proc periodic_fit_mv {vc} {
        expr {1e3 * [dict get [periodic_fit $vc] fit]}
    }

    # smallest period whose best window fits under tolerance, or an empty string
    proc period_of {sequence tolerance {periods 16} {window 32}} {
        for {set period 1} {$period <= $periods} {incr period} {
            if {[lindex [pick min [window_fits $sequence $period $window]] 1] < $tolerance} {
                return $period
            }
        }
        return ""
    }
}
