source [file join [file dirname [file normalize [info script]]] setup.tcl]

set root [file dirname $here]
set post [file join $root benches rails_post.tcl]

# every vector that the post reads for the multivibrator as it stands, at 1 V
proc rails_vectors {} {
    global root
    set instance [read_instance [file join $root benches rails.sp] xmv]
    set block [read_subckt [file join $root spice multivibrator.spice] multivibrator]
    set names {}
    dict for {pair devices} [terminal_pairs [dict get $block devices]] {
        foreach node $pair {
            lappend names [pair_vector xmv [dict get $block ports] [dict get $instance nets] $node]
        }
    }
    lsort -unique [lsearch -all -inline -not -exact $names {}]
}

# the post script on a raw file of three points, as signoff runs it after the rails deck
proc run_post {names rows} {
    global post
    set folder [makeDirectory rails_post]
    file copy -force [write_raw rails.raw [linsert $names 0 time] $rows] [file join $folder rails.raw]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

proc rails_rows {names peaks} {
    set rows {}
    foreach time {0 1e-9 2e-9} index {0 1 2} {
        set row [list $time]
        foreach name $names {
            lappend row [expr {$index == 1 && [dict exists $peaks $name] ? [dict get $peaks $name] : 1.0}]
        }
        lappend rows $row
    }
    return $rows
}

test rails_post-1 {SP kicked to 3.7 V gives 3.7 V across the devices between SP and VSS} -body {
    set names [rails_vectors]
    set output [run_post $names [rails_rows $names {v(xmv.sp) 3.7 v(vdda) 3.3}]]
    list [regexp -line {^device_voltage_v = 3.7000$} $output] [regexp {largest between sp and vss} $output]
} -result {1 1}

test rails_post-2 {a node missing from the raw file fails the post} -body {
    set names [lsearch -all -inline -not -exact [rails_vectors] v(xmv.y)]
    run_post $names [rails_rows $names {}]
} -returnCodes error -match glob -result {rails_post: *rails.raw: no vector v(xmv.y)*}

test rails_post-3 {no raw file fails the post} -body {
    set folder [makeDirectory rails_post_empty]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
} -returnCodes error -match glob -result {rails_post: couldn't open *rails.raw*}

cleanupTests
