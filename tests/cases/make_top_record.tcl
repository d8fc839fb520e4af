# generates a compact top record (top_CORNER.txt) from the top.txt of a top bench run: only the rows at which
# some pin moves between low, the data band and high are kept, with the row before,
# so that linear interpolation reads every edge and level as the full record does
# usage: tclsh make_top_record.tcl RUN_FOLDER/top.txt VDIG CORNER

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::undecided

lassign $argv source supply corner
set input [open $source]
gets $input header
set output [open [file join $here top_$corner.txt] w]
puts $output $header

# low, inside the data band, or high
proc state {value supply} {
    expr {[undecided $value $supply] ? 1 : $value > $supply / 2.0 ? 2 : 0}
}

set previous {}
set held {}
while {[gets $input line] >= 0} {
    set fields [lassign $line time]
    set states [lmap value $fields {state $value $supply}]
    set row [join [concat [list [format %.9e $time]] [lmap value $fields {format %.4f $value}]]]
    if {$previous eq "" || $states ne $previous} {
        if {$held ne ""} {puts $output $held}
        puts $output $row
        set held ""
    } else {
        set held $row
    }
    set previous $states
}
if {$held ne ""} {puts $output $held}
close $input
close $output
