source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc logistic_step {r x} {
    expr {$r * $x * (1 - $x)}
}

# skew tent of peak p and height h, two branches like a v_c map
proc tent_step {p h x} {
    expr {$x < $p ? $h * $x / $p : $h * (1 - $x) / (1 - $p)}
}

# A and B in the diffusive form, B first so that A's step takes y(n+1). Each step
# adds seeded uniform noise of the given size.
proc coupled_maps {map_a map_b k count noise seed} {
    expr {srand($seed)}
    set x 0.31
    set y 0.62
    set xs {}
    set ys {}
    for {set step 0} {$step < $count + 50} {incr step} {
        if {$step >= 50} {
            lappend xs $x
            lappend ys $y
        }
        set fx [{*}$map_a $x]
        set y [expr {(1 - $k) * [{*}$map_b $y] + $k * $fx + $noise * (2 * rand() - 1)}]
        set x [expr {(1 - $k) * $fx + $k * $y + $noise * (2 * rand() - 1)}]
    }
    list $xs $ys
}

test coupling-1 {known k of two coupled logistic maps} {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.8} 0.05 300 1e-3 7] xs ys
    set result [cross_term $xs $ys]
    list [near [dict get $result k] 0.05 0.003] [expr {[dict get $result error] < 0.002}] \
        [dict get $result cycles]
} {1 1 299}

test coupling-2 {tent maps: switch point, and A's own exponent rather than the coupled record's} {
    set xs {}
    set x 0.31
    for {set step 0} {$step < 350} {incr step} {
        if {$step >= 50} {
            lappend xs $x
        }
        set x [tent_step 0.45 0.95 $x]
    }
    set alone [dict get [lyapunov [fit_map [return_map $xs]]] exponent]
    lassign [coupled_maps {tent_step 0.45 0.95} {tent_step 0.55 0.9} 0.1 300 1e-3 11] xs ys
    set result [cross_term $xs $ys]
    set own [dict get [lyapunov [dict get $result own_fit]] exponent]
    set recorded [dict get [lyapunov [dict get $result record_fit]] exponent]
    list [near [dict get $result k] 0.1 0.005] [near [dict get [dict get $result own_fit] a] 0.45 0.01] \
        [near $own $alone 0.02] [expr {$alone - $recorded > 0.05}]
} {1 1 1 1}

test coupling-3 {independent maps give k = 0 within its error} {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.7} 0.0 300 1e-3 3] xs ys
    set result [cross_term $xs $ys]
    list [expr {abs([dict get $result k]) <= 3 * [dict get $result error]}] [expr {[dict get $result error] > 0}]
} {1 1}

test coupling-4 {k is the slope of A's residual from its own map on the partner's distance from it} {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.8} 0.05 200 1e-3 5] xs ys
    set result [cross_term $xs $ys]
    set fit [dict get $result own_fit]
    set sum 0.0
    set spread 0.0
    foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] y [lrange $ys 1 end] {
        set own [map_value $fit $x]
        set sum [expr {$sum + ($next - $own) * ($y - $own)}]
        set spread [expr {$spread + ($y - $own) ** 2}]
    }
    near [expr {$sum / $spread}] [dict get $result k] 1e-9
} 1

# two tents whose rising branches float and share s of each other's step, with seeded
# noise; returns the states and the true exponent and difference growth of channel A
proc capacitive_maps {map_a map_b p_a p_b share count noise seed} {
    expr {srand($seed)}
    set x 0.31
    set y 0.62
    set xs {}
    set ys {}
    set alone 0.0
    set apart 0.0
    for {set step 0} {$step < $count + 50} {incr step} {
        set own_x [expr {[{*}$map_a $x] - $x}]
        set own_y [expr {[{*}$map_b $y] - $y}]
        set float_x [expr {$x < $p_a}]
        set float_y [expr {$y < $p_b}]
        if {$float_x && $float_y} {
            set step_x [expr {($own_x + $share * $own_y) / (1 + $share)}]
            set step_y [expr {($own_y + $share * $own_x) / (1 + $share)}]
        } elseif {$float_x} {
            set step_y $own_y
            set step_x [expr {(1 - $share) * $own_x + $share * $step_y}]
        } elseif {$float_y} {
            set step_x $own_x
            set step_y [expr {(1 - $share) * $own_y + $share * $step_x}]
        } else {
            set step_x $own_x
            set step_y $own_y
        }
        if {$step >= 50} {
            lappend xs $x
            lappend ys $y
            set h_a [lindex $map_a 2]
            set slope [expr {$float_x ? $h_a / $p_a : -$h_a / (1 - $p_a)}]
            set alone [expr {$alone + log(abs($slope))}]
            set growth [expr {$float_x ? 1 + ($slope - 1) * (1 - $share) / (1 + $share) : $slope}]
            set apart [expr {$apart + log(abs($growth))}]
        }
        set x [expr {$x + $step_x + $noise * (2 * rand() - 1)}]
        set y [expr {$y + $step_y + $noise * (2 * rand() - 1)}]
    }
    set count [expr {double($count)}]
    list [lrange $xs 0 end] $ys [expr {$alone / $count}] [expr {tanh(($alone - $apart) / $count / 2)}]
}

test coupling-5 {too few cycles} -body {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.8} 0.05 15 1e-3 5] xs ys
    cross_term $xs $ys
} -returnCodes error -result {cross_term: 14 cycles, at least 20 are needed}

test coupling-6 {equivalent k of a capacitive share on the floating branch} {
    lassign [capacitive_maps {tent_step 0.55 0.95} {tent_step 0.6 0.9} 0.55 0.6 0.2 300 1e-4 7] xs ys exponent k
    set result [equivalent_cross_term $xs $ys]
    list [near [dict get $result share] 0.2 0.002] [near [dict get $result k] $k 0.003] \
        [near [dict get $result exponent] $exponent 0.02] [expr {$k > 0.02}]
} {1 1 1 1}

test coupling-7 {no share, no equivalent k} {
    lassign [capacitive_maps {tent_step 0.55 0.95} {tent_step 0.6 0.9} 0.55 0.6 0.0 300 1e-4 7] xs ys exponent k
    set result [equivalent_cross_term $xs $ys]
    list [expr {abs([dict get $result k]) < 0.002}] [near [dict get $result exponent] $exponent 0.02]
} {1 1}


test coupling-6 {garbled state} -body {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.8} 0.05 100 1e-3 5] xs ys
    cross_term $xs [lreplace $ys 40 40 0.5x]
} -returnCodes error -result {cross_term: entry 40 of ys is "0.5x", not a number}

test coupling-7 {records of different lengths} -body {
    lassign [coupled_maps {logistic_step 3.9} {logistic_step 3.8} 0.05 100 1e-3 5] xs ys
    cross_term $xs [lrange $ys 0 end-1]
} -returnCodes error -result {cross_term: 100 states of A for 99 of the partner}

test coupling-8 {a partner on the same orbit sets no k} -body {
    set xs [logistic 3.9 0.31 100]
    cross_term $xs $xs
} -returnCodes error -match glob -result {cross_term: the partner's state follows A's map*}

# A on a tent map, moved by a share of each step of an independent partner
proc stepped_maps {share count noise seed} {
    expr {srand($seed)}
    set x 0.31
    set y 0.62
    set xs {}
    set ys {}
    for {set step 0} {$step < $count + 50} {incr step} {
        if {$step >= 50} {
            lappend xs $x
            lappend ys $y
        }
        set next [tent_step 0.55 0.9 $y]
        set x [expr {[tent_step 0.45 0.8 $x] + $share * ($next - $y) + $noise * (2 * rand() - 1)}]
        set y $next
    }
    list $xs $ys
}

test coupling-9 {share of the partner's steps on the rising branch} {
    lassign [stepped_maps 0.1 300 1e-3 13] xs ys
    set result [step_coupling $xs $ys]
    list [near [dict get $result share] 0.1 0.005] [expr {[dict get $result error] < 0.002}] \
        [expr {[dict get $result cycles] > 60}]
} {1 1 1}

test coupling-10 {steps of an independent partner give no share} {
    lassign [stepped_maps 0.0 300 1e-3 17] xs ys
    set result [step_coupling $xs $ys]
    expr {abs([dict get $result share]) <= 3 * [dict get $result error]}
} 1

test coupling-11 {a map with no rising branch} -body {
    step_coupling [logistic 3.9 0.31 100] [logistic 3.8 0.62 100]
} -returnCodes error -result {step_coupling: A's map has 0 rising branches, one is needed}

test parting-1 {first time past the level, interpolated} {
    near [parting_time {0 1 2 3 4} {0.5 0.6 0.7 0.8 0.9} {0.5 0.61 0.66 0.7 0.95} 0.05 0] [expr {2 + 1 / 6.0}] 1e-9
} 1

test parting-2 {a gap before the start time is not counted} {
    near [parting_time {0 1 2 3} {0.5 0.6 0.6 0.7} {0.5 0.7 0.6 0.8} 0.05 1.5] 2.5 1e-9
} 1

test parting-3 {waveforms that never part} -body {
    parting_time {0 1 2} {0.5 0.6 0.7} {0.5 0.6 0.7} 0.05 0
} -returnCodes error -result {parting_time: the waveforms stay within 0.05 of each other after 0}

test parting-4 {garbled point} -body {
    parting_time {0 1 2} {0.5 0.6 0.7} {0.5 nan 0.7} 0.05 0
} -returnCodes error -match glob -result {parting_time: point 1 is not three numbers*}

cleanupTests
