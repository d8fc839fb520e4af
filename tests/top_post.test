source [file join [file dirname [file normalize [info script]]] setup.tcl]

set post [file join [file dirname $here] benches top_post.tcl]

# the post script run on a record, as signoff runs it after the top deck
proc run_post {record supply} {
    global post
    set folder [makeDirectory top_post]
    file copy -force $record [file join $folder top.txt]
    set env_saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDIG) $supply
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDIG)
        array set ::env $env_saved
    }
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

test top_post-1 {a recorded top run at slow: four steps audited, no error, code 1, 21 ones after DONE} -body {
    set output [run_post [file join $cases top_slow.txt] 1.08]
    list [regexp -all -line {^step [0-3]: counted} $output] [regexp -all {MISMATCH} $output] \
        [figure $output decision_errors] [figure $output control_unknowns] [figure $output final_code] \
        [figure $output ones_in_64]
} -result {4 0 0 0 1 21}

test top_post-2 {the same record cut short fails} -body {
    set channel [open [file join $cases top_slow.txt]]
    set text [read $channel]
    close $channel
    set cut [makeFile [string range $text 0 [expr {[string length $text] / 2 + 17}]] top_cut.txt]
    run_post $cut 1.08
} -returnCodes error -match glob -result {*truncated or garbled*}

test top_post-3 {the record cut before the last strobe fails} -body {
    set channel [open [file join $cases top_slow.txt]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set keep {}
    foreach line $lines {
        if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 39e-6} break
        lappend keep $line
    }
    run_post [makeFile [join $keep \n] top_early.txt] 1.08
} -returnCodes error -match glob -result {*3 strobes, four expected*}

cleanupTests
