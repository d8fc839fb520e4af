package require tcltest 2.5
namespace import ::tcltest::*

# scratch files stay out of the working tree
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tanseed-measure]

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join [file dirname $here] measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return 0
        }
    }
    return 1
}

proc logistic {r start count} {
    set x $start
    set sequence {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sequence $x
        set x [expr {$r * $x * (1 - $x)}]
    }
    return $sequence
}

# a binary raw file as ngspice writes it, from a list of names and one list of values per point
proc write_raw {name variables rows {flags real} {cut 0}} {
    set path [makeFile {} $name]
    set channel [open $path wb]
    puts -nonewline $channel "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: $flags\n"
    puts -nonewline $channel "No. Variables: [llength $variables]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach variable $variables {
        puts -nonewline $channel "\t$index\t$variable\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }
    puts -nonewline $channel "Binary:\n"
    set data [binary format q* [concat {*}$rows]]
    puts -nonewline $channel [string range $data 0 end-$cut]
    close $channel
    return $path
}
