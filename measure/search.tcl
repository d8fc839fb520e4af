namespace eval ::tanseed::measure {
    namespace export search_end search_spread

    # the calibrator's binary search on counts of ones: a step keeps its trial bit
    # when more than half of the samples were ones, and a tie clears it
    proc search_end {fraction samples draw} {
        set code 8
        for {set step 0} {$step < 4} {incr step} {
            set trial [expr {8 >> $step}]
            set ones [{*}$draw $samples [{*}$fraction $code]]
            if {$ones <= $samples / 2} {
                set code [expr {$code & ~$trial}]
            }
            if {$step < 3} {
                set code [expr {$code | ($trial >> 1)}]
            }
        }
        return $code
    }

    proc binomial {samples probability} {
        set ones 0
        for {set sample 0} {$sample < $samples} {incr sample} {
            if {rand() < $probability} {
                incr ones
            }
        }
        return $ones
    }

    # ones fraction at a threshold code, falling by slope a code through 0.5 at median
    proc linear_fraction {median slope code} {
        expr {min(1.0, max(0.0, 0.5 - $slope * ($code - $median)))}
    }

    # end codes of repeated searches with binomial counts, from a fixed seed
    proc search_spread {median slope samples trials seed} {
        foreach {name value} [list median $median slope $slope samples $samples trials $trials seed $seed] {
            if {![string is double -strict $value] || ($name in {samples trials seed} && ![string is integer -strict $value])} {
                error "search_spread: $name is '$value', not a number"
            }
        }
        expr {srand($seed)}
        set ends {}
        for {set trial 0} {$trial < $trials} {incr trial} {
            lappend ends [search_end [list linear_fraction $median $slope] $samples binomial]
        }
        return $ends
    }
}
