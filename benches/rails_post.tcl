# rails bench post: node excursions and largest device voltage of every analog block, at EN's edges and running
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "rails_post: SIGNOFF_DIR is not set"
    exit 1
}

# what the rows name each block by; the multivibrator keeps the bare figure names
set figure_names {multivibrator {} bias bias_ clkgen clkgen_ level_up level_up_ sampler sampler_
    comparator comparator_ dac_core dac_ level_down level_down_}

# after each edge of EN, this long counts as the edge's own window
set window 500e-9
set settled 1e-6

if {[catch {
    set instance [read_instance [file join $root benches rails.sp] xip]
    set top [dict get $instance subckt]
    set nets [dict get $instance nets]
    set ports [dict get [read_level [file join $root spice $top.spice] $top] ports]
    set vectors [lmap node $ports {pair_vector xip $ports $nets $node}]
    set supply [node_vector $ports $vectors xip VDDA]
    set enable [node_vector $ports $vectors xip EN]

    # wire loads are estimates of the routing, not devices with a rating
    set devices [lsearch -all -inline -not -exact -index 3 \
        [block_devices [file join $root spice] $top xip $vectors] cparasitic]
    set cells [cell_pairs $devices]
    foreach cell [dict keys $cells] {
        if {![dict exists $figure_names $cell]} {
            error "block $cell has no figure name"
        }
    }
    set names [lsort -unique [concat $supply $enable [lsearch -all -inline -not -exact \
        [concat {*}[lmap device $devices {lindex $device 4}]] {}]]]
    set record [read_raw [file join $env(SIGNOFF_DIR) rails.raw] $names]

    # windows after each edge of EN, then the steady stretches between them
    set times [dict get $record time]
    set level [expr {$env(SIGNOFF_VDIG) / 2.0}]
    set edges {}
    set previous [lindex [dict get $record $enable] 0]
    foreach time $times value [dict get $record $enable] {
        if {($previous < $level) != ($value < $level)} {
            lappend edges [list $time [expr {$value >= $level ? "rise" : "fall"}]]
        }
        set previous $value
    }
    if {[llength $edges] < 2 || "fall" ni [lmap edge $edges {lindex $edge 1}]} {
        error "EN has [llength $edges] edges in the record, a rise and a fall are expected"
    }
    set marks [list $settled steady]
    foreach edge $edges {
        lassign $edge time direction
        lappend marks $time $direction [expr {$time + $window}] steady
    }
    set segments {}
    foreach {start label} $marks {end -} [lrange $marks 2 end] {
        if {$end eq ""} {
            set end [lindex $times end]
        }
        set first [lsearch -sorted -real -bisect $times $start]
        if {[lindex $times $first] < $start} {
            incr first
        }
        set last [lsearch -sorted -real -bisect $times $end]
        if {$end < [lindex $times end] && [lindex $times $last] >= $end} {
            incr last -1
        }
        if {$first < 0 || $last < $first} {
            continue
        }
        lappend segments $label $first $last
    }

    # largest device voltage and rail excursions of each block in each kind of segment
    set results [dict create]
    dict for {cell pairs} $cells {
        set identity [dict create]
        foreach pair [dict keys $pairs] {
            foreach node $pair {
                dict set identity $node $node
            }
        }
        set nodes [dict keys $identity]
        foreach {label first last} $segments {
            set slice [slice_record $record $first $last]
            set worst [largest_pair_voltage $slice $pairs $identity]
            lassign [rail_excursions $slice $nodes $supply] over under
            foreach {key value} [list device $worst over $over under $under] {
                if {![dict exists $results $cell $label $key] ||
                    [lindex $value 0] > [lindex [dict get $results $cell $label $key] 0]} {
                    dict set results $cell $label $key $value
                }
            }
        }
    }
} message]} {
    puts stderr "rails_post: $message"
    exit 1
}

# the raw file holds every node of the deck, which is too much to keep in each run folder
file delete [file join $env(SIGNOFF_DIR) rails.raw]

puts "EN edges at [join [lmap edge $edges {format {%s %.3f us} [lindex $edge 1] [expr {[lindex $edge 0] * 1e6}]}] {, }]"
dict for {cell labels} $results {
    set prefix [dict get $figure_names $cell]
    set worst {-1 {} {} 0}
    set over {0.0 {}}
    set under {0.0 {}}
    dict for {label values} $labels {
        lassign [dict get $values device] volts pair devices time
        puts [format "%s %s: %.4f V between %s at %.4f us, across %s" $cell $label $volts \
            [join [lmap node $pair {expr {$node eq "" ? "vss" : $node}}] " and "] [expr {$time * 1e6}] \
            [join [lrange $devices 0 3] {, }]]
        puts [format "%s %s: %.2f mV over VDDA at %s, %.2f mV under VSS at %s" $cell $label \
            [expr {1000 * [lindex [dict get $values over] 0]}] [lindex [dict get $values over] 1] \
            [expr {1000 * [lindex [dict get $values under] 0]}] [lindex [dict get $values under] 1]]
        if {$volts > [lindex $worst 0]} {
            set worst [dict get $values device]
        }
        if {[lindex [dict get $values over] 0] > [lindex $over 0]} {
            set over [dict get $values over]
        }
        if {[lindex [dict get $values under] 0] > [lindex $under 0]} {
            set under [dict get $values under]
        }
    }
    puts [format "%sdevice_voltage_v = %.4f" $prefix [lindex $worst 0]]
    puts [format "%sover_vdda_mv = %.2f" $prefix [expr {1000 * [lindex $over 0]}]]
    puts [format "%sunder_vss_mv = %.2f" $prefix [expr {1000 * [lindex $under 0]}]]
}
