# rails bench post: largest voltage across any two terminals of a multivibrator device
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "rails_post: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    # devices as the netlist stands now, and the nets that the bench gives its ports
    set instance [read_instance [file join $root benches rails.sp] xmv]
    set cell [dict get $instance subckt]
    set block [read_subckt [file join $root spice $cell.spice] $cell]
    set ports [dict get $block ports]
    set nets [dict get $instance nets]
    if {[llength $ports] != [llength $nets]} {
        error "xmv has [llength $nets] nets for the [llength $ports] ports of $cell"
    }

    set pairs [terminal_pairs [dict get $block devices]]
    set vectors [dict create]
    foreach pair [dict keys $pairs] {
        foreach node $pair {
            dict set vectors $node [pair_vector xmv $ports $nets $node]
        }
    }
    set names [lsort -unique [lsearch -all -inline -not -exact [dict values $vectors] {}]]
    set record [read_raw [file join $env(SIGNOFF_DIR) rails.raw] $names]

    lassign [largest_pair_voltage $record $pairs $vectors] volts pair devices time
} message]} {
    puts stderr "rails_post: $message"
    exit 1
}

# the raw file holds every node of the deck, which is too much to keep in each run folder
file delete [file join $env(SIGNOFF_DIR) rails.raw]

puts "[llength [dict get $block devices]] devices, [dict size $pairs] node pairs"
puts [format "largest between %s and %s at %.4f us, across %s" {*}$pair [expr {$time * 1e6}] [join $devices {, }]]
puts [format "device_voltage_v = %.4f" $volts]
