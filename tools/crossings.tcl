# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# A name printed more than once keeps its last value.
# Process, temperature and supplies go through signoff sim. For the passives at the
# opposite extreme to the transistors, the deck that signoff wrote is run again by
# ngspice with the resistor and capacitor libraries swapped.

set benches {startup rails kickback periphery dac_start dac_loop}
set crossings {
    slow_hot        slow {--at temp=85}                                 {}
    fast_cold_low   fast {--at temp=0 --at vdd=3.0 --at vdig=1.08}      {}
    fast_hot_low    fast {--at vdd=3.0 --at vdig=1.08}                  {}
    slow_passives   slow {}                                             {res_wcs res_bcs cap_wcs cap_bcs}
    fast_passives   fast {}                                             {res_bcs res_wcs cap_bcs cap_wcs}
}
# arguments, if any, name the crossings to run
if {[llength $argv]} {
    set chosen {}
    foreach {crossing corner options swap} $crossings {
        if {$crossing in $argv} {
            lappend chosen $crossing $corner $options $swap
        }
    }
    set crossings $chosen
}
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build crossings]
file mkdir $out
cd $root

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

set table [open [file join $out table.txt] [expr {[llength $argv] ? "a" : "w"}]]
foreach {crossing corner options swap} $crossings {
    foreach bench $benches {
        set folder [file join $out $crossing $bench]
        # the DAC loop has no VDDD, and signoff refuses a parameter that its deck never uses
        set bench_options [expr {$bench eq "dac_loop" ? [string map {"--at vdig=1.08" ""} $options] : $options}]
        set status [catch {exec signoff sim signoff/tanseed.toml $bench --corner $corner --samples 0 -j 1 \
            {*}$bench_options --out $folder 2>@1} log]
        set runs [glob -nocomplain -directory [file join $folder spec $bench] *]
        if {![llength $runs]} {
            puts $table "$crossing $bench FAILED: [lindex [split [string trim $log] \n] end]"
            continue
        }
        foreach run $runs {
            set label "$crossing $bench [file tail $run]"
            if {[llength $swap]} {
                set channel [open [file join $run run.sp]]
                set deck [string map $swap [read $channel]]
                close $channel
                set channel [open [file join $run crossing.sp] w]
                puts -nonewline $channel $deck
                close $channel
                # ngspice loads the kit's compiled models from the start-up file that signoff wrote
                file copy -force [file join $folder spice .spiceinit] [file join $run .spiceinit]
                set failed [catch {exec sh -c "cd '$run' && ngspice -b crossing.sp" 2>@1} log]
                file delete {*}[glob -nocomplain -directory $run *.raw]
                if {$failed || [regexp -line {^\s*(Error|ERROR)|Timestep too small|simulation\(s\) aborted} $log]} {
                    puts $table "$label FAILED: ngspice"
                    continue
                }
            } else {
                set log ""
                foreach name {run.log post.log} {
                    if {[file exists [file join $run $name]]} {
                        set channel [open [file join $run $name]]
                        append log [read $channel]
                        close $channel
                    }
                }
            }
            set values [figures $log]
            if {![llength $values]} {
                puts $table "$label FAILED: no figures"
                continue
            }
            set note [expr {$status ? " (signoff sim exited with an error)" : ""}]
            puts $table "$label$note [join [lmap {name value} $values {string cat $name = $value}]]"
            flush $table
        }
    }
}
close $table
puts [file join $out table.txt]
