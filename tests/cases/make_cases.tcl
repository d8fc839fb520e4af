# generates the record files of this folder: pulse_pairs.txt, pulse_single.txt,
# bare_pairs.txt, the broken records and the two-branch return maps
# usage: tclsh make_cases.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here pwl.tcl]

# known multivibrator record, in seconds and volts
set step 2e-9
set stop 1.8e-6
set cycles 8

proc start_of {cycle} {expr {101.3e-9 + 200e-9 * $cycle}}
proc width_of {cycle} {expr {30e-9 + 4e-9 * ($cycle % 3)}}
proc peak_of {cycle} {expr {2.0 + 0.05 * ((3 * $cycle) % 5)}}


# osc falls through 0.6 V at each start and rises again one width later, 4 ns edges
set osc {0 1.2}
set b {0 0.4}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set start [start_of $cycle]
    set end [expr {$start + [width_of $cycle]}]
    lappend osc [expr {$start - 2e-9}] 1.2 [expr {$start + 2e-9}] 0.0
    lappend osc [expr {$end - 2e-9}] 0.0 [expr {$end + 2e-9}] 1.2
    lappend b $start 0.4 [expr {$end - 3.3e-9}] [peak_of $cycle]
    lappend b [expr {$end + 2.7e-9}] [peak_of $cycle] [expr {$end + 8e-9}] 0.4
}

proc line {values} {
    set text ""
    foreach value $values {
        append text [format "% .8e " $value]
    }
    return $text
}

set rows {}
for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
    set time [expr {$index * $step}]
    lappend rows [list $time [pwl $osc $time] [expr {1.8 - 0.1e6 * $time}] [pwl $b $time]]
}

proc write {name lines {newline 1}} {
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel [join $lines \n]
    if {$newline && [llength $lines]} {
        puts -nonewline $channel \n
    }
    close $channel
}

set pairs [lmap row $rows {
    lassign $row time osc vc b
    line [list $time $osc $time $vc $time $b]
}]
set single [lmap row $rows {line $row}]
write pulse_pairs.txt [linsert $pairs 0 " time            v(osc)          time            v(c3)           time            v(b)           "]
write pulse_single.txt $single
write bare_pairs.txt [lrange $pairs 0 99]

# broken records
write empty.txt {}
write header_only.txt [list " time            v(osc)          v(c3)           v(b)           "]
write truncated_fields.txt [concat [lrange $single 0 19] [list [join [lrange [lindex $single 20] 0 1] "  "]]]
write truncated_number.txt [concat [lrange $single 0 19] [list [string range [lindex $single 20] 0 52]]] 0
set garbled [lrange $single 0 19]
lset garbled 11 [string map {1.79 1.7O} [lindex $garbled 11]]
write garbled.txt $garbled
set braced [lrange $single 0 9]
lset braced 4 [string map {" 1.2" " \{1.2"} [lindex $braced 4]]
write garbled_brace.txt $braced
set first [lrange $single 0 4]
lset first 0 [string map {" 0.0" " O.0"} [lindex $first 0]]
write garbled_first.txt $first

# ideal two-branch map of v_c: Md branch above a, steep source-follower branch below
proc two_branch {v} {
    set threshold 0.5
    set a 1.2
    set k 0.0245
    if {$v >= $a} {
        return [expr {$v - $k / ($v - $threshold) ** 2}]
    }
    expr {$a - $k / ($a - $threshold) ** 2 + 4.0 * ($a - $v)}
}

set v 1.3
set sequence {}
for {set cycle 0} {$cycle < 250} {incr cycle} {
    lappend sequence $v
    set v [two_branch $v]
}
set map {}
set mirror {}
foreach x [lrange $sequence 0 end-1] y [lrange $sequence 1 end] {
    lappend map [line [list $x $y]]
    lappend mirror [line [list [expr {2.5 - $x}] [expr {2.5 - $y}]]]
}
write two_branch_pairs.txt [linsert $map 0 " vc_n            vc_n+1         "]
write mirrored_pairs.txt $mirror
