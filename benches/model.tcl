lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*
source [file join [file dirname [file normalize [info script]]] multivibrator_runs.tcl]

signoff_conditions
set root [pwd]

# the comparator_offset row's bounds, where the calibration must still hold
set offset_bound 0.035

# replay and transistor bits: clock phases over one period
set clock_period 500e-9
set phases 100

# The model bench records longer than the orbit bench. The fit takes the first
# 200 cycles and the comparison the 400 after them, because a 100-cycle window
# of this map spreads by a few percent in rate and by about 0.03 in lag-1.
set fit_cycles 200
set compare_cycles 400
set segment_cycles 100
set record_cycles [expr {$fit_cycles + $compare_cycles}]

# free-running model records of the compared length, for the spread of lag-1
set model_records 64

# runs of the model's map from spread start states, for the share near a loop
set loop_runs 500

# Two channels through the dual's logic and its health test: BIT of the
# uncoupled pair over 65,536 bits, and of the pair at the coupling row's limit
# over the health run's bits, which make health-long raises.
set uncoupled_bits 65536
set coupled_bits 262144
if {[info exists env(TANSEED_HEALTH_BITS)]} {
    set coupled_bits $env(TANSEED_HEALTH_BITS)
    if {![string is integer -strict $coupled_bits] || $coupled_bits < 262144} {
        fail "TANSEED_HEALTH_BITS is $coupled_bits, not a count of at least 262,144"
    }
}
set dual_lags 16

# The window channel's map is moved by scaling the follower's pulse-width term
# linear in the distance below the switch point, in steps of 0.5%, nearest
# first, up to half of it. A smaller term flattens the follower branch, which
# the fit's corner at the switch point otherwise keeps steep. The first value
# whose noise-free orbit from the start state settles within 10 uV on a loop of
# period 16 or less inside the fitted range is taken.
set window_parameter follower_width2
set window_steps 100
set window_step 0.005

# Periphery deck: bias, DAC, sampler, clock generator and comparator at VDDA,
# with the code on pins through 10 k and one sampling edge at 100 ns. B is a
# source behind a short rppd and C2's capacitance, set against VTH.
proc write_periphery_deck {path corner header netlist root} {
    global env
    set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel [string map [list @corner $corner @header [file normalize $header] \
        @netlist [file normalize $netlist] @stdcell $stdcell @dac [file join $root spice dac.spice]] {* model bench periphery at @corner
.include "@header"
.include "@netlist"
.include "@stdcell"
.include "@dac"
.param c0=0 c1=0 c2=0 c3=1

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* bias block from the bench reference, enabled
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
ren en_h vdda 10k
renb en_hb 0 10k
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k
xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias

* code pins, 10 k to the chosen rail and 1 G to the other
rc0h dc0 vdda {c0 ? 10k : 1g}
rc0l dc0 0 {c0 ? 1g : 10k}
rc0bh dc0b vdda {c0 ? 1g : 10k}
rc0bl dc0b 0 {c0 ? 10k : 1g}
rc1h dc1 vdda {c1 ? 10k : 1g}
rc1l dc1 0 {c1 ? 1g : 10k}
rc1bh dc1b vdda {c1 ? 1g : 10k}
rc1bl dc1b 0 {c1 ? 10k : 1g}
rc2h dc2 vdda {c2 ? 10k : 1g}
rc2l dc2 0 {c2 ? 1g : 10k}
rc2bh dc2b vdda {c2 ? 1g : 10k}
rc2bl dc2b 0 {c2 ? 10k : 1g}
rc3h dc3 vdda {c3 ? 10k : 1g}
rc3l dc3 0 {c3 ? 1g : 10k}
rc3bh dc3b vdda {c3 ? 1g : 10k}
rc3bl dc3b 0 {c3 ? 10k : 1g}
xdac dc0 dc1 dc2 dc3 dc0b dc1b dc2b dc3b vth vbn vdda 0 dac

* one sampling edge at 100 ns, CLK low at the operating point
vclk clks 0 pulse(0 {vdig} 100n 0.2n 0.2n 250n 500n)
rclk clks clka 200
xbclk clk clka vddd 0 sg13g2_buf_1
xluclk clk clkh clkhb vdda vddd 0 level_up

* B: C2 behind a short rppd, as the sawtooth holds it between resets
vb bsrc 0 dc 0.45 ac 1
xrb bsrc b 0 rppd w=0.5u l=2u
xcb b 0 cap_cmim w=25u l=25u

xck clkh phi1e phi1e_b phi1 phi1_b phi2 clkc vdda 0 clkgen
xs b vth vs vths phi1e phi1 phi1_b phi2 vbp vdda 0 sampler
xc vs vths clkc dec vdda 0 comparator
xld dec decl vdda vddd 0 level_down
xbdec decb decl vddd 0 sg13g2_buf_1

* wire loads
xw_clkh clkh 0 cparasitic c=20f
xw_clkhb clkhb 0 cparasitic c=5f
xw_phi1e phi1e 0 cparasitic c=10f
xw_phi1 phi1 0 cparasitic c=10f
xw_phi1_b phi1_b 0 cparasitic c=10f
xw_phi2 phi2 0 cparasitic c=10f
xw_clkc clkc 0 cparasitic c=10f
xw_vth vth 0 cparasitic c=10f
xw_vs vs 0 cparasitic c=5f
xw_vths vths 0 cparasitic c=5f
xw_dec dec 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=10f
xw_decb decb 0 cparasitic c=5f
.end}]
    close $channel
}

# The 10 Gohm shunts give the switch and latch nodes a dc path, without which
# the operating point fails. A reset drops them, so they are set again here.
proc set_dac_code {code} {
    send [join [lmap bit {0 1 2 3} {string cat "alterparam c$bit=" [expr {($code >> $bit) & 1}]}] \n]
    send "reset\noption rshunt=1e10"
}

# sixteen DAC levels, one operating point a code
proc dac_levels {} {
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        set_dac_code $code
        lappend levels [printed [send "op\nprint v(vth)"] v(vth)]
    }
    return $levels
}

# Input-referred offset of sampler and comparator at code 8: B against VTH,
# halved eight times from 128 mV down to 0.5 mV, as B - VTH at the trip point
proc comparator_offset {vdd} {
    set_dac_code 8
    set vth [printed [send "op\nprint v(vth)"] v(vth)]
    set low -0.128
    set high 0.128
    set seen {}
    for {set step 0} {$step < 8} {incr step} {
        set trial [expr {($low + $high) / 2}]
        send "alter vb dc = [expr {$vth + $trial}]"
        set level [expr {[printed [send "tran 0.5n 200n\nmeas tran dec_level find v(dec) at=180n\nprint dec_level"] \
            dec_level] / $vdd}]
        if {$level > 0.2 && $level < 0.8} {
            error "the comparator ended at [format %.2f $level] of VDDA, between the rails"
        }
        if {$level > 0.5} {
            set high $trial
            dict set seen high 1
        } else {
            set low $trial
            dict set seen low 1
        }
    }
    if {[dict size $seen] < 2} {
        error "the decision does not change between -128 and +128 mV of B against VTH"
    }
    expr {($low + $high) / 2}
}

# The held noise of the two sampling paths, estimated from .noise in the track
# phase at code 8 with B at VTH (rms volts, integrated to 10 GHz) and referred
# to B by the dc gain. ngspice has no
# periodic noise analysis, and the StrongARM's own noise is not in this figure.
proc held_noise {} {
    set_dac_code 8
    set vth [printed [send "op\nprint v(vth)"] v(vth)]
    send "alter vb dc = $vth"
    send "noise v(vs,vths) vb dec 10 1k 10g"
    set total [printed [send "setplot noise2\nprint onoise_total"] onoise_total]
    set gain [printed [send "tf v(vs,vths) vb\nprint transfer_function"] transfer_function]
    if {![string is double -strict $gain] || abs($gain) < 0.1} {
        error "the sampler's gain from B is $gain"
    }
    expr {$total / abs($gain)}
}

# State noise deck: block 1 with its bias at the chosen trim, held in its pulse
# phase. T is held at VDDA through an rppd so that Mpw conducts and the
# follower stays on, and B is held near its peak through another, so that Mc
# follows it onto C3 while Md sinks I_bias. OSC_H drives its level shifter.
proc write_noise_deck {path corner header netlist code b_peak} {
    global env
    set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel [string map [list @corner $corner @header [file normalize $header] \
        @netlist [file normalize $netlist] @stdcell $stdcell @b_peak $b_peak \
        @t0 [lindex {0 vdda} [expr {$code & 1}]] @t1 [lindex {0 vdda} [expr {($code >> 1) & 1}]] \
        @t2 [lindex {0 vdda} [expr {($code >> 2) & 1}]]] {* model bench state noise at @corner
.include "@header"
.include "@netlist"
.include "@stdcell"

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
ren en_h vdda 10k
renb en_hb 0 10k
rt0 trim0 @t0 10k
rt1 trim1 @t1 10k
rt2 trim2 @t2 10k
xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xmv b c osc_h en_hb vbn vbni vbnc vdda 0 multivibrator
xlosc osc_h osc vdda vddd 0 level_down

vb bsrc 0 dc @b_peak ac 1
xrb bsrc b 0 rppd w=0.5u l=2u
vt tsrc 0 {vdd}
xrt tsrc xmv.t 0 rppd w=0.5u l=2u

* probe for the capacitance at C, no current at dc
iprobe 0 c dc 0 ac 0

xw_osc osc 0 cparasitic c=5f
.end}]
    close $channel
}

# Held noise at C from .noise, integrated to 10 GHz, and the capacitance at C
# from the imaginary part of its admittance at 1 MHz, both in the follower's
# operating point. ngspice has no periodic noise analysis, so this is an estimate.
proc state_noise {temp vdd vdig} {
    set lines [send "op\nprint v(b) v(c) v(osc_h)"]
    set b [printed $lines v(b)]
    set c [printed $lines v(c)]
    if {[printed $lines v(osc_h)] < $vdd / 2 || $c < 0.2 || $b - $c < 0.3} {
        error "the noise deck is not in the follower phase: B at $b V, C at $c V"
    }
    check_conditions [send "noise v(c) vb dec 10 1k 10g"] $temp $vdd $vdig
    set follower [printed [send "setplot noise2\nprint onoise_total"] onoise_total]
    send "alter iprobe ac = 1\nalter vb ac = 0\nac lin 1 1meg 1meg\nlet capacitance = imag(1 / v(c)) / (2 * pi * 1e6)"
    set capacitance [printed [send "print capacitance"] capacitance]
    if {![string is double -strict $capacitance] || $capacitance < 100e-15 || $capacitance > 10e-12} {
        error "the capacitance at C reads $capacitance F"
    }
    dict create follower $follower capacitance $capacitance b $b c $c
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# bits as a string of 0 and 1
proc read_bits {path count} {
    set text [string trim [read_file $path]]
    if {[string length $text] != $count || ![regexp {^[01]*$} $text]} {
        error "$path holds [string length $text] characters, not $count bits"
    }
    split $text ""
}

# periphery: DAC levels, offset and noise
set deck [file join $folder periphery.sp]
write_periphery_deck $deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
cd $folder
try {
    open_session $deck [file join $folder periphery.log]
    set levels [dac_levels]
    set offset [comparator_offset $vdd]
    set noise [held_noise]
    close_session
} on error {message} {
    fail "$message, see [file join $folder periphery.log]"
}

# multivibrator: trim at 3.3 V and 27 C, then 200 cycles from EN at the corner
set deck [file join $folder record.sp]
write_multivibrator_deck $deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
try {
    open_session $deck [file join $folder ngspice.log]
    set result [trim_and_record $folder $vdd $vdig $temp 1]
    close_session
} on error {message} {
    fail "$message, see [file join $folder ngspice.log]"
}

# cycles of the record, and B's peak on the fitted cycles that raise v_c, where Mc follows B
try {
    set record [dict get $result record]
    set times [dict get $record time]
    set from [expr {$en_delay + $record_skip}]
    set cycles [cycle_table $times [dict get $record osc_h] [dict get $record c] [expr {$vdd / 2}] $from $record_cycles]
    set starts [dict get $cycles starts]
    set widths [dict get $cycles widths]
    set states [dict get $cycles states]
    set periods [lmap start [lrange $starts 0 end-1] next [lrange $starts 1 end] {expr {($next - $start) * 1e9}}]
    set b_peaks [peaks $times [dict get $record b] [lrange $starts 0 $fit_cycles]]
    set b_peak [median [lmap peak $b_peaks vc [lrange $states 0 $fit_cycles-1] next [lrange $states 1 $fit_cycles] {
        if {$next <= $vc} continue
        set peak
    }]]
} on error {message} {
    fail "record: $message"
}

# State noise per cycle: the kT/C of the capacitance at C and the follower's
# held noise, added as powers. Both hold Mc's sampled channel noise in part, so
# the sum leans high.
set deck [file join $folder noise.sp]
write_noise_deck $deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [dict get $result code] $b_peak
try {
    open_session $deck [file join $folder noise.log]
    set noise_point [state_noise $temp $vdd $vdig]
    close_session
} on error {message} {
    fail "$message, see [file join $folder noise.log]"
}
set c3 [dict get $noise_point capacitance]
set ktc [expr {sqrt(1.380649e-23 * ($temp + 273.15) / $c3)}]
set state_noise [expr {sqrt($ktc ** 2 + [dict get $noise_point follower] ** 2)}]

# fit on the first part of the record
try {
    set model [fit_multivibrator [lrange $states 0 $fit_cycles] [lrange $widths 0 $fit_cycles-1] \
        [lrange $periods 0 $fit_cycles-1]]
    set model [dict merge $model [fit_sawtooth $times [dict get $record b] [lrange $starts 0 $fit_cycles] \
        [lrange $widths 0 $fit_cycles-1]]]

    # v_c at the second cycle start after EN, the top of the start-up descent
    set after_enable [rises_from $times [dict get $record osc_h] [expr {$vdd / 2}] $en_delay]
    dict set model start_state [lindex [values_at $times [dict get $record c] [lrange $after_enable 1 1]] 0]
    dict set model offset $offset
    dict set model noise_rms $noise
    dict set model state_noise_rms $state_noise
    dict set model decision_delay 10.0
    dict set model seed 1
    for {set code 0} {$code < 16} {incr code} {
        dict set model vth$code [lindex $levels $code]
    }
    set channel [open [file join $folder model.txt] w]
    dict for {name value} $model {
        if {![string match *_rms $name] || $name in {noise_rms state_noise_rms}} {
            puts $channel "$name $value"
        }
    }
    close $channel

    # B's median and density on a uniform grid over the whole record
    set grid [uniform_samples $times [dict get $record b] $from [lindex $starts end] 1e-10]
    set b_median [median $grid]
    set lsb [expr {([lindex $levels 15] - [lindex $levels 0]) / 15.0}]
    set b_density [largest_density $grid $b_median 0.25 $lsb]
    unset grid

    # far end of the follower branch, from the recorded pairs and from the model at the same states
    set pairs [return_map $states]
    set far [far_end_slope $pairs [dict get $model switch_point]]
    set model_far [far_end_slope [lmap pair $pairs {
        list [lindex $pair 0] [model_next $model [lindex $pair 0]]
    }] [dict get $model switch_point]]

    # compared cycles: rate and lag-1 at 100 clock phases and B's median, with
    # their spread over disjoint 100-cycle segments
    set compared [lrange $starts $fit_cycles end]
    set transistor_rate [cycle_rate_mhz $compared]
    set compare_times [clock_times [lindex $compared 0] [lindex $compared end] $clock_period $phases]
    set compare_bits [bits_above $times [dict get $record b] $compare_times $b_median]
    set transistor_lag1 [lag1 $compare_bits]
    set segment_rate {}
    set segment_lag1 {}
    for {set first 0} {$first < $compare_cycles} {incr first $segment_cycles} {
        set segment [lrange $compared $first [expr {$first + $segment_cycles}]]
        lappend segment_rate [cycle_rate_mhz $segment]
        set samples [clock_times [lindex $segment 0] [lindex $segment end] $clock_period $phases]
        lappend segment_lag1 [lag1 [bits_above $times [dict get $record b] $samples $b_median]]
    }
    set record_clocks [expr {int(([lindex $compared end] - [lindex $compared 0]) / $clock_period)}]

    # the compared cycles replayed through the model's within-cycle equations
    set lines [lmap start $compared state [lrange $states $fit_cycles end] {
        format "%.6f %.9f" [expr {$start * 1e9}] $state
    }]
    lappend lines samples
    set longest [::tcl::mathfunc::max {*}[lmap list $compare_times {llength $list}]]
    for {set edge 0} {$edge < $longest} {incr edge} {
        foreach list $compare_times {
            if {$edge < [llength $list]} {
                lappend lines [format %.6f [expr {[lindex $list $edge] * 1e9}]]
            }
        }
    }
    write_lines [file join $folder replay_cycles.txt] $lines
} on error {message} {
    fail "fit: $message"
}

# Cross term at the coupling row's limit, (1 - e^-lambda)/4, with lambda the mean
# of ln|f'| along the model's own orbit with its state noise, and the window channel
try {
    set map [dict filter $model script {name value} {
        expr {$name in {width_threshold width_scale width_floor charge_time md_step md_rate follower_offset
            follower_gain switch_point} || [string match follower_width? $name]}
    }]
    set lambda [orbit_exponent [list model_next $map] [dict get $model start_state] 200 5000 $state_noise 1]
    if {$lambda <= 0} {
        error "the model's map has an exponent of [format %.3f $lambda], so it is not chaotic"
    }
    set coupling [expr {(1 - exp(-$lambda)) / 4}]

    set fitted [dict get $model $window_parameter]
    set values {}
    for {set step 1} {$step <= $window_steps} {incr step} {
        foreach sign {-1 1} {
            lappend values [expr {$fitted * (1 + $sign * $step * $window_step)}]
        }
    }
    set family [list apply {{map name value vc} {
        dict set map $name $value
        model_next $map $vc
    } ::tanseed::measure} $map $window_parameter]
    set window [periodic_window $family $values [dict get $model start_state] 400 64 1e-5 \
        [dict get $model state_low] [dict get $model state_high]]
    if {![llength $window]} {
        error "no stable loop of period 16 or less within [expr {100 * $window_steps * $window_step}]% of\
            $window_parameter = $fitted"
    }
    lassign $window window_value window_period
} on error {message} {
    fail "coupling: $message"
}

# the model in Icarus with the calibrator
set image [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model tanseed_model.sv] \
        [file join $root rtl calibrator.sv] [file join $root model model_bench.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image +model=[file join $folder model.txt] +out=[file join $folder model_] \
        +replay=[file join $folder replay_cycles.txt] +loops=$loop_runs +phase_records=$model_records \
        +record_clocks=$record_clocks +threshold=$b_median > [file join $folder model.log] 2>@1} message]} {
    fail "vvp: $message, see [file join $folder model.log]"
}
if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} [read_file [file join $folder model.log]] line]} {
    fail "vvp: $line"
}

# two channels with the dual's logic and its health test
set image [file join $folder dual.vvp]
set sources [lmap source {rtl/health_limits.sv rtl/health_window.sv rtl/health_test.sv rtl/health_agreement.sv
    rtl/calibrator.sv rtl/calibrator_dual.sv
    model/tanseed_model.sv model/dual_bench.sv} {file join $root $source}]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image +model=[file join $folder model.txt] +out=[file join $folder dual_] \
        +coupling=$coupling +window_parameter=$window_parameter +window_value=$window_value \
        +bits_uncoupled=$uncoupled_bits +bits_coupled=$coupled_bits > [file join $folder dual.log] 2>@1} message]} {
    fail "vvp: $message, see [file join $folder dual.log]"
}
if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} [read_file [file join $folder dual.log]] line]} {
    fail "vvp: $line"
}

# figures of the model
try {
    set trace [read_file [file join $folder model_trace.txt]]
    set bits_wanted 65536
    foreach copy {0 1 2} {
        if {![regexp -line "^final $copy (\\d+) (\\d) $bits_wanted\$" $trace -> end_code($copy) end_range($copy)]} {
            error "the trace has no final line for copy $copy with $bits_wanted bits"
        }
        set bits($copy) [read_bits [file join $folder model_bits_$copy.txt] $bits_wanted]
    }
    set fractions {}
    for {set code 0} {$code < 16} {incr code} {
        if {![regexp -line "^above $code (\\d+) $bits_wanted\$" $trace -> above]} {
            error "the trace has no held-sample count for code $code"
        }
        lappend fractions [expr {double($above) / $bits_wanted}]
    }
    if {![regexp -line {^rate (\d+) (\S+)$} $trace -> model_cycles model_time] || $model_time <= 0} {
        error "the trace has no cycle count"
    }
    set model_rate [expr {$model_cycles / $model_time * 1e3}]
    set model_states [string trim [read_file [file join $folder model_states.txt]]]
    if {[llength $model_states] != 200} {
        error "the model logged [llength $model_states] cycle states, 200 expected"
    }

    # replayed cycles, back in phase order
    set held [string trim [read_file [file join $folder model_replay.txt]]]
    set expected [::tcl::mathop::+ {*}[lmap list $compare_times {llength $list}]]
    if {[llength $held] != $expected} {
        error "the replay gave [llength $held] samples for $expected times"
    }
    set model_replay [lmap list $compare_times {list}]
    set index 0
    for {set edge 0} {$edge < $longest} {incr edge} {
        for {set phase 0} {$phase < $phases} {incr phase} {
            if {$edge < [llength [lindex $compare_times $phase]]} {
                lset model_replay $phase end+1 [expr {[lindex $held $index] > $b_median}]
                incr index
            }
        }
    }
    set replay_model [lag1 $model_replay]

    # lag-1 of free-running model records as long as the compared cycles
    set lines [split [string trim [read_file [file join $folder model_phases.txt]]] \n]
    if {[llength $lines] != $model_records * $record_clocks} {
        error "the model logged [llength $lines] clocks of phases, [expr {$model_records * $record_clocks}] expected"
    }
    set record_lag1 [lmap phase_bits [phase_records $lines $record_clocks $phases] {lag1 $phase_bits}]
    unset lines
    lassign [spread $record_lag1] record_lag1_mean record_lag1_deviation

    # share of map runs that come near a loop of period 16 or less
    set runs [split [string trim [read_file [file join $folder model_loops.txt]]] \n]
    if {[llength $runs] != $loop_runs} {
        error "the model logged [llength $runs] loop runs, $loop_runs expected"
    }
    lassign [loop_shares $runs 200 {5 20}] loop_share_5 loop_share_20

    lassign [largest_step $fractions] step_index step

    # threshold error left after each calibration, referred to B: the level at
    # which the held samples give half ones, against the code the search chose
    set half [half_level $levels $fractions]
    set held_median [expr {$half + $offset}]
    foreach copy {0 1 2} copy_offset [list $offset $offset_bound -$offset_bound] {
        set residual($copy) [expr {1e3 * ([lindex $levels $end_code($copy)] + $copy_offset - $held_median)}]
    }
    set model_lag1 [lag1 [list $bits(0)]]
    set figures [list \
        ones_fraction [format %.4f [ones_fraction [list $bits(0)]]] \
        ones_fraction_offset_high [format %.4f [ones_fraction [list $bits(1)]]] \
        ones_fraction_offset_low [format %.4f [ones_fraction [list $bits(2)]]] \
        ones_fraction_code8 [format %.4f [lindex $fractions 8]] \
        residual_offset_mv [format %.2f $residual(0)] \
        residual_offset_high_mv [format %.2f $residual(1)] \
        residual_offset_low_mv [format %.2f $residual(2)] \
        code $end_code(0) \
        code_offset_high $end_code(1) \
        code_offset_low $end_code(2) \
        range [expr {$end_range(0) + $end_range(1) + $end_range(2)}] \
        rate_mhz [format %.4f $model_rate] \
        transistor_rate_mhz [format %.4f $transistor_rate] \
        transistor_rate_low_mhz [format %.4f [::tcl::mathfunc::min {*}$segment_rate]] \
        transistor_rate_high_mhz [format %.4f [::tcl::mathfunc::max {*}$segment_rate]] \
        transistor_rate_spread_pct [format %.3f [expr {100 * [lindex [spread $segment_rate] 1] / $transistor_rate}]] \
        rate_error_pct [format %.3f [expr {100 * abs($model_rate - $transistor_rate) / $transistor_rate}]] \
        dac_step_pct [format %.3f [expr {100 * $step}]] \
        dac_step_code $step_index \
        lag1 [format %.4f $model_lag1] \
        lag1_abs [format %.4f [expr {abs($model_lag1)}]] \
        transistor_lag1 [format %.4f $transistor_lag1] \
        transistor_lag1_low [format %.4f [::tcl::mathfunc::min {*}$segment_lag1]] \
        transistor_lag1_high [format %.4f [::tcl::mathfunc::max {*}$segment_lag1]] \
        transistor_lag1_spread [format %.4f [lindex [spread $segment_lag1] 1]] \
        record_lag1_mean [format %.4f $record_lag1_mean] \
        record_lag1_deviation [format %.4f $record_lag1_deviation] \
        lag1_agreement_sd [format %.3f [expr {abs($transistor_lag1 - $record_lag1_mean) / $record_lag1_deviation}]] \
        follower_slope_far [format %.4f [dict get $far slope]] \
        follower_slope_far_error [format %.4f [dict get $far error]] \
        model_follower_slope_far [format %.4f [dict get $model_far slope]] \
        follower_far_pairs [dict get $far count] \
        loop_share_5mv [format %.4f $loop_share_5] \
        loop_share_20mv [format %.4f $loop_share_20] \
        replay_model_lag1 [format %.4f $replay_model] \
        replay_lag1_error [format %.4f [expr {abs($replay_model - $transistor_lag1)}]] \
        replay_agreement [format %.4f [agreement $compare_bits $model_replay]] \
        periodic_fit_mv [format %.3f [periodic_fit_mv $model_states]] \
        offset_mv [format %.2f [expr {1e3 * $offset}]] \
        noise_uv [format %.1f [expr {1e6 * $noise}]] \
        lsb_mv [format %.2f [expr {1e3 * $lsb}]] \
        b_median_v [format %.4f $b_median] \
        b_density_per_v [format %.4f $b_density] \
        median_code [format %.2f [expr {($b_median - $offset - [lindex $levels 0]) / $lsb}]] \
        window_margin_mv [format %.1f [expr {1e3 * min(($b_median - $offset_bound) - [lindex $levels 0], \
            [lindex $levels 15] - ($b_median + $offset_bound))}]] \
        switch_point_v [format %.4f [dict get $model switch_point]] \
        width_rms_ns [format %.3f [dict get $model width_rms]] \
        trim_code [dict get $result code]]
} on error {message} {
    fail "figures: $message"
}

# figures of the two channels
try {
    set trace [read_file [file join $folder dual_trace.txt]]
    set alarms 0
    set dual_range 0
    foreach pair {0 1} name {uncoupled coupled} count [list $uncoupled_bits $coupled_bits] {
        if {![regexp -line "^final $pair (\\d+) (\\d+) (\\d) (\\d) $count (\\d+)\$" $trace -> \
                code_a($name) code_b($name) range_a range_b pair_alarms]} {
            error "the dual trace has no final line for pair $pair with $count bits"
        }
        incr dual_range [expr {$range_a + $range_b}]
        incr alarms $pair_alarms
        foreach channel {a b bit} {
            set dual($name,$channel) [read_bits [file join $folder dual_${name}_$channel.txt] $count]
        }
    }
    if {[regexp -all -line {^alarm } $trace] != $alarms} {
        error "the dual trace logs [regexp -all -line {^alarm } $trace] alarms, its final lines $alarms"
    }
    foreach name {uncoupled coupled} {
        foreach channel {a b bit} {
            set ones($name,$channel) [ones_fraction [list $dual($name,$channel)]]
            set lag($name,$channel) [lag_correlation [list $dual($name,$channel)] 1]
        }
    }
    set worse [expr {max(abs($lag(uncoupled,bit)), abs($lag(coupled,bit)))}]

    # BIT at the limit over the health test's other lags
    set largest {0 0.0}
    for {set distance 2} {$distance <= $dual_lags} {incr distance} {
        set value [lag_correlation [list $dual(coupled,bit)] $distance]
        if {abs($value) > abs([lindex $largest 1])} {
            set largest [list $distance $value]
        }
    }
    unset dual

    foreach name {uncoupled coupled} {
        set path [file join $folder dual_window_$name.txt]
        set window_states [string trim [read_file $path]]
        if {[llength $window_states] != 200} {
            error "$path holds [llength $window_states] states, 200 expected"
        }
        set window_fit($name) [periodic_fit_mv $window_states]
    }

    lappend figures \
        bit_ones_uncoupled [format %.4f $ones(uncoupled,bit)] \
        bit_lag1_uncoupled [format %.4f $lag(uncoupled,bit)] \
        bit_ones_coupled [format %.4f $ones(coupled,bit)] \
        bit_lag1_coupled [format %.4f $lag(coupled,bit)] \
        bit_lag1_abs [format %.4f $worse] \
        bit_lag_largest [format %.4f [lindex $largest 1]] \
        bit_lag_largest_at [lindex $largest 0] \
        coupling_k [format %.4f $coupling] \
        model_lyapunov [format %.4f $lambda] \
        dual_range $dual_range \
        health_alarms $alarms \
        health_bits [expr {$uncoupled_bits + $coupled_bits}]
    foreach name {uncoupled coupled} {
        foreach channel {a b} {
            lappend figures \
                channel_${channel}_ones_$name [format %.4f $ones($name,$channel)] \
                channel_${channel}_lag1_$name [format %.4f $lag($name,$channel)] \
                channel_${channel}_code_$name [set code_${channel}($name)]
        }
    }
    lappend figures \
        window_channel_scale [format %.3f [expr {$window_value / [dict get $model $window_parameter]}]] \
        window_channel_period $window_period \
        window_channel_fit_uncoupled_mv [format %.3f $window_fit(uncoupled)] \
        window_channel_fit_coupled_mv [format %.3f $window_fit(coupled)] \
        state_noise_uv [format %.1f [expr {1e6 * $state_noise}]] \
        ktc_noise_uv [format %.1f [expr {1e6 * $ktc}]] \
        follower_noise_uv [format %.1f [expr {1e6 * [dict get $noise_point follower]}]] \
        c3_ff [format %.1f [expr {1e15 * $c3}]] \
        noise_b_peak_v [format %.4f $b_peak]
} on error {message} {
    fail "dual figures: $message"
}

foreach {name value} $figures {
    puts "$name = $value"
}
