# results table for the README, or with --rst for the datasheet, from the values.csv that a signoff run leaves
# usage: tclsh tools/results.tcl ?--rst? build/signoff/tanseed/spec/values.csv
package require csv

set format markdown
if {[lindex $argv 0] eq "--rst"} {
    set format rst
    set argv [lrange $argv 1 end]
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "results: no values file at $path"
    exit 1
}
set channel [open $path]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "results: $path has the header '$header'"
    exit 1
}
set figures [dict create]
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    lassign [csv::split $line] row where value unit netlist
    # mismatch samples and crossings share their corner's column
    set corner [lindex [split $where " _"] 0]
    dict lappend figures $row $corner $value
    dict set units $row $unit
    dict set netlists $row $netlist
}
close $channel

# signoff labels every run of a models configuration as schematic, so each
# row's source follows its bench: block 1 is extracted wherever it is simulated
set sources {
    orbit "extracted block 1" startup "extracted block 1" top "extracted block 1" rails "extracted block 1, schematic periphery"
    coupling "extracted block 1, two channels"
    model "model, fitted to extracted block 1" logic "model and RTL" flow "routed calibrator"
    flow_dual "routed dual logic"
    periphery schematic dac_loop schematic dac_start schematic offset schematic kickback schematic
}

# limits in the order of the configuration files
set limits [dict create]
set benches [dict create]
foreach file {signoff/tanseed.limits.toml signoff/tanseed.toml} {
    set name ""
    foreach line [split [read [set handle [open $file]]] \n] {
        if {[regexp {^name = "(.*)"} $line -> name]} continue
        if {$name ne "" && [regexp {^figure = "([^.]+)\.} $line -> bench]} {
            dict set benches $name $bench
        }
        if {$name ne "" && [regexp {^(min|max) = (\S+)} $line -> side bound]} {
            dict lappend limits $name "$side $bound"
        }
    }
    close $handle
}

set header {Row Limit tt slow fast Margin Unit From}
if {$format eq "rst"} {
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - [join $header "\n     - "]"
} else {
    puts "| [join $header { | }] |"
    puts "|[string repeat ---| [llength $header]]"
}
dict for {row bounds} $limits {
    set cells {}
    set margin ""
    foreach corner {tt slow fast} {
        set values {}
        if {[dict exists $figures $row]} {
            foreach {where value} [dict get $figures $row] {
                if {$where eq $corner} {lappend values $value}
            }
        }
        # margin at the worst value: distance inside the nearer bound, negative when missed
        foreach value $values {
            foreach bound $bounds {
                lassign $bound side limit
                set inside [expr {$side eq "min" ? $value - $limit : $limit - $value}]
                if {$margin eq "" || $inside < $margin} {
                    set margin $inside
                }
            }
        }
        if {![llength $values]} {
            lappend cells "-"
        } elseif {[llength $values] == 1} {
            lappend cells [format %.4g [lindex $values 0]]
        } else {
            set sorted [lsort -real $values]
            lappend cells "[format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]]"
        }
    }
    set unit [expr {[dict exists $units $row] ? [dict get $units $row] : ""}]
    if {![dict exists $netlists $row]} {
        set from "not run"
    } elseif {[dict exists $benches $row] && [dict exists $sources [dict get $benches $row]]} {
        set from [dict get $sources [dict get $benches $row]]
    } else {
        puts stderr "results: no source known for the bench of row $row"
        exit 1
    }
    set margin [expr {$margin eq "" ? "-" : [format %.4g $margin]}]
    set line [list $row [join $bounds {, }] {*}$cells $margin $unit $from]
    if {$format eq "rst"} {
        # a lone dash would open a nested list
        puts "   * - [join [lmap cell $line {expr {$cell eq "-" ? "\\-" : $cell}}] "\n     - "]"
    } else {
        puts "| [join $line { | }] |"
    }
}
