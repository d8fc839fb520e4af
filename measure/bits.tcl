namespace eval ::tanseed::measure {
    namespace export uniform_samples density_bins largest_density clock_times bits_above lag1 agreement ones_fraction \
        largest_step half_level phase_records spread \
        lag_correlation

    # the signal interpolated linearly at from, from + step, ... while below to
    proc uniform_samples {times values from to step} {
        if {$step <= 0 || $to <= $from} {
            error "uniform_samples: no grid from $from to $to in steps of $step"
        }
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "uniform_samples: $from to $to is outside the record"
        }
        set count [llength $times]
        set index 1
        set result {}
        set points [expr {int(ceil(($to - $from) / $step))}]
        for {set point 0} {$point < $points} {incr point} {
            set time [expr {$from + $point * $step}]
            while {$index < $count - 1 && [lindex $times $index] < $time} {
                incr index
            }
            lassign [lrange $times $index-1 $index] start end
            lassign [lrange $values $index-1 $index] low high
            if {$end == $start} {
                lappend result $high
            } else {
                lappend result [expr {$low + ($high - $low) * ($time - $start) / ($end - $start)}]
            }
        }
        return $result
    }

    # share of the samples per volt in each whole bin of width bin from
    # centre - span to centre + span, lowest bin first
    proc density_bins {samples centre span bin} {
        set bins [expr {int(floor(2.0 * $span / $bin + 1e-9))}]
        if {$bins < 1 || ![llength $samples]} {
            error "density_bins: [llength $samples] samples and $bins bins of $bin V"
        }
        set counts [lrepeat $bins 0]
        set low [expr {$centre - $span}]
        foreach value $samples {
            set slot [expr {int(floor(($value - $low) / $bin))}]
            if {$slot >= 0 && $slot < $bins} {
                lset counts $slot [expr {[lindex $counts $slot] + 1}]
            }
        }
        set total [llength $samples]
        lmap count $counts {expr {$count / ($total * $bin)}}
    }

    proc largest_density {samples centre span bin} {
        lindex [pick max [density_bins $samples $centre $span $bin]] 1
    }

    # one list of clock edges for each of phases evenly spread over a period,
    # every edge from + phase + k * period below to
    proc clock_times {from to period phases} {
        if {$phases < 1 || $period <= 0} {
            error "clock_times: $phases phases of a $period s period"
        }
        set result {}
        for {set phase 0} {$phase < $phases} {incr phase} {
            set edges {}
            for {set time [expr {$from + $phase * $period / $phases}]} {$time < $to} \
                {set time [expr {$time + $period}]} {
                lappend edges $time
            }
            lappend result $edges
        }
        return $result
    }

    # 1 where the signal lies above threshold at each time, one list per list of
    # times, read in one pass over the record
    proc bits_above {times values sample_lists threshold} {
        set order {}
        set list 0
        foreach samples $sample_lists {
            set position 0
            foreach time $samples {
                lappend order [list $time $list $position]
                incr position
            }
            incr list
        }
        set order [lsort -real -index 0 $order]
        set levels [values_at $times $values [lmap entry $order {lindex $entry 0}]]
        set result [lmap samples $sample_lists {lrepeat [llength $samples] 0}]
        foreach entry $order level $levels {
            lset result [lindex $entry 1] [lindex $entry 2] [expr {$level > $threshold}]
        }
        return $result
    }

    # lag-1 autocorrelation of bit sequences taken together, about their common mean
    proc lag1 {sequences} {
        set count 0
        set sum 0
        foreach sequence $sequences {
            incr count [llength $sequence]
            incr sum [::tcl::mathop::+ 0 {*}$sequence]
        }
        if {$count < 3} {
            error "lag1: $count bits"
        }
        set mean [expr {double($sum) / $count}]
        set product 0.0
        set square 0.0
        foreach sequence $sequences {
            foreach bit $sequence {
                set square [expr {$square + ($bit - $mean) ** 2}]
            }
            foreach this [lrange $sequence 0 end-1] next [lrange $sequence 1 end] {
                set product [expr {$product + ($this - $mean) * ($next - $mean)}]
            }
        }
        if {$square == 0} {
            error "lag1: every bit is $sum/$count, so the sequence has no variance"
        }
        expr {$product / $square}
    }

    # Autocorrelation at a lag of bit sequences taken together, about their common
    # mean, as lag1 has it. Counted from pairs of ones, so that long records stay quick.
    proc lag_correlation {sequences lag} {
        if {![string is integer -strict $lag] || $lag < 1} {
            error "lag_correlation: lag $lag"
        }
        set count 0
        set ones 0
        set pairs 0
        set both 0
        set ends 0
        foreach sequence $sequences {
            set length [llength $sequence]
            if {![regexp {^[01]*$} [join $sequence ""]]} {
                error "lag_correlation: a sequence holds more than bits"
            }
            incr count $length
            incr ones [::tcl::mathop::+ 0 {*}$sequence]
            if {$length <= $lag} continue
            incr pairs [expr {$length - $lag}]
            incr ends [::tcl::mathop::+ 0 {*}[lrange $sequence 0 end-$lag] {*}[lrange $sequence $lag end]]
            foreach this [lrange $sequence 0 end-$lag] next [lrange $sequence $lag end] {
                incr both [expr {$this & $next}]
            }
        }
        if {$pairs < 2} {
            error "lag_correlation: $count bits give $pairs pairs at lag $lag"
        }
        set mean [expr {double($ones) / $count}]
        set square [expr {$ones * (1 - $mean) ** 2 + ($count - $ones) * $mean ** 2}]
        if {$square == 0} {
            error "lag_correlation: every bit is $ones/$count, so the sequence has no variance"
        }
        expr {($both - $mean * $ends + $pairs * $mean ** 2) / $square}
    }

    # share of positions where two sets of sequences hold the same bit
    proc agreement {first second} {
        set same 0
        set count 0
        foreach one $first other $second {
            if {[llength $one] != [llength $other]} {
                error "agreement: sequences of [llength $one] and [llength $other] bits"
            }
            foreach a $one b $other {
                incr count
                incr same [expr {$a == $b}]
            }
        }
        if {!$count} {
            error "agreement: no bits"
        }
        expr {double($same) / $count}
    }

    proc ones_fraction {sequences} {
        set count 0
        set sum 0
        foreach sequence $sequences {
            incr count [llength $sequence]
            incr sum [::tcl::mathop::+ 0 {*}$sequence]
        }
        if {!$count} {
            error "ones_fraction: no bits"
        }
        expr {double($sum) / $count}
    }

    # largest change between neighbours of a list, with the index of the first
    proc largest_step {values} {
        if {[llength $values] < 2} {
            error "largest_step: [llength $values] values"
        }
        set steps [lmap this [lrange $values 0 end-1] next [lrange $values 1 end] {expr {abs($next - $this)}}]
        pick max $steps
    }

    # level where a ones fraction that falls with the level passes one half,
    # interpolated between the two levels around it
    proc half_level {levels fractions} {
        foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
                above [lrange $fractions 0 end-1] below [lrange $fractions 1 end] {
            if {$above >= 0.5 && $below < 0.5} {
                return [expr {$low + ($high - $low) * ($above - 0.5) / ($above - $below)}]
            }
        }
        error "half_level: the ones fraction does not pass one half between [lindex $levels 0] and [lindex $levels end]"
    }

    # Lines of bits, one line a clock and one character a clock phase, cut into
    # records of clocks lines each. Each record comes back as one bit list per phase.
    proc phase_records {lines clocks phases} {
        if {$clocks < 1 || [llength $lines] < $clocks || [llength $lines] % $clocks} {
            error "phase_records: [llength $lines] lines do not make records of $clocks clocks"
        }
        set records {}
        for {set first 0} {$first < [llength $lines]} {incr first $clocks} {
            set record [lrepeat $phases {}]
            foreach line [lrange $lines $first [expr {$first + $clocks - 1}]] {
                if {[string length $line] != $phases || ![regexp {^[01]+$} $line]} {
                    error "phase_records: \"[string range $line 0 40]\" is not a line of $phases bits"
                }
                set phase 0
                foreach bit [split $line ""] {
                    lset record $phase end+1 $bit
                    incr phase
                }
            }
            lappend records $record
        }
        return $records
    }

    # mean and sample standard deviation
    proc spread {values} {
        set count [llength $values]
        if {$count < 2} {
            error "spread: $count values, at least two are needed"
        }
        set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
        set square 0.0
        foreach value $values {
            set square [expr {$square + ($value - $mean) ** 2}]
        }
        list $mean [expr {sqrt($square / ($count - 1))}]
    }
}
