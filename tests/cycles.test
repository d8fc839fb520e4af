source [file join [file dirname [file normalize [info script]]] setup.tcl]

# the record made by cases/make_cases.tcl: osc falls through 0.6 V at
# 101.3 ns + 200 ns n and rises 30, 34 or 38 ns later, v(c3) = 1.8 V - 0.1 V/us t,
# v(b) peaks at 2.0 V + 0.05 V ((3n) mod 5) at the end of each pulse
set record [read_wrdata [file join $cases pulse_pairs.txt]]
set time [dict get $record time]
set osc [dict get $record v(osc)]
set falls {}
set rises {}
set widths {}
set gaps {}
set peaks {}
for {set cycle 0} {$cycle < 8} {incr cycle} {
    set width [expr {30e-9 + 4e-9 * ($cycle % 3)}]
    lappend falls [expr {101.3e-9 + 200e-9 * $cycle}]
    lappend rises [expr {101.3e-9 + 200e-9 * $cycle + $width}]
    lappend widths $width
    lappend gaps [expr {200e-9 - $width}]
    lappend peaks [expr {2.0 + 0.05 * ((3 * $cycle) % 5)}]
}

test cycles-1 {falling crossings} {
    all_near [crossings $time $osc 0.6 fall] $falls 1e-15
} 1

test cycles-2 {rising crossings} {
    all_near [crossings $time $osc 0.6 rise] $rises 1e-15
} 1

test cycles-3 {crossings interpolate between samples} {
    list [crossings {0 1 2 3} {0 1 0 1} 0.25 rise] [crossings {0 1 2 3} {0 1 0 1} 0.25 fall]
} {{0.25 2.25} 1.75}

test cycles-4 {pulse widths from falling starts} {
    all_near [pulse_widths $time $osc 0.6 fall] $widths 1e-15
} 1

test cycles-5 {swapped edge measures the rest of the period} {
    all_near [pulse_widths $time $osc 0.6 rise] [lrange $gaps 0 end-1] 1e-15
} 1

test cycles-6 {cycle rate} {
    near [cycle_rate_mhz [crossings $time $osc 0.6 fall]] 5.0 1e-9
} 1

test cycles-7 {v_c at cycle starts} {
    set starts [crossings $time $osc 0.6 fall]
    set expected [lmap start $falls {expr {1.8 - 0.1e6 * $start}}]
    all_near [values_at $time [dict get $record v(c3)] $starts] $expected 1e-12
} 1

test cycles-8 {B peaks of complete cycles} {
    set starts [crossings $time $osc 0.6 fall]
    all_near [peaks $time [dict get $record v(b)] $starts] [lrange $peaks 0 end-1] 1e-12
} 1

test cycles-9 {B peaks between rising edges straddle two pulses} {
    set starts [crossings $time $osc 0.6 rise]
    set expected [lmap this [lrange $peaks 0 end-1] next [lrange $peaks 1 end] {
        expr {max($this, $next)}
    }]
    all_near [peaks $time [dict get $record v(b)] $starts] $expected 1e-12
} 1

test cycles-10 {unknown edge} -body {
    crossings $time $osc 0.6 up
} -returnCodes error -match glob -result {edge must be rise or fall*}

test cycles-11 {one cycle start gives no rate} -body {
    cycle_rate_mhz {1e-6}
} -returnCodes error -match glob -result {*at least two*}

test cycles-12 {time outside the record} -body {
    values_at {0 1 2} {0 1 2} {3}
} -returnCodes error -match glob -result {*outside the record*}

cleanupTests
