source [file join [file dirname [file normalize [info script]]] setup.tcl]

test health-1 {repetition cutoffs at 2^-40 for a channel at 0.56 and for BIT} {
    list [repetition_cutoff 0.56 -40] [repetition_cutoff 0.5 -40]
} {49 41}

test health-2 {proportion cutoffs over 1,024 and 65,536 samples} {
    list [binomial_cutoff 1024 0.56 -40] [binomial_cutoff 1024 0.5 -40] [binomial_cutoff 65536 0.56 -40]
} {685 625 37596}

test health-3 {the cutoff is the first count whose tail lies under alpha} {
    list [expr {[binomial_tail_log2 1024 0.5 625] <= -40}] [expr {[binomial_tail_log2 1024 0.5 624] > -40}] \
        [near [binomial_tail_log2 4 0.5 3] [expr {log(5.0 / 16) / log(2)}] 1e-12] \
        [binomial_tail_log2 4 0.5 0] [binomial_tail_log2 4 0.5 5]
} {1 1 1 0.0 -Inf}

test health-4 {lag correlations of an alternating and a repeating sequence} {
    all_near [lag_correlations {0101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101} 3] \
        {-1 1 -1} 1e-12
} 1

test health-5 {a period-3 sequence pooled over two records} {
    set record [string repeat 110 40]
    all_near [lag_correlations [list $record $record] 3] [list [expr {2.0 * 80 / 238 - 1}] [expr {2.0 * 78 / 236 - 1}] 1.0] 1e-12
} 1

test health-6 {a short or garbled record fails} {
    list [catch {lag_correlations {0110} 1} message] $message \
        [catch {lag_correlations [list [string repeat 01x 50]] 1} message] $message
} {1 {lag_correlations: 3 pairs at lag 1, at least 100 are needed} 1 {lag_correlations: "01x01x01x01x01x01x01x01x01x01x01x01x01x01" is not a string of bits}}

test health-7 {runs of an unbiased source without memory, and with a negative lag-1} {
    list [near [run_probability_log2 0.5 0.0 41] -40 1e-12] \
        [near [run_probability_log2 0.5 -0.2 11] [expr {10 * log(0.4) / log(2)}] 1e-12]
} {1 1}

test health-8 {the normal tail against its known value at 7.6 deviations} {
    list [near [expr {2 ** [normal_tail_log2 7.6]}] 1.48065e-14 1e-18] [catch {normal_tail_log2 1.0}]
} {1 1}

cleanupTests
