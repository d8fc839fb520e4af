# generates dual_synthetic.txt, a dual bench record with known searches, bits and parting time:
# channel A logs 12 3 10 7 ones and ends at code 10, channel B logs 5 11 4 9 one clock later and
# ends at code 5, BIT holds 29 ones in the 64 bits after DONE, and C_A and C_B part 6 us after EN
# usage: tclsh make_dual_record.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here pwl.tcl]
set high 1.2
set period 500e-9
set first_edge 1e-6
set ramp 1e-9
set stop 72e-6
set enable 1.52e-6

proc edge_time {edge} {
    global first_edge period
    expr {$first_edge + $edge * $period}
}

# a logic waveform from its changes, as {time level} pairs with a ramp after each
proc logic {changes} {
    global ramp high
    set points {0 0}
    set level 0
    foreach {time value} $changes {
        if {$value == $level} continue
        lappend points $time [expr {$level * $high}] [expr {$time + $ramp}] [expr {$value * $high}]
        set level $value
    }
    return $points
}


# clock high for the first half of each period
set changes {}
for {set edge 0} {[edge_time $edge] < $stop} {incr edge} {
    lappend changes [edge_time $edge] 1 [expr {[edge_time $edge] + $period / 2}] 0
}
set waves(clk) [logic $changes]
set waves(rst_n) [logic [list $enable 1]]
set waves(en) [logic [list $enable 1]]
set waves(long) [logic {}]
set waves(range_a) [logic {}]
set waves(range_b) [logic {}]

# each search: ones at the end of the 16 edges before its strobe, raw bit moving 20 ns after the edge
foreach side {a b} strobes {{20 37 54 71} {21 38 55 72}} counts {{12 3 10 7} {5 11 4 9}} {
    set raw [lrepeat 150 0]
    set code 8
    set decided 0
    set logs {}
    foreach strobe $strobes ones $counts step {0 1 2 3} {
        for {set edge [expr {$strobe - $ones}]} {$edge < $strobe} {incr edge} {
            lset raw $edge 1
        }
        set weight [expr {8 >> $step}]
        if {$ones > 8} {
            set decided [expr {$decided | $weight}]
        }
        set code [expr {$decided | ($weight >> 1)}]
        lappend logs [expr {[edge_time $strobe] + 2e-9}] $ones $code
    }
    set changes {}
    set edge 0
    foreach value $raw {
        lappend changes [expr {[edge_time $edge] + 20e-9}] $value
        incr edge
    }
    set waves(bit_raw_$side) [logic $changes]
    set strobe_changes {}
    foreach {time ones code} $logs {
        lappend strobe_changes $time 1 [expr {$time + $period}] 0
    }
    set waves(log_strobe_$side) [logic $strobe_changes]
    foreach bit {0 1 2 3 4 5 6 7 8 9 10} {
        set waves(log_count_$side$bit) [logic [concat {*}[lmap {time ones code} $logs {list $time [expr {($ones >> $bit) & 1}]}]]]
    }
    foreach bit {0 1 2 3} {
        set waves(code_$side$bit) [logic [concat {*}[lmap {time ones code} $logs {list $time [expr {($code >> $bit) & 1}]}]]]
    }
}

# DONE after the edge of channel B's last strobe; BIT moves on the falling edges after it
set done_edge 73
set waves(done) [logic [list [expr {[edge_time $done_edge] + 5e-9}] 1]]
set bits [split 0110100111010001001101100101000110010110100001110010100011010010 {}]
set changes {}
set index 0
foreach value $bits {
    lappend changes [expr {[edge_time [expr {$done_edge + $index}]] + $period / 2 + 2e-9}] $value
    incr index
}
set waves(bit) [logic $changes]

# C_A and C_B apart before EN, within 30 mV until 5 us after it, then 50 mV apart at 6 us
set waves(c_a) [list 0 0 0.5e-6 0.2 $enable 0 [expr {$enable + 1e-6}] 1.5 $stop 1.5]
set waves(c_b) [list 0 0 0.5e-6 0 $enable 0 [expr {$enable + 1e-6}] 1.5 [expr {$enable + 2e-6}] 1.47 \
    [expr {$enable + 3e-6}] 1.5 [expr {$enable + 5e-6}] 1.5 [expr {$enable + 7e-6}] 1.4 $stop 1.4]

set names {clk rst_n en long done bit log_strobe_a log_strobe_b bit_raw_a bit_raw_b}
foreach side {a b} {
    foreach bit {0 1 2 3} {lappend names code_$side$bit}
}
foreach side {a b} {
    foreach bit {0 1 2 3 4 5 6 7 8 9 10} {lappend names log_count_$side$bit}
}
lappend names range_a range_b c_a c_b

# one row at every point of every waveform
set times {}
foreach name $names {
    foreach {time value} $waves($name) {
        if {$time <= $stop} {lappend times $time}
    }
}
lappend times $stop
set times [lsort -real -unique $times]

set output [open [file join $here dual_synthetic.txt] w]
set header [format %-18s time]
foreach name $names {
    set vector [expr {$name in {bit_raw_a bit_raw_b c_a c_b} ? "v(xip.$name)" : "v($name)"}]
    append header [format %-18s $vector]
}
puts $output $header
foreach time $times {
    set row [format %.9e $time]
    foreach name $names {
        append row " " [format %.6g [pwl $waves($name) $time]]
    }
    puts $output $row
}
close $output
