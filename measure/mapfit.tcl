namespace eval ::tanseed::measure {
    namespace export fit_map map_value map_slope lyapunov recorded_exponent check_orientation check_orientation_file

    variable max_degree 3
    variable min_points 4

    proc dot {a b} {
        set sum 0.0
        foreach x $a y $b {
            set sum [expr {$sum + $x * $y}]
        }
        return $sum
    }

    # one Gram-Schmidt step: the column made orthogonal to the basis, its weights
    # on the basis and its norm
    proc orthogonalise {basis column} {
        set vector $column
        set row {}
        foreach q $basis {
            set weight [dot $q $vector]
            lappend row $weight
            set vector [lmap v $vector b $q {expr {$v - $weight * $b}}]
        }
        list $row $vector [expr {sqrt([dot $vector $vector])}]
    }

    # the orthogonalised column joins the basis, its weights the triangle, and
    # its share of the residual is taken out
    proc extend_basis {basis_name triangle_name projections_name residual_name row vector norm} {
        upvar 1 $basis_name basis $triangle_name triangle $projections_name projections $residual_name residual
        lappend row $norm
        lappend triangle $row
        set q [lmap v $vector {expr {$v / $norm}}]
        lappend basis $q
        set weight [dot $q $residual]
        lappend projections $weight
        set residual [lmap r $residual b $q {expr {$r - $weight * $b}}]
    }

    # coefficients from the triangle of Gram-Schmidt weights and the projections
    proc back_substitute {triangle projections} {
        set top [expr {[llength $projections] - 1}]
        set coef [lrepeat [llength $projections] 0.0]
        for {set k $top} {$k >= 0} {incr k -1} {
            set sum [lindex $projections $k]
            for {set j [expr {$k + 1}]} {$j <= $top} {incr j} {
                set sum [expr {$sum - [lindex $triangle $j $k] * [lindex $coef $j]}]
            }
            lset coef $k [expr {$sum / [lindex $triangle $k $k]}]
        }
        return $coef
    }

    # least squares in powers of x - center, by modified Gram-Schmidt. The fit
    # stops below degree when the points can't carry another power, and rss
    # holds one entry per degree reached.
    proc polyfit {xs ys degree} {
        set count [llength $xs]
        set center [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
        set us [lmap x $xs {expr {$x - $center}}]
        set column [lrepeat $count 1.0]
        set residual $ys
        set basis {}
        set triangle {}
        set projections {}
        set rss {}
        for {set power 0} {$power <= $degree} {incr power} {
            lassign [orthogonalise $basis $column] row vector norm
            if {$norm <= 1e-9 * sqrt([dot $column $column])} {
                break
            }
            extend_basis basis triangle projections residual $row $vector $norm
            lappend rss [dot $residual $residual]
            set column [lmap c $column u $us {expr {$c * $u}}]
        }

        set coef [back_substitute $triangle $projections]
        dict create center $center coef $coef rss $rss
    }

    proc poly_value {branch x} {
        set u [expr {$x - [dict get $branch center]}]
        set value 0.0
        foreach c [lreverse [dict get $branch coef]] {
            set value [expr {$value * $u + $c}]
        }
        return $value
    }

    proc poly_slope {branch x} {
        set u [expr {$x - [dict get $branch center]}]
        set coef [dict get $branch coef]
        set slope 0.0
        for {set power [expr {[llength $coef] - 1}]} {$power > 0} {incr power -1} {
            set slope [expr {$slope * $u + $power * [lindex $coef $power]}]
        }
        return $slope
    }

    # penalised log likelihood, lower is better
    # the floor keeps an exact fit away from log(0)
    proc score {count rss parameters floor} {
        expr {$count * log(($rss + $floor) / $count) + $parameters * log($count)}
    }

    proc branch {side xs ys degree} {
        set fit [polyfit $xs $ys $degree]
        set branch [dict create side $side lo [lindex $xs 0] hi [lindex $xs end] \
            center [dict get $fit center] coef [dict get $fit coef] rss [lindex [dict get $fit rss] end]]
        set slope [expr {[::tcl::mathop::+ {*}[lmap x $xs {poly_slope $branch $x}]] / [llength $xs]}]
        dict set branch slope $slope
        dict set branch sense [expr {$slope > 0 ? "rising" : "falling"}]
        return $branch
    }

    # piecewise polynomial map through (x_n, x_n+1) pairs
    proc fit_map {pairs} {
        variable max_degree
        variable min_points
        set start [lindex $pairs 0 0]
        set pairs [lsort -real -index 0 $pairs]
        set xs [lmap pair $pairs {lindex $pair 0}]
        set ys [lmap pair $pairs {lindex $pair 1}]
        set count [llength $pairs]
        if {$count < 2 * $min_points} {
            error "fit_map: $count pairs, at least [expr {2 * $min_points}] are needed"
        }
        set span [expr {max(abs([lindex $xs end] - [lindex $xs 0]),
                            abs([::tcl::mathfunc::max {*}$ys] - [::tcl::mathfunc::min {*}$ys]))}]
        if {$span == 0} {
            error "fit_map: all pairs are the same point"
        }
        set floor [expr {$count * (1e-9 * $span) ** 2}]

        # one polynomial
        set scores {}
        set choices {}
        set rss [dict get [polyfit $xs $ys $max_degree] rss]
        for {set degree 1} {$degree < [llength $rss]} {incr degree} {
            lappend scores [score $count [lindex $rss $degree] [expr {$degree + 1}] $floor]
            lappend choices [list "" $degree 0]
        }

        # two branches split between neighbouring distinct x values
        for {set split $min_points} {$split <= $count - $min_points} {incr split} {
            set below [lindex $xs $split-1]
            set above [lindex $xs $split]
            if {$below == $above} {
                continue
            }
            set lower [dict get [polyfit [lrange $xs 0 $split-1] [lrange $ys 0 $split-1] \
                [expr {min($max_degree, $split - 2)}]] rss]
            set upper [dict get [polyfit [lrange $xs $split end] [lrange $ys $split end] \
                [expr {min($max_degree, $count - $split - 2)}]] rss]
            for {set low 1} {$low < [llength $lower]} {incr low} {
                for {set high 1} {$high < [llength $upper]} {incr high} {
                    set total [expr {[lindex $lower $low] + [lindex $upper $high]}]
                    lappend scores [score $count $total [expr {$low + $high + 3}] $floor]
                    lappend choices [list [expr {($below + $above) / 2.0}] $low $high $split]
                }
            }
        }
        if {![llength $scores]} {
            error "fit_map: too few distinct x values for a fit"
        }

        lassign [lindex $choices [lindex [pick min $scores] 0]] a low high split
        if {$a eq ""} {
            set branches [list [branch whole $xs $ys $low]]
        } else {
            set branches [list \
                [branch lower [lrange $xs 0 $split-1] [lrange $ys 0 $split-1] $low] \
                [branch upper [lrange $xs $split end] [lrange $ys $split end] $high]]
        }
        set total [::tcl::mathop::+ {*}[lmap branch $branches {dict get $branch rss}]]
        set fit [dict create a $a branches $branches rms [expr {sqrt($total / $count)}] \
            lo [lindex $xs 0] hi [lindex $xs end] start $start]
        foreach sense {rising falling} {
            dict set fit $sense [lmap branch $branches {
                if {[dict get $branch sense] ne $sense} continue
                dict get $branch side
            }]
        }
        return $fit
    }

    proc branch_at {fit x} {
        set branches [dict get $fit branches]
        if {[llength $branches] == 1 || $x < [dict get $fit a]} {
            return [lindex $branches 0]
        }
        return [lindex $branches 1]
    }

    proc map_value {fit x} {
        poly_value [branch_at $fit $x] $x
    }

    proc map_slope {fit x} {
        poly_slope [branch_at $fit $x] $x
    }

    # mean of ln|f'| along an orbit of the fitted map. The fit is trusted up to 5%
    # of the data range beyond its ends, because a finite record rarely reaches
    # the true ends of the attractor. An orbit that goes further is reflected back
    # at that edge and counted in folds.
    proc lyapunov {fit {start ""} {discard 200} {count 20000}} {
        set margin [expr {0.05 * ([dict get $fit hi] - [dict get $fit lo])}]
        set lo [expr {[dict get $fit lo] - $margin}]
        set hi [expr {[dict get $fit hi] + $margin}]
        if {$start eq ""} {
            set start [dict get $fit start]
        }
        if {$start < $lo || $start > $hi} {
            error "lyapunov: start $start is outside the data range $lo to $hi"
        }
        set x $start
        set sum 0.0
        set folds 0
        for {set step 0} {$step < $discard + $count} {incr step} {
            if {$step >= $discard} {
                set sum [expr {$sum + log(max(abs([map_slope $fit $x]), 1e-300))}]
            }
            set x [map_value $fit $x]
            if {$x > $hi} {
                set x [expr {max($lo, 2 * $hi - $x)}]
                incr folds
            } elseif {$x < $lo} {
                set x [expr {min($hi, 2 * $lo - $x)}]
                incr folds
            }
        }
        dict create exponent [expr {$sum / $count}] folds $folds
    }

    # mean of ln|f'| of the fitted map over the recorded points themselves. A short
    # record leaves gaps where the fit can bend into a flat spot that an orbit of the
    # fitted map then settles on, while the recorded points visit it only as often as
    # the circuit did.
    proc recorded_exponent {fit pairs} {
        if {![llength $pairs]} {
            error "recorded_exponent: no pairs"
        }
        set sum 0.0
        foreach pair $pairs {
            set sum [expr {$sum + log(max(abs([map_slope $fit [lindex $pair 0]]), 1e-300))}]
        }
        expr {$sum / [llength $pairs]}
    }

    # For a v_c map the Md branch must rise above the switch point a and the
    # source-follower branch must fall below it. The result is empty when they do.
    proc check_orientation {fit} {
        if {[dict get $fit a] eq ""} {
            return "one polynomial fits best, no switch point"
        }
        lassign [lmap branch [dict get $fit branches] {dict get $branch sense}] lower upper
        if {$lower eq "falling" && $upper eq "rising"} {
            return ""
        }
        return "the branch below a = [dict get $fit a] is $lower and the one above is $upper"
    }

    proc check_orientation_file {path} {
        set problem [check_orientation [fit_map [read_pairs $path]]]
        if {$problem ne ""} {
            return "$path: $problem"
        }
        return ""
    }
}
