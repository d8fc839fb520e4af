namespace eval ::tanseed::measure {
    namespace export pick

    # index and value of the smallest or largest entry, the first one on ties
    proc pick {how values} {
        if {$how ni {min max}} {
            error "pick: expected min or max, got \"$how\""
        }
        if {![llength $values]} {
            error "pick: no values to choose from"
        }
        set best 0
        set best_value [lindex $values 0]
        set index 0
        foreach value $values {
            if {$how eq "max" ? $value > $best_value : $value < $best_value} {
                set best $index
                set best_value $value
            }
            incr index
        }
        return [list $best $best_value]
    }
}
