namespace eval ::tanseed::measure {
    namespace export return_map periodic_fit periodic_fit_mv period_of loop_shares orbit_exponent periodic_window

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

    # Mean of ln|f'| along an orbit of a map given as a command prefix that takes
    # x last, the slope by central difference over step. With noise, a seeded
    # Gaussian of that rms is added to every iterate, as the model adds its state
    # noise, so that the orbit can't settle on a marginal loop.
    proc orbit_exponent {map start discard count {noise 0.0} {seed 1} {step 1e-6}} {
        if {$count < 1 || $discard < 0} {
            error "orbit_exponent: $count cycles after $discard"
        }
        set state [expr {$seed & 0xffffffff ? $seed & 0xffffffff : 1}]
        set x $start
        set sum 0.0
        for {set cycle 0} {$cycle < $discard + $count} {incr cycle} {
            set values [lmap point [list $x [expr {$x + $step}] [expr {$x - $step}]] {{*}$map $point}]
            foreach value $values {
                if {![finite $value]} {
                    error "orbit_exponent: the map gave \"$value\" at cycle $cycle"
                }
            }
            lassign $values x above below
            if {$cycle >= $discard} {
                set sum [expr {$sum + log(max(abs($above - $below) / (2 * $step), 1e-300))}]
            }
            if {$noise > 0} {
                set first [xorshift state]
                set second [xorshift state]
                set x [expr {$x + $noise * sqrt(-2.0 * log($first)) * cos(6.283185307179586 * $second)}]
            }
        }
        expr {$sum / $count}
    }

    # the model's uniform generator, on a 32-bit state held in the caller's variable
    proc xorshift {name} {
        upvar 1 $name state
        set state [expr {($state ^ ($state << 13)) & 0xffffffff}]
        set state [expr {$state ^ ($state >> 17)}]
        set state [expr {($state ^ ($state << 5)) & 0xffffffff}]
        expr {($state + 0.5) / 4294967296.0}
    }

    # The first of values at which a family of maps, a command prefix that takes
    # the value and then x, holds a stable orbit of period 16 or less: from start,
    # without noise, after settle cycles the next length states repeat within
    # tolerance. Values whose settled orbit leaves low to high are passed over.
    # The result is the value and the period, or an empty list.
    proc periodic_window {map values start settle length tolerance low high} {
        if {$length < 32} {
            error "periodic_window: $length states, a periodic fit needs 32"
        }
        foreach value $values {
            set x $start
            set states {}
            set inside 1
            for {set cycle 0} {$cycle < $settle + $length} {incr cycle} {
                set x [{*}$map $value $x]
                if {![finite $x]} {
                    error "periodic_window: the orbit at $value reached \"$x\""
                }
                if {$cycle >= $settle} {
                    if {$x < $low || $x > $high} {
                        set inside 0
                        break
                    }
                    lappend states $x
                }
            }
            if {!$inside} continue
            set period [period_of $states $tolerance]
            if {$period ne ""} {
                return [list $value $period]
            }
        }
        return {}
    }
}
