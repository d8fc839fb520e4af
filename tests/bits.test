source [file join [file dirname [file normalize [info script]]] setup.tcl]

test bits-1 {uniform samples of a ramp, and a grid outside the record fails} {
    set samples [uniform_samples {0 1 3} {0 2 6} 0.5 3 0.5]
    list [all_near $samples {1 2 3 4 5} 1e-12] \
        [catch {uniform_samples {0 1 3} {0 2 6} -1 2 0.5} message] $message
} {1 1 {uniform_samples: -1 to 2 is outside the record}}

test bits-2 {density per volt of evenly spread samples} {
    set samples {}
    for {set index 0} {$index < 1000} {incr index} {
        lappend samples [expr {($index + 0.5) / 1000.0}]
    }
    near [largest_density $samples 0.5 0.25 0.05] 1.0 1e-9
} 1

test bits-3 {the densest bin wins at either end of the span} {
    set low [concat [lrepeat 30 0.31] [lrepeat 10 0.45] [lrepeat 10 0.65] [lrepeat 50 2.0]]
    set high [concat [lrepeat 10 0.31] [lrepeat 10 0.45] [lrepeat 30 0.65] [lrepeat 50 2.0]]
    list [near [largest_density $low 0.5 0.2 0.1] 3.0 1e-9] [near [largest_density $high 0.5 0.2 0.1] 3.0 1e-9] \
        [near [largest_density $high 0.5 0.2 0.05] 6.0 1e-9]
} {1 1 1}

test bits-11 {density of every bin, lowest first, and samples outside the span left out} {
    set samples [concat [lrepeat 6 0.35] [lrepeat 2 0.62] [lrepeat 2 0.9]]
    list [all_near [density_bins $samples 0.5 0.2 0.1] {6.0 0 0 2.0} 1e-9] \
        [all_near [density_bins [lreverse $samples] 0.5 0.2 0.1] {6.0 0 0 2.0} 1e-9] \
        [catch {density_bins {} 0.5 0.2 0.1} message] $message
} {1 1 1 {density_bins: 0 samples and 4 bins of 0.1 V}}

test bits-4 {clock edges at each phase of a period} {
    set edges [clock_times 0.0 10e-7 5e-7 4]
    list [llength $edges] [all_near [lindex $edges 0] {0 5e-7} 1e-15] [all_near [lindex $edges 3] {3.75e-7 8.75e-7} 1e-15]
} {4 1 1}

test bits-5 {bits above a threshold at the sample times} {
    bits_above {0 1 2 3} {0 1 2 3} {{0.5 2.5} {1.2 2.9}} 1.5
} {{0 1} {0 1}}

test bits-6 {lag-1 of alternating, blocked and pooled sequences} {
    list [near [lag1 {{0 1 0 1 0 1 0 1}}] [expr {-7.0 / 8}] 1e-12] \
        [near [lag1 {{0 0 1 1 0 0 1 1}}] [expr {1.0 / 8}] 1e-12] \
        [near [lag1 {{1 1 1 1 0 0 0 0}}] [expr {5.0 / 8}] 1e-12] \
        [near [lag1 {{0 1 0 1} {1 0 1 0}}] [expr {-6.0 / 8}] 1e-12]
} {1 1 1 1}

test bits-7 {lag-1 of a constant or too short sequence fails} {
    list [catch {lag1 {{1 1 1 1}}} message] $message [catch {lag1 {{1 0}}} short] $short
} {1 {lag1: every bit is 4/4, so the sequence has no variance} 1 {lag1: 2 bits}}

test bits-8 {agreement and ones fraction} {
    list [near [agreement {{0 1 1 0}} {{0 1 0 0}}] 0.75 1e-12] [near [ones_fraction {{0 1 1} {1}}] 0.75 1e-12] \
        [catch {agreement {{0 1}} {{0 1 1}}} message] $message
} {1 1 1 {agreement: sequences of 2 and 3 bits}}

test bits-9 {largest step between neighbours, in both orders} {
    list [largest_step {0.1 0.5 0.6}] [largest_step {0.6 0.5 0.1}] [catch {largest_step {0.1}}]
} {{0 0.4} {1 0.4} 1}

test bits-10 {level of one half between two codes, and none in range} {
    list [near [half_level {0.1 0.2 0.3 0.4} {0.8 0.6 0.4 0.2}] 0.25 1e-12] \
        [near [half_level {0.1 0.2 0.3} {0.9 0.5 0.1}] 0.2 1e-12] \
        [catch {half_level {0.1 0.2 0.3} {0.9 0.8 0.7}} message] $message
} {1 1 1 {half_level: the ones fraction does not pass one half between 0.1 and 0.3}}


test bits-12 {clock lines cut into records of phase lists} {
    set records [phase_records {100 011 110 001} 2 3]
    list [llength $records] [lindex $records 0] [lindex $records 1]
} {2 {{1 0} {0 1} {0 1}} {{1 0} {1 0} {0 1}}}

test bits-13 {lines that do not fill whole records, or are not bits, fail} {
    list [catch {phase_records {100 011 110} 2 3} first] $first \
        [catch {phase_records {100 0x1} 2 3} second] $second \
        [catch {phase_records {100 0111} 2 3} third]
} {1 {phase_records: 3 lines do not make records of 2 clocks} 1 {phase_records: "0x1" is not a line of 3 bits} 1}

test bits-14 {mean and sample deviation} {
    lassign [spread {2 4 4 4 5 5 7 9}] mean deviation
    list [near $mean 5.0 1e-12] [near $deviation [expr {sqrt(32.0 / 7)}] 1e-12] \
        [catch {spread {3}} message] $message
} {1 1 1 {spread: 1 values, at least two are needed}}


test bits-16 {autocorrelation at a lag, against lag1 and on constructed sequences} {
    set mixed {1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0 1 1 1}
    list [near [lag_correlation [list $mixed] 1] [lag1 [list $mixed]] 1e-12] \
        [near [lag_correlation {{0 1 0 1 0 1 0 1}} 2] 0.75 1e-12] \
        [near [lag_correlation {{1 1 0 0 1 1 0 0}} 2] -0.75 1e-12] \
        [near [lag_correlation {{1 1 0 1 1 0 1 1 0}} 3] [expr {(6 * 2.0 / 9) / 2.0}] 1e-12] \
        [near [lag_correlation {{0 1 0 1} {1 0 1 0}} 1] -0.75 1e-12]
} {1 1 1 1 1}

test bits-17 {a lag as long as the bits, a constant, or not bits, fails} {
    list [catch {lag_correlation {{0 1 1}} 3} short] $short \
        [catch {lag_correlation {{1 1 1 1}} 1} flat] $flat \
        [catch {lag_correlation {{0 1 2 1}} 1} garbled] $garbled
} {1 {lag_correlation: 3 bits give 0 pairs at lag 3} 1 {lag_correlation: every bit is 4/4, so the sequence has no variance} 1 {lag_correlation: a sequence holds more than bits}}

cleanupTests
