# Cutoffs of the health test and the band of its autocorrelation counts, from
# the orbit bench's records (bits.txt in each orbit run folder).
#   tclsh tools/health_limits.tcl [--write FILE] [--rst] --run TEXT SPEC_FOLDER...
# SPEC_FOLDER holds orbit/CORNER[_sample_N]/bits.txt, as a signoff run leaves it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

proc fail {message} {
    puts stderr "health_limits: $message"
    exit 1
}

# false-alarm probability, entropy points, windows and the band's widening
set alpha_log2 -40
set channel_p 0.56
set bit_p 0.5
set proportion_window 1024
set long_window 65536
set lag_window 1024
set lags 16
set widening 0.24
set count_bits 11
set clock_rate 2e6

set write ""
set rst 0
set run ""
set folders {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        --write {set write [lindex $argv [incr index]]}
        --rst {set rst 1}
        --run {set run [lindex $argv [incr index]]}
        default {lappend folders $argument}
    }
}
if {$run eq "" || ![llength $folders]} {
    fail "usage: tclsh tools/health_limits.tcl \[--write FILE\] \[--rst\] --run TEXT SPEC_FOLDER..."
}

# records
set records {}
foreach folder $folders {
    foreach path [lsort [glob -nocomplain -directory [file join $folder orbit] */bits.txt]] {
        set name [file tail [file dirname $path]]
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {![string match "#*" [lindex $lines 0]] || [llength $lines] < 2} {
            fail "$path has no header line and bits"
        }
        try {
            dict set records $name [lag_correlations [lrange $lines 1 end] $lags]
        } on error {message} {
            fail "$path: $message"
        }
    }
}
foreach corner {tt slow fast} {
    if {![llength [dict keys $records $corner]] || ![llength [dict keys $records ${corner}_sample_*]]} {
        fail "no nominal record or no mismatch sample at $corner in [join $folders {, }]"
    }
}

# band of each lag in counts of agreeing pairs within one window, allowed inclusive
set lowest {}
set highest {}
set low_counts {}
set high_counts {}
for {set lag 0} {$lag < $lags} {incr lag} {
    set values [lmap {name correlations} $records {lindex $correlations $lag}]
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    lappend lowest $low
    lappend highest $high
    set pairs [expr {$lag_window - $lag - 1}]
    lappend low_counts [expr {max(0, int(ceil($pairs * (1.0 + $low - $widening) / 2.0)))}]
    lappend high_counts [expr {min($pairs, int(floor($pairs * (1.0 + $high + $widening) / 2.0)))}]
}

# cutoffs
set repetition_channel [repetition_cutoff $channel_p $alpha_log2]
set repetition_bit [repetition_cutoff $bit_p $alpha_log2]
set proportion_channel [binomial_cutoff $proportion_window $channel_p $alpha_log2]
set proportion_bit [binomial_cutoff $proportion_window $bit_p $alpha_log2]
set long_cutoff [binomial_cutoff $long_window $channel_p $alpha_log2]
set agreement_high [expr {[binomial_cutoff $lag_window $bit_p $alpha_log2] - 1}]
set agreement_low [expr {$lag_window - $agreement_high}]

# Alarm rates per day with both channels at the ones fraction of the entropy
# point and at the worst record's correlations. BIT's lag-1 is the product of
# the channels' when they are independent. A count whose lag-1 is positive
# spreads by (1 + r) / (1 - r) in variance and is taken by its normal tail.
set samples_per_day [expr {$clock_rate * 86400}]
set bit_ones [expr {0.5 + 2 * ($channel_p - 0.5) ** 2}]

proc count_tail_log2 {window p r cutoff} {
    if {$r <= 0.0} {
        return [binomial_tail_log2 $window $p $cutoff]
    }
    set deviation [expr {sqrt($window * $p * (1.0 - $p) * (1.0 + $r) / (1.0 - $r))}]
    normal_tail_log2 [expr {($cutoff - $window * $p) / $deviation}]
}

proc lag_rate_log2 {correlations low_counts high_counts window} {
    set total 0.0
    set lag 0
    foreach r $correlations low $low_counts high $high_counts {
        set pairs [expr {$window - [incr lag]}]
        set agree [expr {(1.0 + $r) / 2.0}]
        set deviation [expr {sqrt($pairs * $agree * (1.0 - $agree))}]
        set mean [expr {$pairs * $agree}]
        foreach distance [list [expr {$high + 1 - $mean}] [expr {$mean - ($low - 1)}]] {
            set total [expr {$total + 2 ** [normal_tail_log2 [expr {$distance / $deviation}]]}]
        }
    }
    expr {log($total) / log(2)}
}

proc alarm_rates {correlations} {
    global samples_per_day channel_p bit_ones repetition_channel repetition_bit proportion_window \
        proportion_channel proportion_bit long_window long_cutoff lag_window low_counts high_counts \
        agreement_low agreement_high
    set r1 [lindex $correlations 0]
    set rates [dict create]
    dict set rates repetition_channel [expr {2 * $samples_per_day * 2 ** [run_probability_log2 $channel_p $r1 $repetition_channel]}]
    dict set rates repetition_bit [expr {$samples_per_day * 2 ** [run_probability_log2 $bit_ones [expr {$r1 * $r1}] $repetition_bit]}]
    dict set rates proportion_channel [expr {2 * $samples_per_day / $proportion_window \
        * 2 ** [count_tail_log2 $proportion_window $channel_p $r1 $proportion_channel]}]
    dict set rates proportion_bit [expr {$samples_per_day / $proportion_window \
        * 2 ** [count_tail_log2 $proportion_window $bit_ones [expr {$r1 * $r1}] $proportion_bit]}]
    dict set rates long_proportion [expr {2 * $samples_per_day / $long_window \
        * 2 ** [count_tail_log2 $long_window $channel_p $r1 $long_cutoff]}]
    dict set rates autocorrelation [expr {2 * $samples_per_day / $lag_window \
        * 2 ** [lag_rate_log2 $correlations $low_counts $high_counts $lag_window]}]
    set agreement_tail [expr {2 ** [binomial_tail_log2 $lag_window $bit_ones [expr {$agreement_high + 1}]] \
        + 2 ** [binomial_tail_log2 $lag_window [expr {1.0 - $bit_ones}] [expr {$lag_window - $agreement_low + 1}]]}]
    dict set rates agreement [expr {$samples_per_day / $lag_window * $agreement_tail}]
    return $rates
}

set worst ""
set worst_total -1
dict for {name correlations} $records {
    set rates [alarm_rates $correlations]
    set total [::tcl::mathop::+ {*}[dict values $rates]]
    if {$total > $worst_total} {
        set worst $name
        set worst_total $total
        set worst_rates $rates
    }
}
set independent_rates [alarm_rates [lrepeat $lags 0.0]]
set independent_total [::tcl::mathop::+ {*}[dict values $independent_rates]]
set worst_lag1 [lindex [dict get $records $worst] 0]

# package for the logic
proc packed {values} {
    global count_bits
    join [lmap value [lreverse $values] {format "%d'd%d" $count_bits $value}] ", "
}

if {$write ne ""} {
    set channel [open $write w]
    puts $channel [string map [list @run $run @repetition_channel $repetition_channel \
        @repetition_bit $repetition_bit @proportion_window $proportion_window \
        @proportion_channel $proportion_channel @proportion_bit $proportion_bit @long_window $long_window \
        @long_cutoff $long_cutoff @lag_window $lag_window @lags $lags @bits $count_bits \
        @lag_low [packed $low_counts] @lag_high [packed $high_counts] \
        @agreement_low $agreement_low @agreement_high $agreement_high] \
{// generated by tools/health_limits.tcl from @run
`timescale 1ns / 1ps

package health_limits;

  localparam int REPETITION_CUTOFF_CHANNEL = @repetition_channel;
  localparam int REPETITION_CUTOFF_BIT     = @repetition_bit;

  localparam int PROPORTION_WINDOW         = @proportion_window;
  localparam int PROPORTION_CUTOFF_CHANNEL = @proportion_channel;
  localparam int PROPORTION_CUTOFF_BIT     = @proportion_bit;

  localparam int LONG_WINDOW = @long_window;
  localparam int LONG_CUTOFF = @long_cutoff;

  // agreement counts of a bit with the bit LAG clocks earlier, over the
  // LAG_WINDOW - LAG pairs within one window, allowed from LAG_LOW to LAG_HIGH
  // inclusive; lag 1 in bits 10:0
  localparam int LAG_WINDOW = @lag_window;
  localparam int LAGS       = @lags;
  localparam logic [LAGS*@bits-1:0] LAG_LOW  = {@lag_low};
  localparam logic [LAGS*@bits-1:0] LAG_HIGH = {@lag_high};

  // agreement count of the two channels at lag 0 over LAG_WINDOW bits, allowed
  // from AGREEMENT_LOW to AGREEMENT_HIGH inclusive
  localparam int AGREEMENT_LOW  = @agreement_low;
  localparam int AGREEMENT_HIGH = @agreement_high;

endpackage}]
    close $channel
}

# report
set cutoffs [list \
    "repetition count, channel" "p = $channel_p" $repetition_channel \
    "repetition count, BIT" "p = $bit_p" $repetition_bit \
    "adaptive proportion, channel" "$proportion_window samples, p = $channel_p" $proportion_channel \
    "adaptive proportion, BIT" "$proportion_window samples, p = $bit_p" $proportion_bit \
    "long proportion, channel" "$long_window samples, p = $channel_p" $long_cutoff \
    "agreement of the channels" "$lag_window bits, p = $bit_p" "$agreement_low to $agreement_high"]
if {$rst} {
    puts ".. list-table::\n   :header-rows: 1\n\n   * - Test\n     - Window and entropy point\n     - Cutoff"
    foreach {test window cutoff} $cutoffs {
        puts "   * - $test\n     - $window\n     - $cutoff"
    }
    puts "\n.. list-table::\n   :header-rows: 1\n\n   * - Lag\n     - Records, lowest\n     - Records, highest\n     - Allowed count"
    for {set lag 0} {$lag < $lags} {incr lag} {
        puts [format "   * - %d\n     - %.3f\n     - %.3f\n     - %d to %d" [expr {$lag + 1}] [lindex $lowest $lag] \
            [lindex $highest $lag] [lindex $low_counts $lag] [lindex $high_counts $lag]]
    }
    puts "\n.. list-table::\n   :header-rows: 1\n\n   * - Test\n     - Independent bits\n     - Record $worst, lag-1 [format %+.3f $worst_lag1]"
    dict for {test rate} $worst_rates {
        puts [format "   * - %s\n     - %.2g\n     - %.2g" [string map {_ " "} $test] [dict get $independent_rates $test] $rate]
    }
    puts [format "   * - all tests\n     - %.2g\n     - %.2g" $independent_total $worst_total]
} else {
    foreach {test window cutoff} $cutoffs {
        puts [format "%-30s %-28s %s" $test $window $cutoff]
    }
    for {set lag 0} {$lag < $lags} {incr lag} {
        puts [format "lag %2d  records %+.3f to %+.3f  allowed %d to %d" [expr {$lag + 1}] [lindex $lowest $lag] \
            [lindex $highest $lag] [lindex $low_counts $lag] [lindex $high_counts $lag]]
    }
    dict for {test rate} $worst_rates {
        puts [format "%-20s %.3g a day, %.3g with independent bits" $test $rate [dict get $independent_rates $test]]
    }
    puts [format "records %d, worst %s (lag-1 %+.3f), all tests %.3g false alarms a day at %.0f Mbit/s, %.3g with independent bits" \
        [dict size $records] $worst $worst_lag1 $worst_total [expr {$clock_rate / 1e6}] $independent_total]
}
