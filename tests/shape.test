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

# follower of slope -0.8 up to 0.221 and -3 above, so 20 mV from 0.200 holds only the shallow part
set follower [sampled {expr {$x < 0.221 ? 0.5 - 0.8 * ($x - 0.2) : 0.4832 - 3 * ($x - 0.221)}} 0.2 0.3 0.003]

test shape-10 {far end slope from the lowest 20 mV} {
    set far [far_end_slope $follower 0.32]
    list [near [dict get $far slope] -0.8 0.01] [near [dict get $far error] 0 1e-6] [dict get $far count] \
        [near [dict get $far from] 0.2 1e-9] [near [dict get $far to] 0.218 1e-9]
} {1 1 7 1 1}

test shape-11 {pairs in either order} {
    set forward [far_end_slope [concat $follower {{0.2011 0.4996} {0.2149 0.4874}}] 0.32]
    set backward [far_end_slope [lreverse [concat $follower {{0.2011 0.4996} {0.2149 0.4874}}]] 0.32]
    list [near [dict get $forward slope] [dict get $backward slope] 1e-12] \
        [near [dict get $forward error] [dict get $backward error] 1e-12] \
        [expr {[dict get $forward count] == [dict get $backward count]}] [expr {[dict get $forward error] > 0}]
} {1 1 1 1}

test shape-12 {Md pairs above the switch point are left out} {
    set md [sampled {expr {0.49 + 2 * ($x - 0.21)}} 0.2115 0.219 0.0025]
    set far [far_end_slope [concat [lrange $follower 0 3] $md] 0.21]
    list [near [dict get $far slope] -0.8 0.01] [dict get $far count]
} {1 4}

test shape-13 {too few pairs at the far end} -body {
    far_end_slope {{0.2 0.5} {0.21 0.49} {0.25 0.4} {0.4 0.6}} 0.32
} -returnCodes error -result {far_end_slope: 2 pairs within 0.020 V of the lowest x 0.2, at least 3 are needed}

test shape-14 {pairs at one x} -body {
    far_end_slope {{0.2 0.5} {0.2 0.49} {0.2 0.48}} 0.32
} -returnCodes error -match glob -result {far_end_slope: the 3 pairs * all have x = 0.2}

test shape-15 {garbled pair fails} -body {
    list [catch {far_end_slope [concat $follower {{0.25 x}}] 0.32} message] $message \
        [catch {far_end_slope [concat $follower {{0.25 0.4 0.1}}] 0.32} message] $message
} -result {1 {far_end_slope: "0.25 x" holds "x", not a number} 1 {far_end_slope: "0.25 0.4 0.1" is not a pair of x and y}}

cleanupTests
