# top bench post: audit each search step on the raw bit, then the 64 bits after DONE
lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require tanseed::measure
namespace import ::tanseed::measure::*

set supply $env(SIGNOFF_VDIG)
set names {clk rst_n en long done bit log_strobe bit_raw code0 code1 code2 code3}
foreach bit {0 1 2 3 4 5 6 7 8 9 10} {lappend names log_count$bit}
lappend names range
set record [read_wrdata [file join $env(SIGNOFF_DIR) top.txt] $names]

set audit [audit_steps $record $supply 16]
foreach entry [dict get $audit steps] {
    dict with entry {
        puts [format "step %d: counted %2d, logged %2d, code %2d, bit kept %d%s%s" \
            $step $counted $logged $code $kept \
            [expr {$unknown ? ", $unknown undecided samples" : ""}] [expr {$wrong ? "  MISMATCH" : ""}]]
    }
}
set unknown [unknown_controls $record $supply]

set bits [bits_after_done $record $supply 64]
set ones [tcl::mathop::+ {*}$bits]
puts "bits: [join $bits {}]"
puts "control_unknowns = $unknown"
puts "decision_errors = [expr {[dict get $audit errors] + $unknown}]"
puts "final_code = [dict get $audit code]"
puts "ones_in_64 = $ones"
puts "ones_fraction = [format %.4f [expr {$ones / 64.0}]]"
