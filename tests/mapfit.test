source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc two_branch {v} {
    if {$v >= 1.2} {
        return [expr {$v - 0.0245 / ($v - 0.5) ** 2}]
    }
    expr {1.2 - 0.0245 / 0.7 ** 2 + 4.0 * (1.2 - $v)}
}

proc two_branch_slope {v} {
    expr {$v >= 1.2 ? 1.0 + 0.049 / ($v - 0.5) ** 3 : -4.0}
}

test mapfit-1 {logistic map at r = 4 gives ln 2} {
    set fit [fit_map [return_map [logistic 4.0 0.3 300]]]
    set exponent [dict get [lyapunov $fit] exponent]
    list [near $exponent [expr {log(2)}] [expr {0.02 * log(2)}]] [dict get $fit a]
} {1 {}}

test mapfit-2 {logistic map is one quadratic} {
    set fit [fit_map [return_map [logistic 4.0 0.3 300]]]
    set coef [dict get [lindex [dict get $fit branches] 0] coef]
    list [llength $coef] [near [lindex $coef 2] -4.0 1e-9] \
        [near [map_value $fit 0.25] 0.75 1e-12] [near [map_slope $fit 0.25] 2.0 1e-9] \
        [near [map_slope $fit 0.75] -2.0 1e-9] [check_orientation $fit]
} {3 1 1 1 1 {one polynomial fits best, no switch point}}

test mapfit-3 {stable period-2 orbit gives a negative exponent} {
    # the 2-cycle of r = 3.2 has the multiplier 4 + 2r - r^2 = 0.16
    set record [logistic 3.2 0.1 200]
    set exponent [dict get [lyapunov [fit_map [return_map $record]]] exponent]
    list [period_of $record 1e-6] [near $exponent [expr {log(0.16) / 2}] 0.02]
} {2 1}

test mapfit-4 {two-branch map: switch point and branch slopes} {
    set fit [fit_map [read_pairs [file join $cases two_branch_pairs.txt]]]
    lassign [dict get $fit branches] lower upper
    list [near [dict get $fit a] 1.2 0.002] [near [dict get $lower slope] -4.0 1e-6] \
        [expr {[dict get $upper slope] > 1.05 && [dict get $upper slope] < 1.15}] \
        [dict get $fit falling] [dict get $fit rising] [expr {[dict get $fit rms] < 1e-5}]
} {1 1 1 lower upper 1}

test mapfit-5 {two-branch map: Md branch above the switch point} {
    check_orientation_file [file join $cases two_branch_pairs.txt]
} {}

test mapfit-6 {mirrored map: Md branch below the switch point} -body {
    check_orientation_file [file join $cases mirrored_pairs.txt]
} -match glob -result {*mirrored_pairs.txt: the branch below a = 1.30* is rising and the one above is falling}

test mapfit-7 {two-branch map: exponent of the fit against the ideal map} {
    set v 1.3
    for {set step 0} {$step < 200} {incr step} {
        set v [two_branch $v]
    }
    set sum 0.0
    for {set step 0} {$step < 100000} {incr step} {
        set sum [expr {$sum + log(abs([two_branch_slope $v]))}]
        set v [two_branch $v]
    }
    set ideal [expr {$sum / 100000}]
    set fit [fit_map [read_pairs [file join $cases two_branch_pairs.txt]]]
    set mirror [fit_map [read_pairs [file join $cases mirrored_pairs.txt]]]
    list [near [dict get [lyapunov $fit] exponent] $ideal [expr {0.02 * $ideal}]] \
        [near [dict get [lyapunov $mirror] exponent] $ideal [expr {0.02 * $ideal}]]
} {1 1}

test mapfit-8 {orbit leaving the data is folded back} {
    set record {}
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        lappend record [expr {0.1 * 1.05 ** $cycle}]
    }
    set result [lyapunov [fit_map [return_map $record]]]
    list [near [dict get $result exponent] [expr {log(1.05)}] 1e-9] [expr {[dict get $result folds] > 0}]
} {1 1}

test mapfit-9 {start outside the data} -body {
    lyapunov [fit_map [return_map [logistic 4.0 0.3 100]]] 2.0
} -returnCodes error -match glob -result {lyapunov: start 2.0 is outside the data range*}

test mapfit-10 {too few pairs} -body {
    fit_map {{0.1 0.2} {0.2 0.3} {0.3 0.4}}
} -returnCodes error -match glob -result {fit_map: 3 pairs*}

test mapfit-11 {fixed point} -body {
    fit_map [return_map [lrepeat 20 0.5]]
} -returnCodes error -match glob -result {*same point}

test mapfit-12 {transistor map: Md branch rises above the switch point, follower branch falls below} {
    set path [file join $cases transistor_map_tt.txt]
    set fit [fit_map [read_pairs $path]]
    list [llength [read_pairs $path]] [dict get $fit falling] [dict get $fit rising] \
        [check_orientation_file $path]
} {199 lower upper {}}

test mapfit-13 {transistor map: positive exponent} {
    set fit [fit_map [read_pairs [file join $cases transistor_map_tt.txt]]]
    expr {[dict get [lyapunov $fit] exponent] > 0}
} 1

test mapfit-14 {exponent over the recorded points: logistic map at r = 4} {
    set pairs [return_map [logistic 4.0 0.1234 400]]
    near [recorded_exponent [fit_map $pairs] $pairs] [expr {log(2)}] 0.1
} 1

test mapfit-15 {exponent over the recorded points: stable 2-cycle of r = 3.2 is negative} {
    set pairs [return_map [logistic 3.2 0.1 200]]
    expr {[recorded_exponent [fit_map $pairs] $pairs] < -0.5}
} 1

test mapfit-16 {exponent over no points} -body {
    recorded_exponent [fit_map [return_map [logistic 4.0 0.1234 50]]] {}
} -returnCodes error -result {recorded_exponent: no pairs}

cleanupTests
