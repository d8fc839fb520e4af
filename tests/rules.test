source [file join [file dirname [file normalize [info script]]] setup.tcl]

set root [file dirname $here]

# a missing PYTHON_EXE must fail every test here, never skip it
proc python_exe {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $env(PYTHON_EXE)
}

proc run_python {args} {
    set status 0
    try {
        set output [exec [python_exe] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

set folder [file join [temporaryDirectory] rules_cases]
file delete -force $folder
catch {run_python [file join $cases make_rules_cases.py] $folder} generated

# exit status, count line and the sorted places of one run
proc rules {name {cell TOP}} {
    global root folder
    lassign [run_python [file join $root layout rules.py] [file join $folder $name] $cell] status output
    set count none
    regexp -line {^rules: ([0-9]+) violations$} $output -> count
    set places {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+) box (\S+) (\S+) (\S+) (\S+) um$} $line -> rule layer left bottom right top]} {
            lappend places [list $rule $layer $left $bottom $right $top]
        }
    }
    list $status $count [lsort $places]
}

test rules-1 {the generator writes every case} -body {
    list [lindex $generated 0] [lsort [glob -tails -directory $folder *.gds]]
} -result {0 {empty_cell.gds latchup_clean.gds latchup_failing.gds metal1_clean.gds metal1_failing.gds metaln_clean.gds metaln_failing.gds not_gds.gds other_cell.gds topmetal2_clean.gds topmetal2_failing.gds unchecked_layers.gds}}

test rules-2 {N+ within 20 um of a substrate tie, and N+ inside NWell} -body {
    rules latchup_clean.gds
} -result {0 0 {}}

test rules-3 {N+ past 20 um, across the diagonal, beside pSD in NWell and inside a wide ring} -body {
    rules latchup_failing.gds
} -result {1 4 {{LU.b Activ 116.200 16.200 117.200 17.200} {LU.b Activ 207.000 0.000 209.000 2.000} {LU.b Activ 22.000 0.000 22.005 2.000} {LU.b Activ 329.500 29.500 330.500 30.500}}}

test rules-4 {Metal1 at its width, space and run bounds} -body {
    rules metal1_clean.gds
} -result {0 0 {}}

test rules-5 {Metal1 one grid step past each bound, and one gap between two wide lines} -body {
    rules metal1_failing.gds
} -result {1 7 {{M1.e Metal1 1.000 0.305 3.000 0.505} {M1.e Metal1 1.000 100.500 2.005 100.700} {M1.e Metal1 1.000 300.500 3.000 300.700} {M1.e Metal1 1.000 50.500 3.000 50.715} {M1.f Metal1 1.000 160.005 21.000 160.305} {M1.f Metal1 1.000 220.000 21.000 220.595} {M1.f Metal1 1.000 270.000 11.005 270.300}}}

test rules-6 {Metal2 to Metal5 at their bounds} -body {
    rules metaln_clean.gds
} -result {0 0 {}}

test rules-7 {Metal3 one grid step past each bound, Metal2, Metal4 and Metal5 too close} -body {
    rules metaln_failing.gds
} -result {1 9 {{M2.e Metal2 1.000 300.500 3.000 300.720} {M3.e Metal3 1.000 0.395 3.000 0.615} {M3.e Metal3 1.000 100.500 2.005 100.720} {M3.e Metal3 1.000 50.500 3.000 50.735} {M3.f Metal3 1.000 160.005 21.000 160.305} {M3.f Metal3 1.000 220.000 21.000 220.595} {M3.f Metal3 1.000 270.000 11.005 270.300} {M4.e Metal4 1.000 350.500 3.000 350.720} {M5.e Metal5 1.000 400.500 3.000 400.720}}}

test rules-8 {TopMetal2 at its bounds and inside an inductor} -body {
    rules topmetal2_clean.gds
} -result {0 0 {}}

test rules-9 {TopMetal2 one grid step past each bound} -body {
    rules topmetal2_failing.gds
} -result {1 3 {{TM2.bR TopMetal2 1.000 106.000 61.000 110.995} {TM2.bR TopMetal2 1.000 206.000 51.005 209.000} {TM2.bR TopMetal2 1.000 5.005 61.000 8.005}}}

test rules-10 {a missing file cannot pass} -body {
    rules missing.gds
} -result {2 none {}}

test rules-11 {a layout without the named cell cannot pass} -body {
    rules other_cell.gds
} -result {2 none {}}

test rules-12 {an empty top cell cannot pass} -body {
    rules empty_cell.gds
} -result {2 none {}}

test rules-13 {a cell with nothing on Activ or the metals cannot pass} -body {
    rules unchecked_layers.gds
} -result {2 none {}}

test rules-14 {a file that is not a layout cannot pass} -body {
    rules not_gds.gds
} -result {2 none {}}

test rules-15 {the cell name is required} -body {
    lindex [run_python [file join $root layout rules.py] [file join $folder metal1_clean.gds]] 0
} -result 2

cleanupTests
