source [file join [file dirname [file normalize [info script]]] setup.tcl]

set root [file dirname $here]

# the deck of tests/cases with the project's bridge models, $ROOT filled in as signoff does
proc clock_bridge_run {model} {
    global root cases
    set folder [makeDirectory clock_bridge_$model]
    set models [open [file join $root spice cosim.spice]]
    set text [string map [list \$ROOT $root] [read $models]]
    close $models
    makeFile $text cosim.spice $folder
    set deck [open [file join $cases clock_bridge.sp]]
    set text [string map [list @CLOCK@ $model] [read $deck]]
    close $deck
    makeFile $text clock_bridge.sp $folder
    if {![file exists [file join $root build cosim calibrator_cosim.vvp]]} {
        error "clock_bridge_run: build/cosim/calibrator_cosim.vvp is missing, run make build"
    }
    exec sh -c "cd $folder && ngspice -b clock_bridge.sp > clock_bridge.log 2>&1"
    read_wrdata [file join $folder clock_bridge.txt] {clk strobe done n4 n3 n2 n1 n0}
}

# rising clock edges applied between the first two strobes, and the logged count
proc clock_bridge_steps {record} {
    set times [dict get $record time]
    set strobes [crossings $times [dict get $record strobe] 0.6 rise]
    if {[llength $strobes] < 2} {
        error "clock_bridge_steps: [llength $strobes] strobes"
    }
    lassign $strobes first second
    set rises [crossings $times [dict get $record clk] 0.6 rise]
    set applied [llength [lmap edge $rises {expr {$edge > $first && $edge <= $second ? 1 : [continue]}}]]
    set logged [lindex [bus_at $times [lmap pin {n0 n1 n2 n3 n4} {dict get $record $pin}] \
        [list [expr {$first + 100e-9}]] 1.2] 0]
    list $applied $logged
}

test cosim-1 {through the clock bridge every slow edge is one clock, 17 a step, and 16 ones logged} -body {
    clock_bridge_steps [clock_bridge_run tanseed_clock_to_logic]
} -result {17 16}

test cosim-2 {the same slow clock through a banded data bridge is miscounted} -body {
    lindex [clock_bridge_steps [clock_bridge_run tanseed_to_logic]] 0
} -match regexp -result {^([0-9]|1[0-6])$}

# the dual shell through the bridges: channel A's comparator always high, channel B's high
# until the first strobe at 13.5 us, so that the two channels end on different codes
proc dual_shell_run {} {
    global root dual_shell_record
    if {[info exists dual_shell_record]} {
        return $dual_shell_record
    }
    if {![file exists [file join $root build cosim calibrator_dual_cosim.vvp]]} {
        error "dual_shell_run: build/cosim/calibrator_dual_cosim.vvp is missing, run make build"
    }
    set folder [makeDirectory dual_shell]
    foreach name {cosim.spice cosim_dual.spice} {
        set channel [open [file join $root spice $name]]
        makeFile [string map [list \$ROOT $root] [read $channel]] $name $folder
        close $channel
    }

    set logic {}
    set analog {}
    for {set pin 36} {$pin >= 0} {incr pin -1} {
        lappend logic d$pin
        lappend analog p$pin
    }
    set deck [list "* dual shell: the dual calibrator's cosim shell through the bridge models" \
        ".param vdig=1.2" ".include cosim.spice" ".include cosim_dual.spice" \
        "vclk clk 0 pulse 0 {vdig} 1u 1n 1n 249n 500n" \
        "vrst rst_n 0 pwl 0 0 1.2u 0 1.21u {vdig}" \
        "ven en 0 pwl 0 0 1.2u 0 1.21u {vdig}" \
        "vlong long 0 0" \
        "vrawa raw_a 0 {vdig}" \
        "vrawb raw_b 0 pwl 0 {vdig} 13.45u {vdig} 13.55u 0" \
        "aclk \[clk\] \[dclk\] tanseed_clock_to_logic" \
        "aadc \[rst_n en long raw_a raw_b\] \[drst den dlong draw_a draw_b\] tanseed_to_logic" \
        "acal \[dclk drst den dlong draw_a draw_b\] \[$logic\] tanseed_dual_calibrator" \
        "adac \[$logic\] \[$analog\] tanseed_to_analog"]
    foreach node $analog {
        lappend deck "r$node $node 0 1meg"
    }
    lappend deck ".control" "tran 5n 40u 0 5n" "set wr_singlescale" "set wr_vecnames" \
        "wrdata dual_shell.txt [lmap node $analog {string cat v( $node )}]" ".endc" ".end"
    makeFile [join $deck \n] dual_shell.sp $folder

    # a shim that hangs fails the test instead of stalling the suite
    exec sh -c "cd $folder && timeout 120 ngspice -b dual_shell.sp > dual_shell.log 2>&1"
    set dual_shell_record [read_wrdata [file join $folder dual_shell.txt] $analog]
}

# pins_out at one time as its fields, BIT first, with x for a level inside the bridge's band
proc dual_shell_word {record time} {
    set times [dict get $record time]
    set bits {}
    for {set pin 36} {$pin >= 0} {incr pin -1} {
        set value [lindex [values_at $times [dict get $record p$pin] [list $time]] 0]
        lappend bits [expr {[undecided $value 1.2] ? "x" : $value > 0.6 ? 1 : 0}]
    }
    set fields {}
    set first 0
    foreach width {1 1 1 1 1 4 4 1 1 11 11} {
        lappend fields [join [lrange $bits $first [expr {$first + $width - 1}]] {}]
        incr first $width
    }
    return $fields
}

# times of the strobes of channel A, pins_out bit 23
proc dual_shell_strobes {record} {
    crossings [dict get $record time] [dict get $record p23] 0.6 rise
}

test cosim-3 {the dual shell's four strobes come at the search's own times} -body {
    lmap time [dual_shell_strobes [dual_shell_run]] {format %.1f [expr {$time * 1e6}]}
} -result {13.5 22.0 30.5 39.0}

test cosim-4 {after the second step each channel's code, strobe and count sit in their documented pins} -body {
    set record [dual_shell_run]
    dual_shell_word $record [expr {[lindex [dual_shell_strobes $record] 1] + 100e-9}]
} -result {0 0 0 0 0 1110 1010 1 1 00000010000 00000000000}

test cosim-5 {after DONE channel A sits at code 15 with its RANGE, channel B at code 8, BIT is 1, and HEALTH stays low with LONG low} -body {
    dual_shell_word [dual_shell_run] 39.9e-6
} -result {1 1 0 1 0 1111 1000 0 0 00000010000 00000000000}

cleanupTests
