namespace eval ::tanseed::measure {
    namespace export trim_choose segment_exponents

    # runs maps each code to {widths {...} rate_mhz R}. The exponent of a code is
    # taken over its recorded widths (recorded_exponent), and the largest product of
    # exponent and rate wins. A code whose widths can't be fitted keeps its error in
    # the table and is never chosen.
    proc trim_choose {runs} {
        set table {}
        set best ""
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
            if {$best eq "" || $product > $best_product} {
                lassign [list $code $product] best best_product
            }
        }
        if {$best eq ""} {
            error "trim_choose: no code gave a usable map fit"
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
