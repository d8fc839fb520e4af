source [file join [file dirname [file normalize [info script]]] setup.tcl]

test pick-1 {largest, both orders} {
    list [pick max {1.0 3.0 2.0}] [pick max {2.0 3.0 1.0}] [pick max {3.0 1.0 2.0}] [pick max {2.0 1.0 3.0}]
} {{1 3.0} {1 3.0} {0 3.0} {2 3.0}}

test pick-2 {smallest, both orders} {
    list [pick min {1.0 3.0 2.0}] [pick min {2.0 3.0 1.0}] [pick min {-1 -3 -2}] [pick min {-2 -3 -1}]
} {{0 1.0} {2 1.0} {1 -3} {1 -3}}

test pick-3 {first entry wins a tie} {
    list [pick min {2 1 1 3}] [pick max {3 1 3}]
} {{1 1} {0 3}}

test pick-4 {empty list} -body {
    pick max {}
} -returnCodes error -match glob -result {*no values*}

test pick-5 {unknown choice} -body {
    pick largest {1 2}
} -returnCodes error -match glob -result {*expected min or max*}

cleanupTests
