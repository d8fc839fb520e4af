source [file join [file dirname [file normalize [info script]]] setup.tcl]

# pulse widths of a tent map of slope s (exponent ln s) around 60 ns
proc tent_widths {slope count} {
    set x 0.55
    set widths {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend widths [expr {60e-9 + 40e-9 * $x}]
        set x [expr {$slope * min($x, 1.0 - $x)}]
    }
    return $widths
}

# products 1.64 2.23 2.69 3.04 3.29 3.18 2.94 2.57: the best exponent and the
# best rate lie at opposite ends, the product peaks at the fifth entry
set slopes {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9}
set rates {9.0 8.5 8.0 7.5 7.0 6.0 5.0 4.0}

proc runs {order} {
    set runs {}
    foreach code $order slope $::slopes rate $::rates {
        dict set runs $code [dict create widths [tent_widths $slope 150] rate_mhz $rate]
    }
    return $runs
}

test trim-1 {largest product of exponent and rate} {
    set result [trim_choose [runs {0 1 2 3 4 5 6 7}]]
    set row [dict get $result table 4]
    list [dict get $result code] [near [dict get $row lyapunov] [expr {log(1.6)}] 1e-6] \
        [dict get $row rate_mhz] [near [dict get $row product] [expr {7.0 * log(1.6)}] 1e-5]
} {4 1 7.0 1}

test trim-2 {codes in the reverse order} {
    dict get [trim_choose [runs {7 6 5 4 3 2 1 0}]] code
} 3

test trim-3 {a code without a usable fit is never chosen} {
    set runs [runs {0 1 2 3 4 5 6 7}]
    dict set runs 4 widths [lrepeat 150 70e-9]
    set result [trim_choose $runs]
    list [dict get $result code] [dict exists $result table 4 error]
} {5 1}

# a periodic window at code 4 (the logistic map's stable 2-cycle at r = 3.2) gives a
# negative product, so the next best, code 5, wins
test trim-7 {a code in a periodic window is passed over} {
    set runs [runs {0 1 2 3 4 5 6 7}]
    dict set runs 4 widths [lmap x [logistic 3.2 0.1 150] {expr {60e-9 + 40e-9 * $x}}]
    set result [trim_choose $runs]
    list [dict get $result code] [expr {[dict get $result table 4 product] < 0}]
} {5 1}

# three codes spanning the range, as the benches run them, in both orders
test trim-8 {three codes of the eight} {
    set runs [dict filter [runs {0 1 2 3 4 5 6 7}] key 1 4 7]
    set reversed [dict filter [runs {7 6 5 4 3 2 1 0}] key 1 4 7]
    list [dict get [trim_choose $runs] code] [dict get [trim_choose $reversed] code] [dict size [dict get [trim_choose $runs] table]]
} {4 4 3}

test trim-4 {no usable code} -body {
    trim_choose [dict create 0 [dict create widths {1 1 1 1 1 1 1 1 1} rate_mhz 5.0]]
} -returnCodes error -match glob -result {trim_choose: no code gave a usable map fit}

test trim-5 {exponents of disjoint segments, in order} {
    set widths [concat [tent_widths 1.5 60] [tent_widths 1.9 60] [tent_widths 1.3 60]]
    all_near [segment_exponents $widths 60 3] [list [expr {log(1.5)}] [expr {log(1.9)}] [expr {log(1.3)}]] 1e-6
} 1

test trim-6 {record shorter than its segments} -body {
    segment_exponents [tent_widths 1.5 100] 50 4
} -returnCodes error -result {segment_exponents: 100 cycles, 4 segments of 50 need 200}

cleanupTests
