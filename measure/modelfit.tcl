namespace eval ::tanseed::measure {
    namespace export least_squares cycle_table fit_multivibrator fit_sawtooth model_width model_next median \
        model_switch_point

    # coefficients of the columns that fit ys best, by modified Gram-Schmidt
    proc least_squares {columns ys} {
        set basis {}
        set triangle {}
        set projections {}
        set residual $ys
        foreach column $columns {
            if {[llength $column] != [llength $ys]} {
                error "least_squares: a column of [llength $column] values for [llength $ys] points"
            }
            lassign [orthogonalise $basis $column] row vector norm
            if {$norm <= 1e-12 * sqrt([dot $column $column])} {
                error "least_squares: the columns are dependent on these points"
            }
            extend_basis basis triangle projections residual $row $vector $norm
        }
        set coef [back_substitute $triangle $projections]
        list $coef [expr {sqrt([dot $residual $residual] / [llength $ys])}]
    }

    proc powers {values degree} {
        set columns [list [lrepeat [llength $values] 1.0]]
        for {set power 1} {$power <= $degree} {incr power} {
            lappend columns [lmap value $values {expr {$value ** $power}}]
        }
        return $columns
    }

    proc mean {values} {
        expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
    }

    # Cycles of a record from the first start at or after from: starts in s, widths
    # in ns, and v_c at every start. A cycle begins where osc rises through level.
    proc cycle_table {times osc states level from count} {
        set rises [rises_from $times $osc $level $from]
        if {[llength $rises] < $count + 1} {
            error "cycle_table: [llength $rises] cycle starts after [format %.3f [expr {$from * 1e6}]] us, [expr {$count + 1}] needed"
        }
        set starts [lrange $rises 0 $count]
        set falls [crossings $times $osc $level fall]
        set index 0
        set widths {}
        foreach start [lrange $starts 0 end-1] {
            while {$index < [llength $falls] && [lindex $falls $index] <= $start} {
                incr index
            }
            lappend widths [expr {([lindex $falls $index] - $start) * 1e9}]
        }
        dict create starts $starts widths $widths states [values_at $times $states $starts]
    }

    # Variables of the follower width: the distance below the switch point,
    # for the provisional fits, and its square root, for the model itself.
    # States above the switch point take the width at the switch point.
    proc distance_below {switch_point vc} {
        expr {$switch_point - $vc}
    }

    proc root_below {switch_point vc} {
        expr {$vc < $switch_point ? sqrt($switch_point - $vc) : 0.0}
    }

    proc follower_width {model variable} {
        set width 0.0
        for {set power 4} {$power >= 0} {incr power -1} {
            set width [expr {$width * $variable + [dict get $model follower_width$power]}]
        }
        return $width
    }

    # C3 settles a gate-source voltage below B's peak
    proc follower_next {model width} {
        expr {[dict get $model follower_offset] + [dict get $model follower_gain] * $width}
    }

    # model equations, as tanseed_model.sv has them
    proc model_width {model vc} {
        dict with model {
            if {$vc >= $switch_point} {
                return [expr {$width_floor + $width_scale / ($vc - $width_threshold) ** 2}]
            }
        }
        follower_width $model [root_below [dict get $model switch_point] $vc]
    }

    proc model_next {model vc} {
        set width [model_width $model $vc]
        if {$vc < [dict get $model switch_point]} {
            return [follower_next $model $width]
        }
        dict with model {
            expr {$vc - $md_step - $md_rate * ($width + $charge_time)}
        }
    }

    # Where a function first rises through zero from lo towards hi, on a grid of
    # 100 points and then by bisection. The follower's polynomials can turn back
    # beyond the data, so a later crossing is never taken. The function is a
    # command prefix that takes the voltage last.
    proc first_rise {function lo hi what} {
        if {[{*}$function $lo] >= 0} {
            error "fit_multivibrator: $what between $lo and $hi V"
        }
        set below $lo
        set above ""
        for {set index 1} {$index <= 100} {incr index} {
            set point [expr {$lo + ($hi - $lo) * $index / 100.0}]
            if {[{*}$function $point] > 0} {
                set above $point
                break
            }
            set below $point
        }
        if {$above eq ""} {
            error "fit_multivibrator: $what between $lo and $hi V"
        }
        for {set step 0} {$step < 50} {incr step} {
            set middle [expr {($below + $above) / 2}]
            if {[{*}$function $middle] > 0} {
                set above $middle
            } else {
                set below $middle
            }
        }
        expr {($below + $above) / 2}
    }

    # where the Md branch, with the square-law width, meets the follower branch
    proc model_switch_point {model lo hi variable} {
        set gap {{model variable vc} {
            set follower [follower_next $model [follower_width $model [$variable [dict get $model switch_point] $vc]]]
            dict with model {
                set square [expr {$width_floor + $width_scale / ($vc - $width_threshold) ** 2}]
                expr {($vc - $md_step - $md_rate * ($square + $charge_time)) - $follower}
            }
        } ::tanseed::measure}
        first_rise [list apply $gap $model $variable] $lo $hi "the Md and follower branches do not cross"
    }

    # Map, pulse width and cycle time of the multivibrator from one run of cycles:
    # states holds v_c at every start (one more than widths), periods the cycle
    # times in ns. The cycles are first split by whether they lower v_c (Md
    # branch) or raise it (follower branch), and then twice more by the switch
    # point of the fit before, since a cycle just below the switch point lands
    # low and lowers v_c, while its pulse follows the follower's law.
    proc fit_multivibrator {states widths periods} {
        set count [llength $widths]
        if {[llength $states] != $count + 1 || [llength $periods] != $count} {
            error "fit_multivibrator: [llength $states] states, $count widths and [llength $periods] periods do not belong together"
        }
        set cycles {}
        foreach vc [lrange $states 0 end-1] next [lrange $states 1 end] width $widths period $periods {
            if {![string is double -strict $width] || ![string is double -strict $period] || $width <= 0 || $period <= $width} {
                error "fit_multivibrator: a cycle of width $width ns and period $period ns"
            }
            lappend cycles [list $vc $next $width $period]
        }
        set lowest [::tcl::mathfunc::min {*}$states]
        set highest [::tcl::mathfunc::max {*}$states]
        # The model's width law is a quartic in the root of the distance below
        # the switch point, which keeps its slope down to the bottom of the
        # attractor. A cubic in the distance flattened there and let the model
        # settle on a short orbit, and a cubic in the root still came out too
        # flat over the branch's lowest 20 mV. The root fits only about the
        # right switch point, so the first passes use the distance, and the last
        # ones search the switch point at which the root's fit meets the Md branch.
        set switch_point ""
        foreach variable {distance_below distance_below distance_below root_below root_below} {
            set md {}
            set follower {}
            foreach cycle $cycles {
                lassign $cycle vc next
                if {$switch_point eq "" ? $next < $vc : $vc >= $switch_point} {
                    lappend md $cycle
                } else {
                    lappend follower $cycle
                }
            }
            if {[llength $md] < 8 || [llength $follower] < 6} {
                error "fit_multivibrator: [llength $md] Md and [llength $follower] follower cycles, at least 8 and 6 are needed"
            }
            set follower_vc [lmap cycle $follower {lindex $cycle 0}]
            set follower_width [lmap cycle $follower {lindex $cycle 2}]
            set model [fit_branches $md $follower]
            set charge_time [mean [lmap width $widths period $periods {expr {$period - $width}}]]
            dict set model charge_time $charge_time
            if {$variable eq "distance_below"} {
                set switch_point [model_switch_point $model $lowest $highest $variable]
                dict set model switch_point $switch_point
                set model [fit_follower_width $model $follower_vc $follower_width $variable]
            } else {
                set model [root_switch_point $model $follower_vc $follower_width \
                    [expr {$switch_point - 0.05}] [expr {$switch_point + 0.05}]]
                set switch_point [dict get $model switch_point]
            }
        }
        dict set model state_low $lowest
        dict set model state_high $highest
        return $model
    }

    # The follower width about the model's switch point, a quartic in the root
    # and a cubic in the distance, whose higher terms run away beyond the data
    proc fit_follower_width {model follower_vc follower_width variable} {
        set switch_point [dict get $model switch_point]
        set degree [expr {$variable eq "root_below" ? 4 : 3}]
        lassign [least_squares [powers [lmap vc $follower_vc {$variable $switch_point $vc}] $degree] $follower_width] coef rms
        foreach power {0 1 2 3 4} {
            dict set model follower_width$power [expr {$power <= $degree ? [lindex $coef $power] : 0.0}]
        }
        dict set model follower_width_rms $rms
    }

    # The switch point at which the follower width, fitted in its root about that
    # point, continues the Md branch, the first such point above lo.
    proc root_switch_point {model follower_vc follower_width lo hi} {
        set refit {{model follower_vc follower_width switch_point} {
            dict set model switch_point $switch_point
            fit_follower_width $model $follower_vc $follower_width root_below
        } ::tanseed::measure}
        set gap {{refit model follower_vc follower_width switch_point} {
            set model [apply $refit $model $follower_vc $follower_width $switch_point]
            expr {[model_next $model $switch_point] - [follower_next $model [dict get $model follower_width0]]}
        } ::tanseed::measure}
        set switch_point [first_rise [list apply $gap $refit $model $follower_vc $follower_width] $lo $hi \
            "the follower width does not meet the Md branch"]
        apply $refit $model $follower_vc $follower_width $switch_point
    }

    # both branches from their cycles {v_c next width period}, the follower width
    # centred on the highest follower cycle
    proc fit_branches {md follower} {
        foreach name {vc next width period} index {0 1 2 3} {
            set md_$name [lmap cycle $md {lindex $cycle $index}]
            set follower_$name [lmap cycle $follower {lindex $cycle $index}]
        }

        # follower: C3 settles a gate-source voltage below the peak of B, which grows with the pulse
        lassign [least_squares [powers $follower_width 1] $follower_next] coef
        lassign $coef follower_offset follower_gain

        # square-law width on the Md cycles, the threshold searched on a grid
        set lowest [::tcl::mathfunc::min {*}$md_vc]
        set best ""
        set from [expr {$lowest - 1.5}]
        set to [expr {$lowest - 0.005}]
        foreach pass {1 2} {
            set step [expr {($to - $from) / 200.0}]
            for {set index 0} {$index <= 200} {incr index} {
                set threshold [expr {$from + $index * $step}]
                set inverse [lmap vc $md_vc {expr {1.0 / ($vc - $threshold) ** 2}}]
                lassign [least_squares [list [lrepeat [llength $md_vc] 1.0] $inverse] $md_width] coef rms
                if {$best eq "" || $rms < [lindex $best 0]} {
                    set best [list $rms $threshold {*}$coef]
                }
            }
            set from [expr {max($from, [lindex $best 1] - $step)}]
            set to [expr {min($to, [lindex $best 1] + $step)}]
        }
        lassign $best width_rms width_threshold width_floor width_scale

        # Md step against cycle time, refitted without the cycles near the switch
        # point, where the follower's soft turn-on already holds v_c up
        set drops [lmap vc $md_vc next $md_next {expr {$vc - $next}}]
        set keep [lrepeat [llength $drops] 1]
        for {set pass 0} {$pass < 4} {incr pass} {
            set ys {}
            set ts {}
            foreach drop $drops period $md_period kept $keep {
                if {$kept} {
                    lappend ys $drop
                    lappend ts $period
                }
            }
            if {[llength $ys] < 6} {
                error "fit_multivibrator: [llength $ys] Md cycles left on the straight part of the branch"
            }
            lassign [least_squares [list [lrepeat [llength $ts] 1.0] $ts] $ys] coef
            lassign $coef md_step md_rate
            set errors [lmap drop $drops period $md_period {expr {$drop - $md_step - $md_rate * $period}}]
            set centre [median [lmap error $errors kept $keep {if {!$kept} continue; set error}]]
            set spread [expr {max(2.5e-4, 1.4826 * [median [lmap error $errors kept $keep {
                if {!$kept} continue
                expr {abs($error - $centre)}
            }]])}]
            set keep [lmap error $errors {expr {abs($error) < 4 * $spread}}]
        }

        set centre [::tcl::mathfunc::max {*}$follower_vc]
        set model [dict create width_threshold $width_threshold width_scale $width_scale \
            width_floor $width_floor md_step $md_step md_rate $md_rate \
            follower_offset $follower_offset follower_gain $follower_gain switch_point $centre width_rms $width_rms]
        fit_follower_width $model $follower_vc $follower_width distance_below
    }

    proc median {values} {
        set sorted [lsort -real $values]
        set count [llength $sorted]
        if {!$count} {
            error "median: no values"
        }
        if {$count % 2} {
            return [lindex $sorted [expr {$count / 2}]]
        }
        expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
    }

    # Sawtooth of B within a cycle: the ramp from 5 ns after the start to 3 ns
    # before the end of the pulse, and the reset level from 6 ns after the pulse
    # to 1 ns before the next start. Times in s, the fit in ns.
    proc fit_sawtooth {times values starts widths} {
        set ramp_times {}
        set ramp_values {}
        set reset_values {}
        set index 0
        set count [llength $times]
        foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] width $widths {
            while {$index < $count && [lindex $times $index] < $start} {
                incr index
            }
            while {$index < $count && [lindex $times $index] < $next} {
                set since [expr {([lindex $times $index] - $start) * 1e9}]
                if {$since >= 5 && $since <= $width - 3} {
                    lappend ramp_times $since
                    lappend ramp_values [lindex $values $index]
                } elseif {$since >= $width + 6 && $since <= ($next - $start) * 1e9 - 1} {
                    lappend reset_values [lindex $values $index]
                }
                incr index
            }
        }
        if {[llength $ramp_times] < 10 || [llength $reset_values] < 3} {
            error "fit_sawtooth: [llength $ramp_times] points on the ramps and [llength $reset_values] in reset, too few for a fit"
        }
        lassign [least_squares [powers $ramp_times 1] $ramp_values] coef rms
        dict create sawtooth_start [lindex $coef 0] sawtooth_slope [lindex $coef 1] \
            reset_level [mean $reset_values] sawtooth_rms $rms
    }
}
