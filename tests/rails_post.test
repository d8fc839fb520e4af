source [file join [file dirname [file normalize [info script]]] setup.tcl]

set root [file dirname $here]
set post [file join $root benches rails_post.tcl]

# every vector that the post reads for the IP as it stands
proc rails_vectors {} {
    global root
    set instance [read_instance [file join $root benches rails.sp] xip]
    set nets [dict get $instance nets]
    set ports [dict get [read_level [file join $root spice tanseed.spice] tanseed] ports]
    set vectors [lmap node $ports {pair_vector xip $ports $nets $node}]
    set devices [lsearch -all -inline -not -exact -index 3 [block_devices [file join $root spice] tanseed xip $vectors] cparasitic]
    set names [concat {*}[lmap device $devices {
        lindex $device 4
    }]]
    lsort -unique [concat v(vdda) v(en) [lsearch -all -inline -not -exact $names {}]]
}

# the post script on a raw file, as signoff runs it after the rails deck
proc run_post {names rows} {
    global post
    set folder [makeDirectory rails_post]
    file copy -force [write_raw rails.raw [linsert $names 0 time] $rows] [file join $folder rails.raw]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDIG) 1.2
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDIG)
        array set ::env $saved
    }
}

# every node at 1 V and EN rising at 1.5 us and falling at 4.5 us; peaks is a list of
# {time {vector volts ...}}, and the supply steps to 3.3 V at 1 us
proc rails_rows {names peaks {edges {1.5e-6 4.5e-6}}} {
    set rows {}
    set times [lsort -real -unique [concat 0 1e-6 1.2e-6 1.6e-6 3e-6 4.6e-6 6e-6 [dict keys $peaks]]]
    lassign $edges rise fall
    foreach time $times {
        set row [list $time]
        foreach name $names {
            set value [expr {$name eq "v(vdda)" ? 3.3 : 1.0}]
            if {$name eq "v(en)"} {
                set value [expr {$time > $rise && ($fall eq "" || $time < $fall) ? 1.2 : 0.0}]
            }
            if {[dict exists $peaks $time $name]} {
                set value [dict get $peaks $time $name]
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

test rails_post-1 {P1F kicked to -1 V after EN's fall gives 4.3 V in the clock generator and no other block} -body {
    set names [rails_vectors]
    set output [run_post $names [rails_rows $names {4.7e-6 {v(xip.xclk.p1f) -1.0}}]]
    list [regexp -line {^clkgen_device_voltage_v = 4.3000$} $output] \
        [regexp -line {^clkgen fall: 4.3000 V between v\(vdda\) and v\(xip.xclk.p1f\) at 4.7000 us} $output] \
        [regexp -line {^clkgen_under_vss_mv = 1000.00$} $output] \
        [regexp -line {^device_voltage_v = 3.3000$} $output] [regexp -line {^sampler_device_voltage_v = 2.3000$} $output]
} -result {1 1 1 1 1}

test rails_post-2 {the larger of two kicks is each block's own, in either order} -body {
    set names [rails_vectors]
    set first [run_post $names [rails_rows $names {3e-6 {v(xip.xmv.y) 3.8} 4.6e-6 {v(xip.xsmp.bpb) -2.5}}]]
    set second [run_post $names [rails_rows $names {3e-6 {v(xip.xsmp.bpb) -2.5} 4.6e-6 {v(xip.xmv.y) 3.8}}]]
    lmap output [list $first $second] {
        list [regexp -line {^device_voltage_v = 3.8000$} $output] [regexp -line {^over_vdda_mv = 500.00$} $output] \
            [regexp -line {^sampler_device_voltage_v = 3.5000$} $output] \
            [regexp -line {^sampler_under_vss_mv = 2500.00$} $output]
    }
} -result {{1 1 1 1} {1 1 1 1}}

test rails_post-3 {a kick at EN's rise lands in the rise window, a later one in the steady stretch} -body {
    set names [rails_vectors]
    set output [run_post $names [rails_rows $names {1.6e-6 {v(xip.xlen.x) -0.3} 3e-6 {v(xip.xlclk.x) -0.2}}]]
    list [regexp -line {^level_up rise: 3.6000 V between v\(vdda\) and v\(xip.xlen.x\)} $output] \
        [regexp -line {^level_up steady: 3.5000 V between v\(vdda\) and v\(xip.xlclk.x\)} $output] \
        [regexp -line {^level_up_device_voltage_v = 3.6000$} $output]
} -result {1 1 1}

test rails_post-4 {a node missing from the raw file fails the post} -body {
    set names [lsearch -all -inline -not -exact [rails_vectors] v(xip.xmv.y)]
    run_post $names [rails_rows $names {}]
} -returnCodes error -match glob -result {rails_post: *rails.raw: no vector v(xip.xmv.y)*}

test rails_post-5 {a record in which EN never falls fails the post} -body {
    set names [rails_vectors]
    run_post $names [rails_rows $names {} {1.5e-6 {}}]
} -returnCodes error -match glob -result {rails_post: EN has 1 edges in the record, a rise and a fall are expected*}

test rails_post-6 {no raw file fails the post} -body {
    set folder [makeDirectory rails_post_empty]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDIG) 1.2
    try {
        exec tclsh $post 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDIG)
        array set ::env $saved
    }
} -returnCodes error -match glob -result {rails_post: couldn't open *rails.raw*}

cleanupTests
