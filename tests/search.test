source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc expected_count {samples probability} {
    expr {round($samples * $probability)}
}

proc steep {code} {
    expr {$code <= 5 ? 1.0 : 0.0}
}

proc even {code} {
    return 0.5
}

test search-1 {the search walks to the last code with ones} {
    search_end steep 16 expected_count
} 5

test search-2 {a tie clears the trial bit} {
    search_end even 16 expected_count
} 0

# a count of 1024 has a deviation of 1.6%, about 0.7 code at 2.3% a code
test search-3 {counts of 1024 end within about two codes of the median} {
    set ends [search_spread 7.5 0.023 1024 200 3]
    expr {[::tcl::mathfunc::min {*}$ends] >= 5 && [::tcl::mathfunc::max {*}$ends] <= 10}
} 1

test search-4 {the seed fixes the result} {
    expr {[search_spread 9.5 0.023 16 50 7] eq [search_spread 9.5 0.023 16 50 7]}
} 1

test search-5 {a count that isn't a number} -body {
    search_spread 7.5 0.023 sixteen 10 1
} -returnCodes error -result {search_spread: samples is 'sixteen', not a number}

cleanupTests
