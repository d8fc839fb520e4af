source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a synthetic top record: 500 ns clock high for its first half, the raw bit
# changing 20 ns after each rising edge, four strobes of a 16-sample search
proc search_record {ones_per_step logged codes {done_edge 72} {bits {}} {done_offset 1}} {
    set period 500e-9
    set edges 140
    set raw [lrepeat $edges 0]
    foreach ones $ones_per_step strobe_edge {17 34 51 68} {
        # ones at the end of each window, so a window shifted by one edge counts another number
        for {set k [expr {$strobe_edge - $ones}]} {$k < $strobe_edge} {incr k} {
            lset raw $k 1
        }
    }
    set record [dict create]
    set names {time clk bit_raw log_strobe done bit}
    foreach bit {0 1 2 3 4 5 6 7 8 9 10} {lappend names log_count$bit}
    foreach bit {0 1 2 3} {lappend names code$bit}
    foreach name $names {dict set record $name {}}
    for {set step 0} {$step < $edges * 50} {incr step} {
        set time [expr {$step * 10e-9}]
        set edge [expr {$step / 50}]
        set phase [expr {$step % 50}]
        dict lappend record time $time
        dict lappend record clk [expr {$phase < 25 ? 1.2 : 0.0}]
        set held [expr {$phase >= 2 ? [lindex $raw $edge] : [lindex $raw [expr {max($edge - 1, 0)}]]}]
        dict lappend record bit_raw [expr {$held * 1.2}]
        set strobe 0
        set count 0
        set code 0
        foreach strobe_edge {17 34 51 68} value $logged word $codes {
            if {$edge == $strobe_edge && $phase >= 1 || $edge == $strobe_edge + 1 && $phase < 1} {
                set strobe 1
            }
            if {$edge > $strobe_edge || $edge == $strobe_edge && $phase >= 1} {
                set count $value
                set code $word
            }
        }
        dict lappend record log_strobe [expr {$strobe * 1.2}]
        foreach bit {0 1 2 3 4 5 6 7 8 9 10} {
            dict lappend record log_count$bit [expr {(($count >> $bit) & 1) * 1.2}]
        }
        foreach bit {0 1 2 3} {
            dict lappend record code$bit [expr {(($code >> $bit) & 1) * 1.2}]
        }
        set done [expr {$step >= $done_edge * 50 + $done_offset}]
        dict lappend record done [expr {$done * 1.2}]
        set value 0
        if {$done && [llength $bits]} {
            # BIT follows the falling-edge sample, so it moves at mid period
            set index [expr {$edge - $done_edge - ($phase < 25 ? 1 : 0)}]
            if {$index >= 0 && $index < [llength $bits]} {set value [lindex $bits $index]}
        }
        dict lappend record bit [expr {$value * 1.2}]
    }
    return $record
}

test steps-1.1 {a consistent search has no decision error and ends at its code} -body {
    set audit [audit_steps [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10}] 1.2 16]
    list [dict get $audit errors] [dict get $audit code] [lmap step [dict get $audit steps] {dict get $step counted}]
} -result {0 10 {12 5 9 8}}

test steps-1.2 {a logged count that differs from the raw bit is one error} -body {
    dict get [audit_steps [search_record {12 5 9 8} {12 6 9 8} {12 10 11 10}] 1.2 16] errors
} -result 1

test steps-1.3 {a decision against its count is one error, and exactly half clears the bit} -body {
    list [dict get [audit_steps [search_record {12 5 9 8} {12 5 9 8} {12 10 11 11}] 1.2 16] errors] \
        [dict get [audit_steps [search_record {12 5 9 8} {12 5 9 8} {12 10 9 8}] 1.2 16] errors]
} -result {1 1}

test steps-1.4 {a record with three strobes fails} -body {
    set record [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10}]
    set strobe [dict get $record log_strobe]
    set cut [expr {68 * 50 - 10}]
    dict set record log_strobe [concat [lrange $strobe 0 $cut] [lrepeat [expr {[llength $strobe] - $cut - 1}] 0.0]]
    audit_steps $record 1.2 16
} -returnCodes error -match glob -result {*3 strobes*}

test steps-2.1 {the bits after DONE come out in order} -body {
    set bits {}
    for {set k 0} {$k < 64} {incr k} {lappend bits [expr {($k * 7 + $k / 5) % 3 == 0}]}
    set read [bits_after_done [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10} 72 $bits] 1.2 64]
    expr {$read eq $bits}
} -result 1

test steps-2.3 {DONE rising just before a clock edge: that edge's bit was read before DONE and is left out} -body {
    set bits {}
    for {set k 0} {$k < 64} {incr k} {lappend bits [expr {($k * 5 + $k / 3) % 2}]}
    set read [bits_after_done [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10} 72 $bits -1] 1.2 64]
    expr {$read eq $bits}
} -result 1

test steps-2.4 {an undecided BIT level fails} -body {
    set record [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10} 72 [lrepeat 64 1]]
    dict set record bit [lmap value [dict get $record bit] {expr {$value > 0 ? 0.6 : 0}}]
    bits_after_done $record 1.2 64
} -returnCodes error -match glob -result {*BIT is undecided*}

test steps-3.1 {a raw bit inside the data band at a counted edge makes its step wrong} -body {
    set record [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10}]
    # the falling edge of clock 30 lies in step 1's window
    set raw [dict get $record bit_raw]
    for {set step [expr {30 * 50 + 20}]} {$step < 30 * 50 + 30} {incr step} {lset raw $step 0.6}
    dict set record bit_raw $raw
    set audit [audit_steps $record 1.2 16]
    list [dict get $audit errors] [lmap entry [dict get $audit steps] {dict get $entry unknown}]
} -result {1 {0 1 0 0}}

test steps-3.2 {control pins inside the band at a rising clock edge are counted, pin by pin} -body {
    set record [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10}]
    set high [lrepeat [llength [dict get $record time]] 1.2]
    dict set record rst_n $high
    dict set record en $high
    dict set record long [lrepeat [llength $high] 0.0]
    set clean [unknown_controls $record 1.2]
    set en $high
    lset en [expr {40 * 50 - 1}] 0.5
    lset en [expr {40 * 50}] 0.5
    dict set record en $en
    set one [unknown_controls $record 1.2]
    set long [dict get $record long]
    # just inside the band at one edge, just above it at the next
    foreach step [list [expr {41 * 50 - 1}] [expr {41 * 50}]] {lset long $step 0.55}
    foreach step [list [expr {42 * 50 - 1}] [expr {42 * 50}]] {lset long $step 0.73}
    dict set record long $long
    list $clean $one [unknown_controls $record 1.2]
} -result {0 1 2}

test steps-2.2 {too few clock edges after DONE fails} -body {
    bits_after_done [search_record {12 5 9 8} {12 5 9 8} {12 10 11 10} 100] 1.2 64
} -returnCodes error -match glob -result {*only*clock edges after DONE*}

cleanupTests
