lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*
source [file join [file dirname [file normalize [info script]]] multivibrator_runs.tcl]

signoff_conditions

# bins of B's density, one DAC LSB at tt
set lsb 0.030

# bit clock and its phases
set clock_period 500e-9
set clock_phases 100

# segments of the trim record at each code, more than one only to study the spread
set segments 1
if {[info exists env(TANSEED_TRIM_SEGMENTS)]} {
    set segments $env(TANSEED_TRIM_SEGMENTS)
    if {![string is integer -strict $segments] || $segments < 1} {
        fail "TANSEED_TRIM_SEGMENTS is $segments, not a count"
    }
}

# cap_cmim units of the multivibrator on B (C2) and on C (C3), read from the netlist
proc unit_capacitors {netlist} {
    set units {b {} c {}}
    foreach device [dict get [read_subckt $netlist multivibrator] devices] {
        lassign [string tolower $device] unit model nodes
        if {$model eq "cap_cmim" && [lindex $nodes 0] in {b c} && [lindex $nodes 1] eq "vss"} {
            dict lappend units [lindex $nodes 0] $unit
        }
    }
    dict for {node names} $units {
        if {![llength $names]} {
            error "no cap_cmim unit on node $node of the multivibrator in $netlist"
        }
    }
    return $units
}

# read ahead of the runs, so that a netlist the reader refuses fails at once
if {[catch {unit_capacitors $env(SIGNOFF_NETLIST)} units]} {
    fail $units
}

# deck
set deck [file join $folder orbit.sp]
write_multivibrator_deck $deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)

cd $folder
try {
    open_session $deck [file join $folder ngspice.log]
    set result [trim_and_record $folder $vdd $vdig $temp $segments]
    set code [dict get $result code]
    set record [dict get $result record]
    set c2_c3 [expr {[capacitance [dict get $units b]] / [capacitance [dict get $units c]]}]
    close_session
} on error {message} {
    fail "$message, see [file join $folder ngspice.log]"
}

# figures
try {
    set times [dict get $record time]
    set starts [lrange [rises_from $times [dict get $record osc_h] [expr {$vdd / 2}] \
        [expr {$en_delay + $record_skip}]] 0 $record_cycles]
    set vc [values_at $times [dict get $record c] [lrange $starts 0 end-1]]
    set pairs [return_map $vc]
    set fit [fit_map $pairs]
    if {[dict get $fit a] eq ""} {
        error "the v_c map fits one polynomial, so it has no switch point"
    }
    set b_peak [lindex [pick max [peaks $times [dict get $record b] $starts]] 1]
    set slopes [branch_slopes $fit]

    # B's time density about its median on a uniform grid, since saved points crowd at the reset edge
    set grid [uniform_samples $times [dict get $record b] [expr {$en_delay + $record_skip}] [lindex $starts end] 1e-10]
    set b_median [median $grid]
    set b_density [largest_density $grid $b_median 0.25 $lsb]
    set zone [contracting_zone $pairs]
    set far [far_end_slope $pairs [dict get $fit a]]

    # bits of B at every clock phase over the recorded cycles, thresholded at its median
    set edges [clock_times [lindex $starts 0] [lindex $starts end] $clock_period $clock_phases]
    set bits [bits_above $times [dict get $record b] $edges $b_median]
    set bit_lag1 [lag1 $bits]

    set figures [list \
        periodic_fit_mv [format %.3f [periodic_fit_mv $vc]] \
        lyapunov [format %.4f [dict get [lyapunov $fit] exponent]] \
        cycle_rate_mhz [format %.4f [cycle_rate_mhz $starts]] \
        trim_code $code \
        b_peak_v [format %.4f $b_peak] \
        b_headroom_v [format %.4f [expr {$vdd - $b_peak}]] \
        b_median_v [format %.4f $b_median] \
        b_density_per_v [format %.4f $b_density] \
        switch_point_v [format %.4f [dict get $fit a]] \
        orientation_ok [expr {[check_orientation $fit] eq ""}] \
        md_slope_top [format %.4f [dict get $slopes md_top]] \
        md_slope_switch [format %.4f [dict get $slopes md_switch]] \
        follower_slope_far [format %.4f [dict get $far slope]] \
        follower_slope_far_error [format %.4f [dict get $far error]] \
        follower_far_pairs [dict get $far count] \
        follower_slope_switch [format %.4f [dict get $slopes follower_switch]] \
        zone_mv [format %.2f [expr {1e3 * [dict get $zone width]}]] \
        zone_fraction [format %.4f [dict get $zone fraction]] \
        bit_lag1 [format %.4f $bit_lag1] \
        bit_lag1_abs [format %.4f [expr {abs($bit_lag1)}]] \
        attractor_mv [format %.1f [expr {1e3 * ([dict get $fit hi] - [dict get $fit lo])}]] \
        c2_c3_ratio [format %.5f $c2_c3] \
        retries $retries]
} on error {message} {
    fail $message
}

# read_pairs takes a first line without numbers as a header, which here names the run
set run "recorded by the orbit bench at corner $env(SIGNOFF_CORNER)"
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    append run ", mismatch seed=$env(SIGNOFF_SEED)"
}
set channel [open [file join $folder return_map.txt] w]
puts $channel "# vc_n vc_n+1 $run"
foreach pair $pairs {
    puts $channel [format "%.6f %.6f" {*}$pair]
}
close $channel

# the same bits, a line a clock phase, for the health test's lag band
set channel [open [file join $folder bits.txt] w]
puts $channel "# bits of B at $clock_phases clock phases, a line a phase, $run"
foreach phase $bits {
    puts $channel [join $phase ""]
}
close $channel

foreach {name value} $figures {
    puts "$name = $value"
}
