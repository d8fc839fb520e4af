namespace eval ::tanseed::measure {
    namespace export parting_time cross_term step_coupling equivalent_cross_term

    variable min_coupled_cycles 20

    # first time at or after from at which the two waveforms differ by more than level,
    # interpolated between the time points
    proc parting_time {times xs ys level from} {
        if {[llength $xs] != [llength $times] || [llength $ys] != [llength $times]} {
            error "parting_time: [llength $times] times for [llength $xs] and [llength $ys] values"
        }
        set last_time ""
        set index 0
        foreach time $times x $xs y $ys {
            if {![finite $time] || ![finite $x] || ![finite $y]} {
                error "parting_time: point $index is not three numbers: \"$time\" \"$x\" \"$y\""
            }
            set gap [expr {abs($x - $y)}]
            if {$time >= $from && $gap > $level} {
                if {$last_time eq "" || $last_time < $from} {
                    return $time
                }
                return [expr {$last_time + ($level - $last_gap) * ($time - $last_time) / ($gap - $last_gap)}]
            }
            set last_time $time
            set last_gap $gap
            incr index
        }
        error "parting_time: the waveforms stay within $level of each other after $from"
    }

    # A's map fitted to its recorded pairs, and for each branch its rows
    # {v_A(n) v_A(n+1) y(n) y(n+1)} sorted by v_A(n)
    proc coupled_rows {caller xs ys} {
        variable min_coupled_cycles
        if {[llength $xs] != [llength $ys]} {
            error "$caller: [llength $xs] states of A for [llength $ys] of the partner"
        }
        set count [expr {[llength $xs] - 1}]
        if {$count < $min_coupled_cycles} {
            error "$caller: $count cycles, at least $min_coupled_cycles are needed"
        }
        foreach name {xs ys} {
            set index 0
            foreach value [set $name] {
                if {![finite $value]} {
                    error "$caller: entry $index of $name is \"$value\", not a number"
                }
                incr index
            }
        }
        set fit [fit_map [return_map $xs]]
        set a [dict get $fit a]
        set groups {}
        foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] partner [lrange $ys 0 end-1] partner_next [lrange $ys 1 end] {
            set side [expr {$a eq "" ? "whole" : $x < $a ? "lower" : "upper"}]
            dict lappend groups $side [list $x $next $partner $partner_next]
        }
        dict for {side rows} $groups {
            dict set groups $side [lsort -real -index 0 $rows]
        }
        list $fit $groups $count
    }

    # what is left of each column after least squares on the branch's powers of v_A(n)
    proc branch_residuals {rows degree columns} {
        set here [lmap row $rows {lindex $row 0}]
        set result {}
        foreach values $columns {
            set fit [polyfit $here $values $degree]
            lappend result [lmap x $here value $values {expr {$value - [poly_value $fit $x]}}]
        }
        lappend result [llength [dict get $fit coef]]
    }

    # slope through the origin of own on partner, with its standard error
    proc origin_slope {own partner freedom} {
        set spread [dot $partner $partner]
        if {$spread <= 1e-18 * [llength $partner]} {
            return ""
        }
        set slope [expr {[dot $own $partner] / $spread}]
        set left [lmap r $own p $partner {expr {$r - $slope * $p}}]
        set rss [dot $left $left]
        dict create slope $slope error [expr {sqrt($rss / $freedom / $spread)}] rss $rss
    }

    # Cross term k of v_A(n+1) = (1 - k) f_A(v_A(n)) + k y(n+1), where xs holds A's states
    # at A's cycle starts and ys the partner's at the same times. A map fitted to the
    # coupled pairs alone takes up part of the coupling and about halves k, so f_A and k
    # are fitted together: fit_map sets the branches, and both v_A(n+1) and y(n+1) are
    # projected on the branch polynomials before k is taken from what is left of them.
    proc cross_term {xs ys} {
        lassign [coupled_rows cross_term $xs $ys] record_fit groups count
        set own_residuals {}
        set partner_residuals {}
        set parameters 1
        foreach branch [dict get $record_fit branches] {
            set rows [dict get $groups [dict get $branch side]]
            lassign [branch_residuals $rows [expr {[llength [dict get $branch coef]] - 1}] [list \
                [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 3}]]] own partner used
            lappend own_residuals {*}$own
            lappend partner_residuals {*}$partner
            incr parameters $used
        }
        set result [origin_slope $own_residuals $partner_residuals [expr {$count - $parameters}]]
        if {$result eq ""} {
            error "cross_term: the partner's state follows A's map, so nothing sets k"
        }
        set k [dict get $result slope]
        if {$k >= 1} {
            error "cross_term: k = $k, A follows its partner and has no map of its own"
        }

        # A's own map: the pairs with the partner's share taken out, on the same branches
        set branches {}
        set total 0.0
        foreach branch [dict get $record_fit branches] {
            set side [dict get $branch side]
            set rows [dict get $groups $side]
            set own [branch $side [lmap row $rows {lindex $row 0}] [lmap row $rows {
                expr {([lindex $row 1] - $k * [lindex $row 3]) / (1 - $k)}
            }] [expr {[llength [dict get $branch coef]] - 1}]]
            lappend branches $own
            set total [expr {$total + [dict get $own rss]}]
        }
        set own_fit [dict replace $record_fit branches $branches rms [expr {sqrt($total / $count)}]]
        foreach sense {rising falling} {
            dict set own_fit $sense [lmap branch $branches {
                if {[dict get $branch sense] ne $sense} continue
                dict get $branch side
            }]
        }

        dict create k $k error [dict get $result error] cycles $count \
            rms [expr {sqrt([dict get $result rss] / $count)}] own_fit $own_fit record_fit $record_fit
    }

    # Share of the partner's change y(n+1) - y(n) that reaches A on the rising branch of
    # A's map, v_A(n+1) = g(v_A(n)) + share (y(n+1) - y(n)). There the state node floats
    # through the whole cycle, so a coupling capacitor gives its divider ratio. Pairs
    # within 5% of the attractor of the switch point are left out, since the partner's
    # steps blur the corner and would put some of the other branch's pairs on this one.
    proc step_coupling {xs ys} {
        variable min_coupled_cycles
        lassign [coupled_rows step_coupling $xs $ys] fit groups
        set rising [dict get $fit rising]
        if {[llength $rising] != 1} {
            error "step_coupling: A's map has [llength $rising] rising branches, one is needed"
        }
        set branch [lindex [dict get $fit branches] [lsearch [lmap branch [dict get $fit branches] {
            dict get $branch side
        }] $rising]]
        set margin [expr {0.05 * ([dict get $fit hi] - [dict get $fit lo])}]
        set a [dict get $fit a]
        set rows [lmap row [dict get $groups $rising] {
            if {abs([lindex $row 0] - $a) < $margin} continue
            set row
        }]
        if {[llength $rows] < $min_coupled_cycles} {
            error "step_coupling: [llength $rows] cycles on the rising branch, at least $min_coupled_cycles are needed"
        }
        lassign [branch_residuals $rows [expr {[llength [dict get $branch coef]] - 1}] [list \
            [lmap row $rows {lindex $row 1}] [lmap row $rows {expr {[lindex $row 3] - [lindex $row 2]}}]]] \
            own partner used
        set result [origin_slope $own $partner [expr {[llength $rows] - $used - 1}]]
        if {$result eq ""} {
            error "step_coupling: the partner's steps follow A's map, so nothing sets the share"
        }
        dict create share [dict get $result slope] error [dict get $result error] cycles [llength $rows]
    }

    # Diffusive cross term equivalent to the capacitive coupling, from the recorded map's
    # slope f' and the share s of the partner's step on the rising branch, where C3 floats.
    # A shared capacitor leaves the common mode alone and scales the difference mode's
    # change by (1 - s) / (1 + s), so on that branch the channel alone would have the slope
    # (f' - s) / (1 - s) while the difference of the two states grows by 1 + (f' - 1) / (1 + s).
    # On the falling branch the follower drives C3 from B and the share is taken as 0.
    # k is the diffusive coupling that takes the same log of growth from every cycle,
    # tanh(delta / 2), and the exponent is that of the channel alone over its recorded states.
    # The result carries step_coupling's own, so callers need not fit the share again.
    proc equivalent_cross_term {xs ys} {
        lassign [coupled_rows equivalent_cross_term $xs $ys] fit groups count
        set step [step_coupling $xs $ys]
        set share [dict get $step share]
        if {$share <= -1 || $share >= 1} {
            error "equivalent_cross_term: share $share of the partner's step is outside -1 to 1"
        }
        set rising [dict get $fit rising]
        set alone 0.0
        set apart 0.0
        foreach x [lrange $xs 0 end-1] {
            set slope [map_slope $fit $x]
            if {[dict get [branch_at $fit $x] side] in $rising} {
                set own [expr {($slope - $share) / (1 - $share)}]
                set difference [expr {1 + ($slope - 1) / (1 + $share)}]
            } else {
                set own $slope
                set difference $slope
            }
            set alone [expr {$alone + log(max(abs($own), 1e-300))}]
            set apart [expr {$apart + log(max(abs($difference), 1e-300))}]
        }
        set delta [expr {($alone - $apart) / $count}]
        dict create k [expr {tanh($delta / 2)}] exponent [expr {$alone / $count}] share $share \
            cycles $count step $step
    }
}
