namespace eval ::tanseed::measure {
    namespace export levels undecided bus_at audit_steps unknown_controls bits_after_done

    # inside the data bridges' band of 0.4 to 0.6 of the logic supply, where the logic sees x
    proc undecided {value supply} {
        expr {$value > 0.4 * $supply && $value < 0.6 * $supply}
    }

    # logic level of each value against half the logic supply
    proc levels {values supply} {
        set half [expr {$supply / 2.0}]
        lmap value $values {expr {$value > $half}}
    }

    # a bus read at given times, least significant pin first
    proc bus_at {times pins at supply} {
        set words [lrepeat [llength $at] 0]
        set weight 1
        foreach pin $pins {
            set bits [levels [values_at $times $pin $at] $supply]
            set words [lmap word $words bit $bits {expr {$word + $bit * $weight}}]
            set weight [expr {$weight * 2}]
        }
        return $words
    }

    # search steps: the bench's own count of ones on the raw bit over the N
    # falling clock edges before each strobe, against the logged count and the
    # code bit that the step decided
    proc audit_steps {record supply samples} {
        set times [dict get $record time]
        set half [expr {$supply / 2.0}]
        set falls [crossings $times [dict get $record clk] $half fall]
        set strobes [crossings $times [dict get $record log_strobe] $half rise]
        if {[llength $strobes] != 4} {
            error "audit_steps: [llength $strobes] strobes, four expected"
        }

        # logged values are read in the middle of the strobe pulse
        set reads [lmap strobe $strobes {expr {$strobe + 200e-9}}]
        set logged [bus_at $times [lmap bit {0 1 2 3 4 5 6 7 8 9 10} {dict get $record log_count$bit}] $reads $supply]
        set codes [bus_at $times [lmap bit {0 1 2 3} {dict get $record code$bit}] $reads $supply]

        set steps {}
        set errors 0
        foreach strobe $strobes count $logged code $codes step {0 1 2 3} {
            set edges {}
            foreach edge $falls {
                if {$edge < $strobe} {lappend edges $edge}
            }
            if {[llength $edges] < $samples} {
                error "audit_steps: step $step has only [llength $edges] clock edges before its strobe"
            }
            set edges [lrange $edges end-[expr {$samples - 1}] end]
            set raw [values_at $times [dict get $record bit_raw] $edges]
            set ones [tcl::mathop::+ {*}[levels $raw $supply]]
            set unknown [tcl::mathop::+ {*}[lmap value $raw {undecided $value $supply}]]
            set kept [expr {($code >> (3 - $step)) & 1}]
            set wanted [expr {$ones > $samples / 2}]
            set wrong [expr {$ones != $count || $kept != $wanted || $unknown > 0}]
            incr errors $wrong
            lappend steps [dict create step $step counted $ones logged $count code $code kept $kept \
                unknown $unknown wrong $wrong]
        }
        return [dict create errors $errors steps $steps code [lindex $codes end]]
    }

    # rising clock edges at which RST_N, EN or LONG sat inside the data band
    proc unknown_controls {record supply} {
        set times [dict get $record time]
        set rises [crossings $times [dict get $record clk] [expr {$supply / 2.0}] rise]
        set unknown 0
        foreach pin {rst_n en long} {
            foreach value [values_at $times [dict get $record $pin] $rises] {
                incr unknown [undecided $value $supply]
            }
        }
        return $unknown
    }

    # the bits on BIT at the rising clock edges after DONE rises
    proc bits_after_done {record supply count} {
        set times [dict get $record time]
        set half [expr {$supply / 2.0}]
        set done [lindex [crossings $times [dict get $record done] $half rise] 0]
        if {$done eq ""} {
            error "bits_after_done: DONE never rises"
        }
        # the first bit is the one read after DONE rose, not at the edge that raised it
        set edges {}
        foreach edge [crossings $times [dict get $record clk] $half rise] {
            if {$edge - 20e-9 > $done && [llength $edges] < $count} {lappend edges $edge}
        }
        if {[llength $edges] < $count} {
            error "bits_after_done: only [llength $edges] clock edges after DONE, $count wanted"
        }
        # BIT moves on the falling edge, so it is read just before each rising one
        set values [values_at $times [dict get $record bit] [lmap edge $edges {expr {$edge - 20e-9}}]]
        foreach value $values edge $edges {
            if {[undecided $value $supply]} {
                error "bits_after_done: BIT is undecided ($value V) before the clock edge at $edge s"
            }
        }
        levels $values $supply
    }
}
