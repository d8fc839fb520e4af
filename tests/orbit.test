source [file join [file dirname [file normalize [info script]]] setup.tcl]

test orbit-1 {return map pairs} {
    return_map {1 2 3 4}
} {{1 2} {2 3} {3 4}}

test orbit-2 {period-2 logistic record fits exactly} {
    set record [lrange [logistic 3.2 0.1 300] 100 end]
    set fit [periodic_fit $record]
    list [expr {[dict get $fit fit] < 1e-9}] [dict get $fit period] [period_of $record 1e-6]
} {1 2 2}

test orbit-3 {chaotic logistic record fits badly} {
    set fit [periodic_fit [lrange [logistic 4.0 0.3 300] 100 end]]
    list [expr {[dict get $fit fit] > 0.1}] [period_of [lrange [logistic 4.0 0.3 300] 100 end] 0.01]
} {1 {}}

test orbit-4 {figure in mV on a drifting period-2 record} {
    set vc {}
    for {set cycle 0} {$cycle < 200} {incr cycle} {
        lappend vc [expr {1.5 + 0.01 * ($cycle % 2) + 1e-5 * $cycle}]
    }
    set fit [periodic_fit $vc]
    list [near [periodic_fit_mv $vc] 0.02 1e-9] [dict get $fit period] \
        [period_of $vc 3e-5] [period_of $vc 1e-5]
} {1 2 2 {}}

test orbit-5 {best window found at the start and at the end} {
    set chaotic [lrange [logistic 4.0 0.3 200] 40 end]
    set settled [lrepeat 20 0.4 0.7]
    set early [periodic_fit [concat $settled $chaotic]]
    set late [periodic_fit [concat $chaotic $settled]]
    list [dict get $early fit] [dict get $early start] [dict get $late fit] [dict get $late start] \
        [dict get $early period] [dict get $late period]
} {0.0 0 0.0 160 2 2}

test orbit-6 {differences stay inside their window} {
    # only the first window is settled, and a difference reaching past it
    # would see the chaotic part
    set fit [periodic_fit [concat [lrepeat 16 0.4 0.7] [lrange [logistic 4.0 0.3 80] 40 end]]]
    list [dict get $fit fit] [dict get $fit start] [dict get $fit period]
} {0.0 0 2}

test orbit-7 {smallest period is reported} {
    period_of [lrepeat 60 0.1 0.2 0.3 0.4] 1e-9
} 4

test orbit-8 {record shorter than a window} -body {
    periodic_fit [lrepeat 31 1.0]
} -returnCodes error -match glob -result {31 values, a window needs 32}


# runs of a map from seeded start states in 0.05 to 0.95 V
proc map_runs {step count length seed} {
    expr {srand($seed)}
    set runs {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {0.05 + 0.9 * rand()}]
        set run {}
        for {set cycle 0} {$cycle < $length} {incr cycle} {
            lappend run $x
            set x [{*}$step $x]
        }
        lappend runs $run
    }
    return $runs
}

# five intervals of 0.2 V visited in turn, each step halving the distance from the
# interval's centre: a stable period-5 orbit that every start state reaches
proc period5_step {x} {
    set interval [expr {min(4, int($x / 0.2))}]
    set centre [expr {0.1 + 0.2 * $interval}]
    expr {0.1 + 0.2 * (($interval + 1) % 5) + 0.5 * ($x - $centre)}
}

# tent of slopes 3.3 and -1.43, peak at 1 V
proc steep_tent_step {x} {
    expr {$x < 1 / 3.3 ? 3.3 * $x : 1 - 1.43 * ($x - 1 / 3.3)}
}

test orbit-9 {a stable period-5 orbit: every run comes near a loop} {
    loop_shares [map_runs period5_step 40 200 3] 200 {5 20}
} {1.0 1.0}

test orbit-10 {a tent of slopes 3.3 and -1.43 comes near no loop} {
    loop_shares [map_runs steep_tent_step 50 200 5] 200 {5 20}
} {0.0 0.0}

test orbit-11 {a run of the wrong length fails} -body {
    set runs [map_runs period5_step 3 200 3]
    lset runs 1 [lrange [lindex $runs 1] 0 198]
    loop_shares $runs 200 {5}
} -returnCodes error -result {loop_shares: run 1 holds 199 states, not 200}

test orbit-12 {a garbled state fails} -body {
    set runs [map_runs period5_step 3 200 3]
    lset runs 2 17 0.4x
    loop_shares $runs 200 {5}
} -returnCodes error -result {loop_shares: run 2 holds "0.4x", not a number}


proc tent {slope x} {
    expr {$slope * min($x, 1.0 - $x)}
}

proc logistic_step {r x} {
    expr {$r * $x * (1 - $x)}
}

test orbit-exponent-1 {exponent along an orbit: logistic map at r = 4 and a steep tent} {
    list [near [orbit_exponent {logistic_step 4.0} 0.3 200 20000] [expr {log(2.0)}] [expr {0.02 * log(2.0)}]] \
        [near [orbit_exponent {tent 1.8} 0.3 200 5000] [expr {log(1.8)}] 1e-6]
} {1 1}

test orbit-exponent-2 {a stable period-2 orbit gives a negative exponent, with noise too} {
    set quiet [orbit_exponent {logistic_step 3.2} 0.3 200 2000]
    set noisy [orbit_exponent {logistic_step 3.2} 0.3 200 2000 1e-4 7]
    list [expr {$quiet < -0.5}] [expr {$noisy < -0.5}] [near $quiet $noisy 0.05]
} {1 1 1}

test orbit-exponent-3 {the seed fixes the noise} {
    set first [orbit_exponent {tent 1.9} 0.3 10 500 1e-3 5]
    set again [orbit_exponent {tent 1.9} 0.3 10 500 1e-3 5]
    set other [orbit_exponent {logistic_step 3.9} 0.3 10 500 1e-3 6]
    list [expr {$first == $again}] [expr {$other != [orbit_exponent {logistic_step 3.9} 0.3 10 500 1e-3 5]}]
} {1 1}

test orbit-exponent-4 {a map that returns no number fails} -body {
    orbit_exponent {apply {{x} {return nan}}} 0.3 0 10
} -returnCodes error -result {orbit_exponent: the map gave "nan" at cycle 0}

test orbit-window-1 {the period-3 window of the logistic map, scanned up and down} {
    list [periodic_window logistic_step {3.80 3.81 3.82 3.83 3.84} 0.3 2000 64 1e-6 0 1] \
        [periodic_window logistic_step {3.84 3.83 3.82 3.81 3.80} 0.3 2000 64 1e-6 0 1]
} {{3.83 3} {3.84 3}}

test orbit-window-2 {no window on the grid, and a window outside the bounds passed over} {
    list [periodic_window logistic_step {3.9 3.95 4.0} 0.3 2000 64 1e-6 0 1] \
        [periodic_window logistic_step {3.83 3.2} 0.3 2000 64 1e-6 0 0.9]
} {{} {3.2 2}}

test orbit-window-3 {too short a record fails} -body {
    periodic_window logistic_step {3.83} 0.3 100 20 1e-6 0 1
} -returnCodes error -result {periodic_window: 20 states, a periodic fit needs 32}

cleanupTests
