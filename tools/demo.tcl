# search trace, ones fraction and first bits of one model bench run
# usage: tclsh tools/demo.tcl build/demo/spec/model/tt
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require tanseed::measure
namespace import ::tanseed::measure::read_text

proc fail {message} {
    puts stderr "demo: $message"
    exit 1
}

set folder [lindex $argv 0]
if {$folder eq ""} {
    fail "usage: tclsh tools/demo.tcl RUN_FOLDER"
}
foreach {name file} {log command.log trace model_trace.txt bits model_bits_0.txt} {
    if {[catch {read_text [file join $folder $file]} text($name)]} {
        fail $text($name)
    }
}

# figures of the run
set figures [dict create]
foreach line [split $text(log) \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {ones_fraction trim_code rate_mhz transistor_rate_mhz offset_mv lag1 transistor_lag1 code} {
    if {![dict exists $figures $name]} {
        fail "the run printed no $name"
    }
}

# search of the copy with the fitted comparator offset
set steps {}
foreach line [split $text(trace) \n] {
    if {[scan $line "step %d %f %d %d" copy time_us code count] == 4 && $copy == 0} {
        lappend steps [list $time_us $count $code]
    }
}
if {[llength $steps] != 4} {
    fail "the nominal copy logged [llength $steps] search steps, not 4"
}

set bits [string trim $text(bits)]
if {[string length $bits] < 64 || ![regexp {^[01]+$} $bits]} {
    fail "model_bits_0.txt holds no bit string"
}

puts "Model of Tanseed at tt, fitted to extracted block 1 at trim code [dict get $figures trim_code]"
puts [format "cycle rate %.2f MHz (transistors %.2f MHz), comparator offset %s mV" \
    [dict get $figures rate_mhz] [dict get $figures transistor_rate_mhz] [dict get $figures offset_mv]]
puts ""
puts "Calibration, 1,024 samples a step, EN and RST_N released at 1 us"
puts "step  strobe (us)  ones of 1,024  bit  next code"
set step 0
foreach entry $steps {
    lassign $entry time_us count code
    puts [format "%4d  %11.1f  %13d  %3d  %9d" $step $time_us $count [expr {$count > 512}] $code]
    incr step
}
puts "final code [dict get $figures code]"
puts ""
puts [format "ones fraction of %d bits: %s" [string length $bits] [dict get $figures ones_fraction]]
puts [format "lag-1 autocorrelation: %s (transistors %s)" [dict get $figures lag1] [dict get $figures transistor_lag1]]
puts "first 64 bits: [string range $bits 0 63]"
