proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
set root [file dirname [file dirname [file normalize [info script]]]]

# top module, sources, figure and plusargs of each bench
set dual {rtl/health_limits.sv rtl/health_window.sv rtl/health_test.sv rtl/health_agreement.sv rtl/calibrator.sv rtl/calibrator_dual.sv}
set benches [list \
    calibrator_tb {rtl/calibrator.sv model/tanseed_model.sv tb/calibrator_tb.sv} failures {} \
    reset_test    {rtl/calibrator.sv model/tanseed_model.sv tb/reset_test.sv}    reset_unknowns {} \
    calibrator_dual_tb [list {*}$dual model/tanseed_model.sv tb/calibrator_dual_tb.sv] dual_failures {} \
    dual_reset_test    [list {*}$dual model/tanseed_model.sv tb/dual_reset_test.sv]    dual_reset_unknowns {} \
    health_tb          [list {*}$dual model/tanseed_model.sv tb/health_tb.sv]          health_failures \
        [list +orbit=[file join $root tests cases period6_orbit.txt]] \
]

set figures {}
set errors {}
foreach {top sources figure arguments} $benches {
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    set paths [lmap source $sources {file join $root $source}]

    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths 2>@1} output]} {
        lappend errors "$top does not compile: $output"
        continue
    }

    # vvp exits 0 after $finish even when checks failed, so the figure line is
    # read as well as the status
    set status [catch {exec vvp -n $image {*}$arguments >& $log}]
    set channel [open $log]
    set text [string trimright [read $channel]]
    close $channel
    if {$status} {
        lappend errors "$top stopped: [join [lrange [split $text \n] end-4 end] \n]"
        continue
    }

    set values [regexp -all -inline -line "^logic\\.$figure = (\[0-9\]+)\$" $text]
    if {[llength $values] != 2} {
        lappend errors "$top printed [expr {[llength $values] / 2}] lines of logic.$figure, not one"
        continue
    }
    dict set figures $figure [lindex $values 1]

    foreach line [split $text \n] {
        if {[string first " = " $line] < 0 && ![string match {*$finish called*} $line]} {
            puts $line
        }
    }
}

if {[llength $errors]} {
    foreach message $errors {
        puts stderr "logic: $message"
    }
    exit 1
}

dict for {figure value} $figures {
    puts "$figure = $value"
}
