namespace eval ::tanseed::measure {
    namespace export return_map periodic_fit periodic_fit_mv period_of loop_shares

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

    # Share of runs of v_c (volts, each of the given length) whose periodic fit comes
    # under each limit in mV: a run comes near a loop of period 16 or less when some
    # window of it fits that loop within the limit, the orbit figure's own definition.
    proc loop_shares {runs length limits_mv} {
        if {[llength $runs] == 0} {
            error "loop_shares: no runs"
        }
        set near [lrepeat [llength $limits_mv] 0]
        set index 0
        foreach run $runs {
            if {[llength $run] != $length} {
                error "loop_shares: run $index holds [llength $run] states, not $length"
            }
            foreach value $run {
                if {![string is double -strict $value] || $value != $value} {
                    error "loop_shares: run $index holds \"$value\", not a number"
                }
            }
            set fit [periodic_fit_mv $run]
            set limit_index 0
            foreach limit $limits_mv {
                if {$fit < $limit} {
                    lset near $limit_index [expr {[lindex $near $limit_index] + 1}]
                }
                incr limit_index
            }
            incr index
        }
        lmap count $near {expr {double($count) / [llength $runs]}}
    }
}
