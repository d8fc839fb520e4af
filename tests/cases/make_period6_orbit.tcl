# generates period6_orbit.txt, a period-6 orbit of the model's return map for the health bench
# usage: tclsh make_period6_orbit.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root measure]
package require tanseed::measure
namespace import ::tanseed::measure::model_next ::tanseed::measure::model_width

# map parameters from the model's own declarations
set channel [open [file join $root model tanseed_model.sv]]
set text [read $channel]
close $channel
set model [dict create]
foreach name {width_threshold width_scale width_floor charge_time md_step md_rate follower_offset follower_gain
        switch_point start_state state_low state_high} {
    if {![regexp -line "^\\s*real\\s+$name\\s*=\\s*(\\S+);" $text -> value] || ![string is double -strict $value]} {
        error "the model declares no $name"
    }
    dict set model $name $value
}
if {![regexp {real follower_width \[5\] = '\{([^\}]*)\}} $text -> coefficients]
        || [llength [split $coefficients ,]] != 5} {
    error "the model declares no five follower_width coefficients"
}
set power 0
foreach coefficient [split $coefficients ,] {
    dict set model follower_width$power [string trim $coefficient]
    incr power
}

proc iterate {model state count} {
    for {set index 0} {$index < $count} {incr index} {
        set state [model_next $model $state]
    }
    return $state
}

proc orbit_of {model state length} {
    set states [list $state]
    for {set index 1} {$index < $length} {incr index} {
        lappend states [set state [model_next $model $state]]
    }
    return $states
}

# the model stops a run whose state leaves this range
dict with model {
    set span [expr {$state_high - $state_low}]
    set allowed_low [expr {$state_low - 0.1 * $span}]
    set allowed_high [expr {max($start_state, $state_high) + 0.1 * $span}]
}

# least period up to 6 of an orbit that repeats within tolerance, or 0
proc least_period {states tolerance} {
    foreach period {1 2 3 6} {
        set worst 0.0
        foreach early [lrange $states 0 end-$period] late [lrange $states $period end] {
            set worst [expr {max($worst, abs($late - $early))}]
        }
        if {$worst < $tolerance} {
            return $period
        }
    }
    return 0
}

# stable orbits: md_rate (I_bias / C3, which the trim moves) over steps
set rate_low 0.0006
set rate_high 0.0011
set steps 400
set stable {}
for {set step 0} {$step <= $steps && ![llength $stable]} {incr step} {
    set trial $model
    dict set trial md_rate [expr {$rate_low + ($rate_high - $rate_low) * $step / double($steps)}]
    if {[catch {iterate $trial [dict get $trial start_state] 1000} state]} {
        continue
    }
    set states [orbit_of $trial $state 24]
    if {[least_period $states 1e-9] == 6} {
        set stable [list [dict get $trial md_rate] [lrange $states 0 5]]
    }
}

if {[llength $stable]} {
    lassign $stable rate states
    set lines [list \
        "# stable period-6 orbit of the model's map at md_rate $rate, the first one in a scan of md_rate" \
        "# from $rate_low to $rate_high in $steps steps"]
} else {
    # Every trial above ended chaotic, so the orbit is an unstable one of the default map. Roots of
    # f^6(x) - x are bracketed on a grid over the allowed range and bisected; grid cells that hold a
    # jump of the map rather than a root are dropped by the residual.
    set rate [dict get $model md_rate]
    set points 20000
    set found {}
    set previous ""
    for {set index 0} {$index <= $points} {incr index} {
        set x [expr {$allowed_low + ($allowed_high - $allowed_low) * $index / double($points)}]
        if {[catch {expr {[iterate $model $x 6] - $x}} residual]} {
            set previous ""
            continue
        }
        if {$previous ne "" && ($residual > 0) != ([lindex $previous 1] > 0)} {
            set below [lindex $previous 0]
            set above $x
            set sign [expr {[lindex $previous 1] > 0}]
            for {set step 0} {$step < 80} {incr step} {
                set middle [expr {0.5 * ($below + $above)}]
                if {(([iterate $model $middle 6] - $middle) > 0) == $sign} {
                    set below $middle
                } else {
                    set above $middle
                }
            }
            set root [expr {0.5 * ($below + $above)}]
            if {abs([iterate $model $root 6] - $root) < 1e-12} {
                lappend found $root
            }
        }
        set previous [list $x $residual]
    }

    # orbits of least period 6 inside the range, the least unstable first
    set best ""
    set orbits {}
    foreach root $found {
        set states [orbit_of $model $root 12]
        if {[least_period $states 1e-3] != 6 || [least_period $states 1e-9] != 6} {
            continue
        }
        if {[tcl::mathfunc::min {*}$states] < $allowed_low || [tcl::mathfunc::max {*}$states] > $allowed_high} {
            continue
        }
        dict set orbits [format %.9f [tcl::mathfunc::min {*}$states]] 1
        set growth 0.0
        foreach state [lrange $states 0 5] {
            set slope [expr {([model_next $model [expr {$state + 1e-7}]] - [model_next $model [expr {$state - 1e-7}]]) / 2e-7}]
            set growth [expr {$growth + log(abs($slope))}]
        }
        if {$best eq "" || $growth < [lindex $best 0]} {
            set best [list $growth [lrange $states 0 5]]
        }
    }
    if {$best eq ""} {
        error "no orbit of least period 6 found in the model's map"
    }
    lassign $best growth states
    set lines [list \
        "# md_rate scanned from $rate_low to $rate_high in $steps steps: every run stayed chaotic and none" \
        "# held a stable orbit of period 6, so this is an unstable period-6 orbit of the default map, the" \
        "# least unstable of the [dict size $orbits] found (an error grows by [format %.3g [expr {exp($growth)}]] a turn). The" \
        "# bench gives its six states to the model copy in turn, one at each cycle start."]
}

set period_ns 0.0
foreach state $states {
    set period_ns [expr {$period_ns + [model_width $model $state] + [dict get $model charge_time]}]
}

set channel [open [file join $here period6_orbit.txt] w]
puts $channel "# generated by tests/cases/make_period6_orbit.tcl from the defaults of model/tanseed_model.sv"
foreach line $lines {
    puts $channel $line
}
puts $channel "# one turn of the orbit lasts [format %.2f $period_ns] ns"
puts $channel "md_rate $rate"
foreach state $states {
    puts $channel [format "state %.15f" $state]
}
close $channel
