lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*
source [file join [file dirname [file normalize [info script]]] multivibrator_runs.tcl]

signoff_conditions

# Both channels run at code 7, the code that the production rule chose at tt and slow
# in the latest model bench runs, so the bench needs no trim search of its own.
set code 7

# The run lasts 150 cycles of channel A after EN. k is fitted on the cycles after both the
# parting and the orbit benches' 3 us settling time, and at least 100 of them must be left.
set parting_level 0.050
set run_cycles 150
set fit_least 100
set rate_guess_mhz 7.0

proc write_coupling_deck {path corner header netlist code} {
    global env en_delay
    set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set pins {}
    foreach channel {a b} {
        foreach bit {0 1 2} {
            set rail [expr {($code >> $bit) & 1 ? "vdda" : "0"}]
            append pins "rt${channel}$bit trim_${channel}$bit $rail 10k\n"
        }
    }
    set channel [open $path w]
    puts $channel [string map [list @corner $corner @header [file normalize $header] \
        @netlist [file normalize $netlist] @stdcell $stdcell @en_delay $en_delay @pins $pins] {* two coupled channels at @corner
.include "@header"
.include "@netlist"
.include "@stdcell"

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim pins of both channels
@pins
* EN low holds C1, C2 and C3 of both channels discharged until @en_delay
ven en_src 0 pwl(0 0 @en_delay 0 {@en_delay + 1n} {vdig})
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
xlen en en_h en_hb vdda vddd 0 level_up

* shared bias with channel A's I_bias, channel B's I_bias from the shared VBN
xbias iref en_h en_hb trim_a0 trim_a1 trim_a2 vbp vbn vbni_a vbnc vdda 0 bias
xlegs_b vbn en_h en_hb trim_b0 trim_b1 trim_b2 vbni_b vdda 0 bias_legs

xmv_a b_a c_a osc_h_a en_hb vbn vbni_a vbnc vdda 0 multivibrator
xmv_b b_b c_b osc_h_b en_hb vbn vbni_b vbnc vdda 0 multivibrator
xcouple c_a c_b 0 coupling

* sampler followers as the loads on B
xfb_a 0 b_a vfb_a vfb_a sg13_hv_pmos w=8u l=1u
xib1_a vfb_a vbp vdda vdda sg13_hv_pmos w=4u l=2u
xib2_a vfb_a vbp vdda vdda sg13_hv_pmos w=4u l=2u
xfb_b 0 b_b vfb_b vfb_b sg13_hv_pmos w=8u l=1u
xib1_b vfb_b vbp vdda vdda sg13_hv_pmos w=4u l=2u
xib2_b vfb_b vbp vdda vdda sg13_hv_pmos w=4u l=2u

xlosc_a osc_h_a osc_a vdda vddd 0 level_down
xbosc_a osc_out_a osc_a vddd 0 sg13g2_buf_1
xlosc_b osc_h_b osc_b vdda vddd 0 level_down
xbosc_b osc_out_b osc_b vddd 0 sg13g2_buf_1
cpin_a osc_out_a 0 1p
cpin_b osc_out_b 0 1p

* wire loads, the bias and enable lines running to both channels
xw_en en 0 cparasitic c=5f
xw_enh en_h 0 cparasitic c=20f
xw_enhb en_hb 0 cparasitic c=25f
xw_vbn vbn 0 cparasitic c=20f
xw_vbnc vbnc 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=20f
xw_vbni_a vbni_a 0 cparasitic c=5f
xw_vbni_b vbni_b 0 cparasitic c=5f
xw_b_a b_a 0 cparasitic c=10f
xw_b_b b_b 0 cparasitic c=10f
xw_osch_a osc_h_a 0 cparasitic c=3f
xw_osch_b osc_h_b 0 cparasitic c=3f
xw_osc_a osc_out_a 0 cparasitic c=5f
xw_osc_b osc_out_b 0 cparasitic c=5f
.end}]
    close $channel
}

# states of both channels at the given cycle starts
proc states_at {record starts} {
    set times [dict get $record time]
    set own [values_at $times [dict get $record c_a] $starts]
    set partner [values_at $times [dict get $record c_b] $starts]
    list $own $partner
}

proc record_coupled {} {
    global vdd en_delay record_skip run_cycles fit_least rate_guess_mhz parting_level
    set nodes {osc_h_a osc_h_b c_a c_b}
    lassign [run_repeated "" osc_h_a [expr {$vdd / 2}] $en_delay $run_cycles \
        $rate_guess_mhz record.txt $nodes] lines record
    set times [dict get $record time]
    set parting [parting_time $times [dict get $record c_a] [dict get $record c_b] $parting_level $en_delay]
    set starts [rises_from $times [dict get $record osc_h_a] [expr {$vdd / 2}] $en_delay]
    set begin [expr {max($en_delay + $record_skip, $parting)}]
    set used [lmap start $starts {
        if {$start < $begin} continue
        set start
    }]
    if {[llength $used] < $fit_least + 1} {
        error "the channels parted [format %.2f [expr {($parting - $en_delay) * 1e6}]] us after EN,\
            which leaves [expr {[llength $used] - 1}] cycles of A to fit, $fit_least are needed"
    }
    list $lines $record $starts $parting $used
}

# A channel's fitted cross term against its synchronisation bound, with lambda over its
# recorded states, and the diffusive k that its share of the partner's step is worth
proc channel_coupling {name own partner} {
    set fit [cross_term $own $partner]
    set exponent [recorded_exponent [dict get $fit own_fit] [return_map $own]]
    if {$exponent <= 0} {
        error "channel $name's own map has the exponent [format %.4f $exponent], so its k has no synchronisation bound"
    }
    dict create fit $fit exponent $exponent \
        ratio [expr {abs([dict get $fit k]) / (1 - exp(-$exponent))}] \
        equivalent [equivalent_cross_term $own $partner]
}

# deck
set deck [file join $folder coupling.sp]
write_coupling_deck $deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code

cd $folder
try {
    open_session $deck [file join $folder ngspice.log]
    send "set wr_singlescale\nset wr_vecnames"
    lassign [record_coupled] lines record starts parting used
    check_conditions $lines $temp $vdd $vdig
    set coupling_ff [expr {1e15 * [printed [send "print @c.xcouple.xcc.c1\[capacitance\]"] \
        @c.xcouple.xcc.c1\[capacitance\]]}]
    close_session
} on error {message} {
    fail "$message, see [file join $folder ngspice.log]"
}

# figures
try {
    set times [dict get $record time]
    set threshold [expr {$vdd / 2}]

    # A at its own cycle starts, B at A's, then B at its own over the same span
    lassign [states_at $record $used] own partner
    set channel_a [channel_coupling A $own $partner]
    set starts_b [lmap start [rises_from $times [dict get $record osc_h_b] $threshold [lindex $used 0]] {
        if {$start > [lindex $used end]} break
        set start
    }]
    lassign [states_at $record $starts_b] partner_b own_b
    set channel_b [channel_coupling B $own_b $partner_b]

    # correlation of the two states at A's cycle starts
    set count [llength $own]
    set mean_a [expr {[::tcl::mathop::+ {*}$own] / $count}]
    set mean_b [expr {[::tcl::mathop::+ {*}$partner] / $count}]
    set covariance 0.0
    set spread_a 0.0
    set spread_b 0.0
    foreach x $own y $partner {
        set covariance [expr {$covariance + ($x - $mean_a) * ($y - $mean_b)}]
        set spread_a [expr {$spread_a + ($x - $mean_a) ** 2}]
        set spread_b [expr {$spread_b + ($y - $mean_b) ** 2}]
    }

    set fit_a [dict get $channel_a fit]
    set fit_b [dict get $channel_b fit]
    set equivalent_a [dict get $channel_a equivalent]
    set equivalent_b [dict get $channel_b equivalent]
    set figures [list \
        cross_term [format %.5f [dict get $fit_a k]] \
        cross_term_error [format %.5f [dict get $fit_a error]] \
        k_ratio [format %.4f [expr {max([dict get $channel_a ratio], [dict get $channel_b ratio])}]] \
        k_ratio_a [format %.4f [dict get $channel_a ratio]] \
        lyapunov_a [format %.4f [dict get $channel_a exponent]] \
        cross_term_b [format %.5f [dict get $fit_b k]] \
        cross_term_b_error [format %.5f [dict get $fit_b error]] \
        k_ratio_b [format %.4f [dict get $channel_b ratio]] \
        lyapunov_b [format %.4f [dict get $channel_b exponent]] \
        equivalent_k [format %.5f [dict get $equivalent_a k]] \
        equivalent_k_b [format %.5f [dict get $equivalent_b k]] \
        equivalent_lyapunov [format %.4f [dict get $equivalent_a exponent]] \
        equivalent_lyapunov_b [format %.4f [dict get $equivalent_b exponent]] \
        step_share [format %.4f [dict get $equivalent_a step share]] \
        step_share_error [format %.4f [dict get $equivalent_a step error]] \
        step_share_b [format %.4f [dict get $equivalent_b step share]] \
        parting_us [format %.3f [expr {($parting - $en_delay) * 1e6}]] \
        cycles [dict get $fit_a cycles] \
        cycles_b [dict get $fit_b cycles] \
        fit_rms_mv [format %.3f [expr {1e3 * [dict get $fit_a rms]}]] \
        state_correlation [format %.4f [expr {$covariance / sqrt($spread_a * $spread_b)}]] \
        rate_a_mhz [format %.4f [cycle_rate_mhz $used]] \
        rate_b_mhz [format %.4f [cycle_rate_mhz $starts_b]] \
        coupling_ff [format %.2f $coupling_ff] \
        trim_code $code \
        retries $retries]
} on error {message} {
    fail $message
}

# states at A's cycle starts, for plots of the pair
set source "# t_us vc_a vc_b at channel A's cycle starts, coupling bench at corner $env(SIGNOFF_CORNER)"
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    append source ", mismatch seed=$env(SIGNOFF_SEED)"
}
set channel [open [file join $folder coupled_states.txt] w]
puts $channel $source
lassign [states_at $record $starts] all_a all_b
foreach start $starts x $all_a y $all_b {
    puts $channel [format "%.4f %.6f %.6f" [expr {($start - $en_delay) * 1e6}] $x $y]
}
close $channel

foreach {name value} $figures {
    puts "$name = $value"
}
