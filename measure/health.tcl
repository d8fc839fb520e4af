namespace eval ::tanseed::measure {
    namespace export repetition_cutoff binomial_tail_log2 binomial_cutoff lag_correlations run_probability_log2 \
        normal_tail_log2

    # SP 800-90B 4.4.1: C = 1 + ceil(-log2(alpha) / H) with H = -log2(p)
    proc repetition_cutoff {p alpha_log2} {
        if {$p <= 0.0 || $p >= 1.0 || $alpha_log2 >= 0} {
            error "repetition_cutoff: p = $p and alpha = 2^$alpha_log2"
        }
        expr {1 + int(ceil(-$alpha_log2 / -(log($p) / log(2))))}
    }

    # log2 of P(X >= cutoff) for X binomial with n trials and probability p,
    # summed from the top in logs, since the terms underflow a double
    proc binomial_tail_log2 {n p cutoff} {
        if {$n < 1 || $p <= 0.0 || $p >= 1.0} {
            error "binomial_tail_log2: n = $n and p = $p"
        }
        if {$cutoff <= 0} {
            return 0.0
        }
        if {$cutoff > $n} {
            return -Inf
        }
        set ratio [expr {log((1.0 - $p) / $p)}]
        set term [expr {$n * log($p)}]
        set tail $term
        for {set count $n} {$count > $cutoff} {incr count -1} {
            set term [expr {$term + log(double($count) / ($n - $count + 1)) + $ratio}]
            set high [expr {max($tail, $term)}]
            set tail [expr {$high + log(exp($tail - $high) + exp($term - $high))}]
        }
        expr {$tail / log(2)}
    }

    # SP 800-90B 4.4.2: the smallest C with P(X >= C) <= alpha, which is
    # 1 + CRITBINOM(n, p, 1 - alpha), found by stepping down from the top
    proc binomial_cutoff {n p alpha_log2} {
        if {$n < 1 || $p <= 0.0 || $p >= 1.0 || $alpha_log2 >= 0} {
            error "binomial_cutoff: n = $n, p = $p and alpha = 2^$alpha_log2"
        }
        set ratio [expr {log((1.0 - $p) / $p)}]
        set limit [expr {$alpha_log2 * log(2)}]
        set term [expr {$n * log($p)}]
        set tail $term
        if {$tail > $limit} {
            error "binomial_cutoff: P(X = $n) alone is above 2^$alpha_log2"
        }
        for {set count $n} {$count > 0} {incr count -1} {
            set term [expr {$term + log(double($count) / ($n - $count + 1)) + $ratio}]
            set high [expr {max($tail, $term)}]
            set next [expr {$high + log(exp($tail - $high) + exp($term - $high))}]
            if {$next > $limit} {
                return $count
            }
            set tail $next
        }
        error "binomial_cutoff: no cutoff for n = $n"
    }

    # Correlation at lags 1 to the given lag in the form that the health test
    # counts: 2 a / N - 1, where a of N pairs agree. Pairs are taken within each
    # sequence and pooled over the sequences.
    proc lag_correlations {sequences lags} {
        set result {}
        for {set lag 1} {$lag <= $lags} {incr lag} {
            set pairs 0
            set same 0
            foreach sequence $sequences {
                if {![regexp {^[01]*$} $sequence]} {
                    error "lag_correlations: \"[string range $sequence 0 40]\" is not a string of bits"
                }
                set length [string length $sequence]
                for {set index $lag} {$index < $length} {incr index} {
                    incr pairs
                    incr same [expr {[string index $sequence $index] == [string index $sequence $index-$lag]}]
                }
            }
            if {$pairs < 100} {
                error "lag_correlations: $pairs pairs at lag $lag, at least 100 are needed"
            }
            lappend result [expr {2.0 * $same / $pairs - 1.0}]
        }
        return $result
    }

    # log2 of the chance that a given sample ends a run of at least length
    # equal values, for a two-state Markov source with ones fraction p and lag-1
    # correlation r, both values together
    proc run_probability_log2 {p r length} {
        if {$p <= 0.0 || $p >= 1.0 || $r <= -1.0 || $r >= 1.0 || $length < 2} {
            error "run_probability_log2: p = $p, r = $r and a run of $length"
        }
        set stay_one [expr {$p + $r * (1.0 - $p)}]
        set stay_zero [expr {1.0 - $p + $r * $p}]
        set total 0.0
        foreach start [list $p [expr {1.0 - $p}]] stay [list $stay_one $stay_zero] {
            if {$stay > 0.0} {
                set total [expr {$total + $start * $stay ** ($length - 1)}]
            }
        }
        expr {log($total) / log(2)}
    }

    # log2 of the upper tail of a standard normal, from the asymptotic series
    # beyond three deviations and the complementary error function below
    proc normal_tail_log2 {z} {
        if {$z < 3.0} {
            error "normal_tail_log2: z = $z is too close to the mean for this estimate"
        }
        set series [expr {1.0 - 1.0 / $z ** 2 + 3.0 / $z ** 4 - 15.0 / $z ** 6}]
        expr {(-0.5 * $z * $z - log($z * sqrt(2.0 * acos(-1.0))) + log($series)) / log(2)}
    }
}
