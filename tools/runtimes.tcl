# minutes of every bench run of a signoff run, from the start of the run (its .cmd file)
# to the last write of its log; with one ngspice thread a run on a core of its own this is its CPU time
# usage: tclsh tools/runtimes.tcl ?--rst? build/signoff/tanseed/spec

set format markdown
if {[lindex $argv 0] eq "--rst"} {
    set format rst
    set argv [lrange $argv 1 end]
}
set spec [lindex $argv 0]
if {![file isdirectory $spec]} {
    puts stderr "runtimes: no folder $spec"
    exit 1
}

set rows {}
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set minutes 0.0
        set found 0
        foreach command [glob -nocomplain -directory $run *.log.cmd] {
            set log [file rootname $command]
            if {![file exists $log]} {
                puts stderr "runtimes: $command has no log"
                exit 1
            }
            set minutes [expr {$minutes + ([file mtime $log] - [file mtime $command]) / 60.0}]
            incr found
        }
        if {$found} {
            lappend rows [list [file tail $bench] [file tail $run] $minutes]
        }
    }
}
if {![llength $rows]} {
    puts stderr "runtimes: no runs under $spec"
    exit 1
}

set total 0.0
foreach row $rows {
    set total [expr {$total + [lindex $row 2]}]
}
lappend rows [list all "[llength $rows] runs" $total]

if {$format eq "rst"} {
    puts ".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Run\n     - Minutes"
    foreach row $rows {
        lassign $row bench run minutes
        puts [format "   * - %s\n     - %s\n     - %.1f" $bench $run $minutes]
    }
} else {
    puts "| Bench | Run | Minutes |"
    puts "|---|---|---|"
    foreach row $rows {
        puts [format "| %s | %s | %.1f |" {*}$row]
    }
}
