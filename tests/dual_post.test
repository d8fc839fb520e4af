source [file join [file dirname [file normalize [info script]]] setup.tcl]

set post [file join [file dirname $here] benches dual_post.tcl]
set synthetic [file join $cases dual_synthetic.txt]

# the post script run on a record, as signoff runs it after the dual deck of a mismatch sample
proc run_post {record {seed 10001}} {
    global post
    set folder [makeDirectory dual_post]
    file copy -force $record [file join $folder dual.txt]
    set env_saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDIG) 1.2
    set ::env(SIGNOFF_SEED) $seed
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDIG) ::env(SIGNOFF_SEED)
        array set ::env $env_saved
    }
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

# the synthetic record with the column of one vector copied onto another's
proc copy_column {from to name} {
    global synthetic
    set channel [open $synthetic]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [lindex $lines 0]
    set source [lsearch -exact $header $from]
    set target [lsearch -exact $header $to]
    set rows [list $header]
    foreach line [lrange $lines 1 end] {
        lappend rows [join [lreplace $line $target $target [lindex $line $source]]]
    }
    makeFile [join $rows \n] $name
}

test dual_post-1 {the synthetic record: eight steps audited, no error, codes 10 and 5, 29 ones, parted 6 us after EN} -body {
    set output [run_post $synthetic]
    list [regexp -all -line {^channel a step [0-3]: counted} $output] \
        [regexp -all -line {^channel b step [0-3]: counted} $output] [regexp -all {MISMATCH} $output] \
        [figure $output decision_errors] [figure $output control_unknowns] [figure $output final_code_a] \
        [figure $output final_code_b] [figure $output ones_in_64] [figure $output ones_fraction] \
        [near [figure $output parting_us] 6.0 0.001]
} -result {4 4 0 0 0 10 5 29 0.4531 1}

test dual_post-2 {channel A's raw bit on channel B: B's four steps disagree with its logged counts} -body {
    set output [run_post [copy_column v(xip.bit_raw_a) v(xip.bit_raw_b) dual_raw_swapped.txt]]
    list [regexp -all -line {^channel a step .*MISMATCH$} $output] \
        [regexp -all -line {^channel b step .*MISMATCH$} $output] [figure $output decision_errors]
} -result {0 4 4}

test dual_post-3 {channels that never part void the run} -body {
    run_post [copy_column v(xip.c_a) v(xip.c_b) dual_never_parted.txt]
} -returnCodes error -match glob -result {*the waveforms stay within 0.05 of each other after*}

test dual_post-4 {a record cut inside a line fails} -body {
    set channel [open $synthetic]
    set text [read $channel]
    close $channel
    run_post [makeFile [string range $text 0 [expr {[string length $text] / 2 + 17}]] dual_cut.txt]
} -returnCodes error -match glob -result {*truncated or garbled*}

test dual_post-5 {a field that is no number fails} -body {
    set channel [open $synthetic]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 300 [join [lreplace [lindex $lines 300] 12 12 1.2.0]]
    run_post [makeFile [join $lines \n] dual_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test dual_post-6 {a run without a mismatch sample is void} -body {
    run_post $synthetic ""
} -returnCodes error -match glob -result {*without a mismatch sample*}

cleanupTests
