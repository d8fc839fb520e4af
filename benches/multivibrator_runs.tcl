# ngspice session, production trim and record of the multivibrator, for the orbit and model benches

# production trim conditions
set trim_vdd 3.3
set trim_vdig 1.2
set trim_temp 27

# Trim runs drop six cycles after their set state and fit 50, like the production
# procedure, at three codes that span the range. The record starts at EN and drops
# its first 3 us.
set trim_codes {1 4 7}
set trim_skip 6
set trim_cycles 50
set en_delay 200e-9
set record_skip 3e-6
set record_cycles 200

# a command bench stops under its own name, the script's
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# the run's folder and conditions, which signoff sets for a command bench
proc signoff_conditions {} {
    global env folder vdd vdig temp
    foreach name {HEADER NETLIST DIR CORNER VDD TEMP VDIG} {
        if {![info exists env(SIGNOFF_$name)]} {
            fail "SIGNOFF_$name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set vdd $env(SIGNOFF_VDD)
    set vdig $env(SIGNOFF_VDIG)
    set temp $env(SIGNOFF_TEMP)
}

proc write_multivibrator_deck {path corner header netlist} {
    global env en_delay
    set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel [string map [list @corner $corner @header [file normalize $header] \
        @netlist [file normalize $netlist] @stdcell $stdcell @en_delay $en_delay] {* multivibrator at @corner
.include "@header"
.include "@netlist"
.include "@stdcell"
.param t0=0 t1=0 t2=1 en0=1

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* each trim pin sees 10 k to its rail and 1 G to the other one, which alterparam can swap
rt0h trim0 vdda {t0 ? 10k : 1g}
rt0l trim0 0 {t0 ? 1g : 10k}
rt1h trim1 vdda {t1 ? 10k : 1g}
rt1l trim1 0 {t1 ? 1g : 10k}
rt2h trim2 vdda {t2 ? 10k : 1g}
rt2l trim2 0 {t2 ? 1g : 10k}

* EN is high at the operating point for trim runs, so the bias has settled at time zero.
* The record starts with EN low, which holds C1, C2 and C3 discharged until @en_delay.
ven en_src 0 pwl(0 {en0 * vdig} @en_delay {en0 * vdig} {@en_delay + 1n} {vdig})
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
xlen en en_h en_hb vdda vddd 0 level_up

xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xmv b c osc_h en_hb vbn vbni vbnc vdda 0 multivibrator
xlosc osc_h osc vdda vddd 0 level_down
xbosc osc_out osc vddd 0 sg13g2_buf_1

* sampler follower as the load on B
xfb 0 b vfb vfb sg13_hv_pmos w=8u l=1u
xib1 vfb vbp vdda vdda sg13_hv_pmos w=4u l=2u
xib2 vfb vbp vdda vdda sg13_hv_pmos w=4u l=2u

xw_b b 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
xw_osc osc_out 0 cparasitic c=5f
cpin osc_out 0 1p

* set state of the trim runs: C1 charged, C2 reset, C3 inside the attractor
.ic v(xmv.t)={vdd} v(b)=0 v(c)=0.9
.end}]
    close $channel
}

# every run of a bench shares one ngspice session and with it one mismatch draw
proc open_session {deck path} {
    global session log
    set log [open $path w]
    set session [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $session -buffering line
}

proc close_session {} {
    global session log
    puts $session quit
    while {[gets $session line] >= 0} {
        puts $log $line
    }
    close $session
    close $log
}

set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit}

# send commands and return what ngspice printed up to the marker
proc send {commands} {
    global session log error_pattern
    puts $session "$commands\necho @@ready"
    set lines {}
    while {[gets $session line] >= 0} {
        puts $log $line
        if {$line eq "@@ready"} {
            foreach line $lines {
                if {[regexp $error_pattern $line]} {
                    set kind [expr {[string match "*Timestep too small*" $line] ? "TIMESTEP" : "FAILED"}]
                    return -code error -errorcode [list NGSPICE $kind] "ngspice: [string trim $line]"
                }
            }
            return $lines
        }
        lappend lines $line
    }
    return -code error -errorcode {NGSPICE ENDED} "ngspice ended early"
}

proc printed {lines name} {
    foreach line $lines {
        if {[string first "$name = " $line] == 0} {
            return [lindex $line 2]
        }
    }
    error "ngspice printed no value for $name"
}

# ngspice must report the temperature and supply that were asked for
proc check_conditions {lines temp vdd vdig} {
    set temps [lmap line $lines {
        if {![regexp {Doing analysis at TEMP = (\S+)} $line -> value]} continue
        set value
    }]
    if {![llength $temps]} {
        error "no analysis temperature in the log"
    }
    foreach value $temps {
        if {abs($value - $temp) > 1e-6} {
            error "ran at $value C instead of $temp C"
        }
    }
    set lines [send "print @vdda\[dc\] @vddd\[dc\]"]
    foreach {source level} [list vdda $vdd vddd $vdig] {
        set value [printed $lines @$source\[dc\]]
        if {abs($value - $level) > 1e-9} {
            error "$source is $value V instead of $level V"
        }
    }
}

proc set_code {code} {
    send [join [list \
        "alterparam t0=[expr {$code & 1}]" \
        "alterparam t1=[expr {($code >> 1) & 1}]" \
        "alterparam t2=[expr {($code >> 2) & 1}]"] \n]
}

# Trapezoidal integration with KLU, set again after each reset, which drops it: at
# reltol 1e-4 it takes about a quarter fewer Newton iterations than gear on this
# deck, and KLU makes each about a sixth cheaper.
set solver "option method=trap klu"

# The run pauses at half the expected time, and the cycle rate seen so far
# sets the next pause, which ends the transient half a cycle after the last edge
# needed. Edges count from the time given.
proc run_cycles {step setup node level from edges rate_mhz file nodes} {
    global solver
    set vectors [join [lmap name $nodes {string cat v( $name )}]]
    set limit [expr {$from + 4.0 * $edges / ($rate_mhz * 1e6)}]
    set stop [expr {$from + 0.5 * $edges / ($rate_mhz * 1e6)}]
    send "$setup\n$solver\ndelete all\nsave $vectors\nstop when time > $stop"
    set lines [send "tran $step $limit"]
    while 1 {
        send "wrdata $file $vectors"
        set record [read_wrdata $file $nodes]
        set rises [rises_from [dict get $record time] [dict get $record $node] $level $from]
        set count [llength $rises]
        if {$count >= $edges} {
            return [list $lines $record]
        }
        if {$stop >= $limit} {
            error "$count cycles in [format %.2f [expr {$limit * 1e6}]] us, $edges needed"
        }
        if {$count >= 3} {
            set period [expr {([lindex $rises end] - [lindex $rises 0]) / ($count - 1)}]
            set stop [expr {[lindex $rises end] + ($edges - $count + 0.5) * $period}]
        } else {
            set stop [expr {2 * $stop}]
        }
        set stop [expr {min($stop, $limit)}]
        lappend lines {*}[send "delete all\nstop when time > $stop\nresume"]
    }
}

# A run that stops on a collapsed time step is repeated once with a finer step,
# and every repeat is counted as a figure. The note on stderr avoids ngspice's
# wording, which signoff would take as a failure.
set retries 0
proc run_repeated {args} {
    global retries
    set file [lindex $args end-1]
    foreach step {5n 2n} {
        try {
            return [run_cycles $step {*}$args]
        } trap {NGSPICE TIMESTEP} {message} {
            set last $message
            incr retries
            puts stderr "orbit: the run for $file stopped on a collapsed time step with a $step step"
        }
    }
    error "$file: $last"
}

proc capacitance {units} {
    set names [lmap unit $units {string cat @c.xmv. $unit .c1\[capacitance\]}]
    set lines [send "print [join $names]"]
    ::tcl::mathop::+ {*}[lmap name $names {printed $lines $name}]
}

proc trim_and_record {folder vdd vdig temp segments} {
    global trim_vdd trim_vdig trim_temp trim_codes trim_skip trim_cycles en_delay record_skip record_cycles
    send "set wr_singlescale\nset wr_vecnames"

    # trim rule at 3.3 V and 27 C on the pulse widths at OSC
    set runs {}
    set spreads {}
    set rate_guess 11.0
    foreach code $trim_codes {
        send "alterparam vdd=$trim_vdd\nalterparam vdig=$trim_vdig\nalterparam en0=1"
        set_code $code
        lassign [run_repeated "reset\noption temp=$trim_temp" osc [expr {$trim_vdig / 2}] 0 \
            [expr {$trim_skip + $segments * $trim_cycles + 1}] $rate_guess trim_$code.txt {osc}] lines record
        check_conditions $lines $trim_temp $trim_vdd $trim_vdig
        set times [dict get $record time]
        set osc [dict get $record osc]
        set starts [lrange [crossings $times $osc [expr {$trim_vdig / 2}] rise] $trim_skip end]
        set widths [lrange [pulse_widths $times $osc [expr {$trim_vdig / 2}] rise] $trim_skip end]
        set rate [cycle_rate_mhz [lrange $starts 0 $trim_cycles]]
        dict set runs $code [dict create widths [lrange $widths 0 $trim_cycles-1] rate_mhz $rate]
        if {$segments > 1} {
            dict set spreads $code [segment_exponents $widths $trim_cycles $segments]
        }
        set rate_guess $rate
    }
    set choice [trim_choose $runs]
    set code [dict get $choice code]
    set table [open [file join $folder trim.txt] w]
    puts $table "code lyapunov rate_mhz product"
    dict for {entry row} [dict get $choice table] {
        if {[dict exists $row error]} {
            puts $table "$entry - [dict get $row rate_mhz] - ;# [dict get $row error]"
        } else {
            puts $table "$entry [dict get $row lyapunov] [dict get $row rate_mhz] [dict get $row product]"
        }
    }
    close $table
    if {$segments > 1} {
        set table [open [file join $folder trim_segments.txt] w]
        puts $table "code exponents of $segments segments of $trim_cycles cycles, spread"
        dict for {entry exponents} $spreads {
            puts $table "$entry [join [lmap value $exponents {format %.4f $value}]] [format %.4f \
                [expr {[::tcl::mathfunc::max {*}$exponents] - [::tcl::mathfunc::min {*}$exponents]}]]"
        }
        close $table
    }

    # record at the corner's own supply and temperature, from EN
    send "alterparam vdd=$vdd\nalterparam vdig=$vdig\nalterparam en0=0"
    set_code $code
    lassign [run_repeated reset osc_h [expr {$vdd / 2}] [expr {$en_delay + $record_skip}] \
        [expr {$record_cycles + 1}] [dict get $runs $code rate_mhz] record.txt {osc_h c b}] lines record
    check_conditions $lines $temp $vdd $vdig
    dict create code $code runs $runs record $record
}
