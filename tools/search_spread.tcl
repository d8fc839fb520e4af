# spread of the 16-sample search's end code from binomial counts, a model of the search alone
# usage: tclsh tools/search_spread.tcl MEDIAN_CODE SLOPE_PER_CODE SAMPLES TRIALS SEED
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tools/search_spread.tcl MEDIAN_CODE SLOPE_PER_CODE SAMPLES TRIALS SEED"
    exit 2
}
if {[catch {search_spread {*}$argv} ends]} {
    puts stderr $ends
    exit 2
}

set sorted [lsort -integer $ends]
set count [llength $sorted]
set inside [llength [lmap code $ends {if {$code < 3 || $code > 12} continue; set code}]]
puts "trials = $count"
puts "inside_3_to_12 = [format %.4f [expr {double($inside) / $count}]]"
foreach percent {5 50 95} {
    puts "percentile_$percent = [lindex $sorted [expr {min($count - 1, int($percent / 100.0 * $count))}]]"
}
