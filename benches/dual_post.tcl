# dual bench post: both channels' search steps on their raw bits, the 64 bits after DONE, the parting of C_A and C_B
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

# without mismatch both channels follow one orbit, so a nominal run is void whatever it prints
if {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""} {
    error "the dual bench ran without a mismatch sample, so both channels follow one orbit"
}

set supply $env(SIGNOFF_VDIG)
set names {clk rst_n en long done bit log_strobe_a log_strobe_b bit_raw_a bit_raw_b}
foreach side {a b} {
    foreach bit {0 1 2 3} {lappend names code_$side$bit}
}
foreach side {a b} {
    foreach bit {0 1 2 3 4 5 6 7 8 9 10} {lappend names log_count_$side$bit}
}
lappend names range_a range_b c_a c_b
set record [read_wrdata [file join $env(SIGNOFF_DIR) dual.txt] $names]

# one channel under the names that audit_steps reads
proc channel {record side} {
    set result [dict create]
    foreach name {time clk rst_n en long done bit} {
        dict set result $name [dict get $record $name]
    }
    foreach name {log_strobe bit_raw range} {
        dict set result $name [dict get $record ${name}_$side]
    }
    foreach bit {0 1 2 3} {
        dict set result code$bit [dict get $record code_$side$bit]
    }
    foreach bit {0 1 2 3 4 5 6 7 8 9 10} {
        dict set result log_count$bit [dict get $record log_count_$side$bit]
    }
    return $result
}

set errors 0
foreach side {a b} {
    set audit [audit_steps [channel $record $side] $supply 16]
    foreach entry [dict get $audit steps] {
        dict with entry {
            puts [format "channel %s step %d: counted %2d, logged %2d, code %2d, bit kept %d%s%s" \
                $side $step $counted $logged $code $kept \
                [expr {$unknown ? ", $unknown undecided samples" : ""}] [expr {$wrong ? "  MISMATCH" : ""}]]
        }
    }
    incr errors [dict get $audit errors]
    set final($side) [dict get $audit code]
}
set unknown [unknown_controls $record $supply]
set times [dict get $record time]
set enable [lindex [crossings $times [dict get $record en] [expr {$supply / 2.0}] rise] 0]
if {$enable eq ""} {
    error "EN never rises"
}
set parting [expr {[parting_time $times [dict get $record c_a] [dict get $record c_b] 0.05 $enable] - $enable}]

set bits [bits_after_done $record $supply 64]
set ones [tcl::mathop::+ {*}$bits]
puts "bits: [join $bits {}]"
puts "control_unknowns = $unknown"
puts "decision_errors = [expr {$errors + $unknown}]"
puts "final_code_a = $final(a)"
puts "final_code_b = $final(b)"
puts "ones_in_64 = $ones"
puts "ones_fraction = [format %.4f [expr {$ones / 64.0}]]"
puts "parting_us = [format %.4f [expr {$parting * 1e6}]]"
