source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a map with known parameters, near the fit at tt, whose branches cross at 0.9066 V
proc known_model {} {
    set model [dict create width_threshold 0.6787 width_scale 8.365 width_floor 27.56 charge_time 12.16 \
        md_step -0.0014 md_rate 0.000758 follower_offset -0.6613 follower_gain 0.007109 switch_point 0.9066 \
        follower_width1 285.1 follower_width2 -86.9 follower_width3 -378.6 follower_width4 120.0]
    dict with model {
        set square [expr {$width_floor + $width_scale / ($switch_point - $width_threshold) ** 2}]
        set md [expr {$switch_point - $md_step - $md_rate * ($square + $charge_time)}]
    }
    dict set model follower_width0 [expr {($md - [dict get $model follower_offset]) / [dict get $model follower_gain]}]
    return $model
}

proc orbit {model start count} {
    set states [list $start]
    for {set index 0} {$index < $count} {incr index} {
        lappend states [model_next $model [lindex $states end]]
    }
    return $states
}

# osc_h, c and b of a run of cycles, sampled at 1 ns, as wrdata writes them
proc write_record {name model states vdd {b_start -0.022} {b_slope 0.0081} {b_reset 0.002}} {
    set lines [list "time v(osc_h) v(c) v(b)"]
    set time 0.0
    foreach vc $states {
        set width [model_width $model $vc]
        set period [expr {$width + [dict get $model charge_time]}]
        # the rising edge passes the threshold on a sample, where v_c is the new one
        lappend lines [format "%.6e %.4f %.6f %.6f" [expr {$time * 1e-9}] [expr {$vdd / 2}] $vc $b_reset]
        for {set since 0.5} {$since < $period} {set since [expr {$since + 1.0}]} {
            set high [expr {$since < $width}]
            set b [expr {$high ? $b_start + $b_slope * $since : $b_reset}]
            lappend lines [format "%.6e %.4f %.6f %.6f" [expr {($time + $since) * 1e-9}] \
                [expr {$high ? $vdd : 0.0}] $vc $b]
        }
        set time [expr {$time + $period}]
    }
    makeFile [join $lines \n] $name
}

test modelfit-1 {least squares recovers a line and refuses dependent columns} {
    set xs {0.0 1.0 2.0 3.0 4.0}
    lassign [least_squares [list {1 1 1 1 1} $xs] [lmap x $xs {expr {2.0 + 3.0 * $x}}]] coef rms
    list [all_near $coef {2.0 3.0} 1e-12] [near $rms 0 1e-12] \
        [catch {least_squares [list {1 1 1} {2 2 2}] {1 2 3}} message] $message
} {1 1 1 {least_squares: the columns are dependent on these points}}

test modelfit-2 {the fit returns the parameters of a known map within 2%} {
    set model [known_model]
    set states [orbit $model 1.0 100]
    set widths [lmap vc [lrange $states 0 end-1] {model_width $model $vc}]
    set periods [lmap width $widths {expr {$width + [dict get $model charge_time]}}]
    set fit [fit_multivibrator $states $widths $periods]
    set wrong {}
    foreach name {width_threshold width_scale width_floor charge_time md_step md_rate follower_offset
                  follower_gain switch_point follower_width0 follower_width1 follower_width2 follower_width3
                  follower_width4} {
        if {abs([dict get $fit $name] - [dict get $model $name]) > 0.02 * abs([dict get $model $name])} {
            lappend wrong $name
        }
    }
    set wrong
} {}

test modelfit-3 {the known map is chaotic over both branches} {
    set states [orbit [known_model] 1.0 100]
    set rises 0
    foreach vc [lrange $states 0 end-1] next [lrange $states 1 end] {
        incr rises [expr {$next > $vc}]
    }
    list [expr {$rises >= 6 && $rises <= 94}] [expr {[periodic_fit_mv $states] > 5}]
} {1 1}

test modelfit-4 {model equations: the branch and the width law at both sides of the switch point} {
    set model [known_model]
    set above [model_width $model 1.0]
    set below [model_width $model 0.8]
    list [near $above [expr {27.56 + 8.365 / 0.3213 ** 2}] 1e-9] \
        [near $below [expr {[dict get $model follower_width0] + sqrt(0.1066) * 285.1 - 0.1066 * 86.9 - 0.1066 ** 1.5 * 378.6
            + 0.1066 ** 2 * 120.0}] 1e-6] \
        [near [model_next $model 1.0] [expr {1.0 + 0.0014 - 0.000758 * ($above + 12.16)}] 1e-12] \
        [near [model_next $model 0.8] [expr {-0.6613 + 0.007109 * $below}] 1e-12]
} {1 1 1 1}

test modelfit-5 {cycles and sawtooth from a written record of the known map} {
    set model [known_model]
    set states [orbit $model 1.0 40]
    set record [read_wrdata [write_record known_record.txt $model $states 3.3] {osc_h c b}]
    set times [dict get $record time]
    set cycles [cycle_table $times [dict get $record osc_h] [dict get $record c] 1.65 0 30]
    set starts [dict get $cycles starts]
    set widths [dict get $cycles widths]
    set sawtooth [fit_sawtooth $times [dict get $record b] $starts $widths]
    set expected [lmap vc [lrange $states 1 30] {model_width $model $vc}]
    list [llength $starts] [all_near $widths $expected 1.01] [all_near [dict get $cycles states] [lrange $states 1 31] 1e-6] \
        [near [dict get $sawtooth sawtooth_slope] 0.0081 [expr {0.02 * 0.0081}]] \
        [near [dict get $sawtooth sawtooth_start] -0.022 [expr {0.02 * 0.022}]] \
        [near [dict get $sawtooth reset_level] 0.002 [expr {0.02 * 0.002}]]
} {31 1 1 1 1 1}

test modelfit-6 {a truncated record fails the fit with a clear error} {
    set model [known_model]
    set path [write_record short_record.txt $model [orbit $model 1.0 40] 3.3]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set cut [makeFile [join [lrange $lines 0 [expr {[llength $lines] / 3}]] \n] cut_record.txt]
    set record [read_wrdata $cut {osc_h c b}]
    list [catch {cycle_table [dict get $record time] [dict get $record osc_h] [dict get $record c] 1.65 0 30} message] \
        [string match "cycle_table: * cycle starts after 0.000 us, 31 needed" $message]
} {1 1}

test modelfit-7 {a garbled record fails before the fit} {
    set model [known_model]
    set path [write_record garbled_record.txt $model [orbit $model 1.0 10] 3.3]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 200 "[lindex [lindex $lines 200] 0] 3.3000 0.9x 0.4"
    set garbled [makeFile [join $lines \n] garbled_record.txt]
    list [catch {read_wrdata $garbled {osc_h c b}} message] [string match "*garbled_record.txt line 201*" $message]
} {1 1}

test modelfit-8 {cycles of one branch alone, or lists that do not belong together, fail the fit} {
    set states {1.2 1.1 1.0 0.95 0.9 0.86 0.83 0.8 0.78 0.76 0.74 0.72}
    set widths [lrepeat 11 100.0]
    set periods [lrepeat 11 112.0]
    list [catch {fit_multivibrator $states $widths $periods} one] $one \
        [catch {fit_multivibrator $states [lrange $widths 1 end] $periods} two] $two
} {1 {fit_multivibrator: 11 Md and 0 follower cycles, at least 8 and 6 are needed} 1 {fit_multivibrator: 12 states, 10 widths and 11 periods do not belong together}}

test modelfit-9 {a sawtooth record with too few points fails} {
    list [catch {fit_sawtooth {0 1e-9 2e-9} {0 0.1 0.2} {0 2e-9} {1.5}} message] $message
} {1 {fit_sawtooth: 0 points on the ramps and 0 in reset, too few for a fit}}

test modelfit-10 {median of odd and even counts} {
    list [median {3 1 2}] [median {4 1 3 2}] [catch {median {}}]
} {2 2.5 1}

cleanupTests
