namespace eval ::tanseed::measure {
    namespace export trim_choose segment_exponents

    # runs maps each code to {widths {...} rate_mhz R}. The exponent of a code is
    # taken over its recorded widths (recorded_exponent). Each code is scored by the
    # smallest product of exponent and rate among itself and its neighbouring codes,
    # and the best score wins, the code's own product breaking a tie. A periodic
    # window moves when supply or temperature leave the trim conditions, so a code
    # beside one is passed over. A code whose widths can't be fitted keeps its
    # error in the table, is never chosen and counts as the worst neighbour.
    proc trim_choose {runs} {
        set table {}
        set products {}
        dict for {code run} $runs {
            set rate [dict get $run rate_mhz]
            if {[catch {
                set pairs [return_map [dict get $run widths]]
                set exponent [recorded_exponent [fit_map $pairs] $pairs]
            } message]} {
                dict set table $code [dict create error $message rate_mhz $rate]
                continue
            }
            set product [expr {$exponent * $rate}]
            dict set table $code [dict create lyapunov $exponent rate_mhz $rate product $product]
            dict set products $code $product
        }
        if {![dict size $products]} {
            error "trim_choose: no code gave a usable map fit"
        }

        set best ""
        dict for {code product} $products {
            set nearby $product
            foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
                if {![dict exists $table $neighbour]} continue
                if {[dict exists $products $neighbour]} {
                    set nearby [expr {min($nearby, [dict get $products $neighbour])}]
                } else {
                    set nearby -Inf
                }
            }
            dict set table $code nearby $nearby
            if {$best eq "" || $nearby > $best_nearby || ($nearby == $best_nearby && $product > $best_product)} {
                lassign [list $code $nearby $product] best best_nearby best_product
            }
        }
        dict create code $best table $table
    }

    # exponent of each of count disjoint segments of length cycles, in order
    proc segment_exponents {widths length count} {
        if {[llength $widths] < $length * $count} {
            error "segment_exponents: [llength $widths] cycles, $count segments of $length need [expr {$length * $count}]"
        }
        set exponents {}
        for {set index 0} {$index < $count} {incr index} {
            set segment [lrange $widths [expr {$index * $length}] [expr {($index + 1) * $length - 1}]]
            set pairs [return_map $segment]
            lappend exponents [recorded_exponent [fit_map $pairs] $pairs]
        }
        return $exponents
    }
}
