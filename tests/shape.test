source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc sampled {body from to step} {
    set pairs {}
    for {set index 0} {$from + $index * $step <= $to + 1e-12} {incr index} {
        set x [expr {$from + $index * $step}]
        lappend pairs [list $x [apply [list x $body] $x]]
    }
    return $pairs
}

test shape-1 {zone of a parabola} {
    # |f'| = 10 |x - 0.4| < 1 on 0.3 to 0.5
    set zone [contracting_zone [sampled {expr {5 * ($x - 0.4) ** 2 + 0.1}} 0 1 0.001] 5e-4]
    list [near [dict get $zone width] 0.2 0.003] [near [dict get $zone fraction] 0.2 0.003] \
        [near [dict get $zone from] 0.3 0.002] [near [dict get $zone to] 0.5 0.002]
} {1 1 1 1}

test shape-2 {steep side and shallow side are told apart, in either order} {
    # |f'| < 1 on 0.275 to 0.3 left and 0.3 to 0.5 right
    set body {expr {$x < 0.3 ? 20 * ($x - 0.3) ** 2 : 2.5 * ($x - 0.3) ** 2}}
    set pairs [sampled $body 0 1 0.001]
    set forward [contracting_zone $pairs 5e-4]
    set backward [contracting_zone [lreverse $pairs] 5e-4]
    list [near [dict get $forward from] 0.275 0.002] [near [dict get $forward to] 0.5 0.002] \
        [near [dict get $forward width] 0.225 0.003] [expr {$forward eq $backward}]
} {1 1 1 1}

test shape-3 {a sharp corner has no zone} {
    set zone [contracting_zone [sampled {expr {$x < 0.4 ? 1.2 - 3 * $x : 1.5 * $x - 0.6}} 0 1 0.01] 1e-3]
    dict get $zone width
} 0.0

test shape-4 {close points are merged before the slopes} {
    # a second copy 0.1 mV beside every point, 0.2 mV higher, would give slopes of 2
    set pairs {}
    foreach pair [sampled {expr {5 * ($x - 0.4) ** 2 + 0.1}} 0 1 0.002] {
        lassign $pair x y
        lappend pairs $pair [list [expr {$x + 1e-4}] [expr {$y + 2e-4}]]
    }
    near [dict get [contracting_zone $pairs 1e-3] width] 0.2 0.005
} 1

test shape-5 {too few pairs} -body {
    contracting_zone {{0.1 0.2} {0.2 0.1}}
} -returnCodes error -result {contracting_zone: 2 pairs, at least 3 are needed}

test shape-6 {pairs that span less than three steps} -body {
    contracting_zone {{0.1 0.2} {0.1001 0.1} {0.1002 0.3}} 1e-3
} -returnCodes error -match glob -result {contracting_zone: the pairs span less than three steps*}

test shape-7 {garbled pair fails} -body {
    contracting_zone {{0.1 0.2} {0.2 x} {0.3 0.3} {0.4 0.5}}
} -returnCodes error -match glob -result {*}

test shape-8 {branch slopes at the ends and at the switch point} {
    # follower: slope -5 at 0.2 and -7 at 0.3; Md: slope 1.0 at 0.3 and 1.2 at 0.5
    set body {expr {$x < 0.3 ? 2 - 5 * $x - 10 * ($x - 0.2) ** 2 : $x - 0.1 + 0.5 * ($x - 0.3) ** 2}}
    set slopes [branch_slopes [fit_map [sampled $body 0.2 0.5 0.003]]]
    all_near [list [dict get $slopes follower_bottom] [dict get $slopes follower_switch] \
        [dict get $slopes md_switch] [dict get $slopes md_top]] {-5 -7 1.0 1.2} 0.02
} 1

test shape-9 {one-branch fit has no slopes to give} -body {
    branch_slopes [fit_map [sampled {expr {0.5 * $x + 0.1}} 0 1 0.05]]
} -returnCodes error -match glob -result {branch_slopes: *}

cleanupTests
