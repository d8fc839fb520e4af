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

cleanupTests
