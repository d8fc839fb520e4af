namespace eval ::tanseed::measure {
    namespace export crossings rises_from values_at pulse_widths peaks cycle_rate_mhz

    proc edge_sign {edge} {
        switch -- $edge {
            rise {return 1}
            fall {return -1}
            default {error "edge must be rise or fall, got \"$edge\""}
        }
    }

    # times where the signal passes level in the direction of edge, interpolated linearly
    proc crossings {times values level edge} {
        set sign [edge_sign $edge]
        if {[llength $times] != [llength $values]} {
            error "crossings: [llength $times] times for [llength $values] values"
        }
        set result {}
        set last_time [lindex $times 0]
        set last_value [lindex $values 0]
        foreach time $times value $values {
            if {$sign * ($last_value - $level) < 0 && $sign * ($value - $level) >= 0} {
                lappend result [expr {$last_time
                    + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
            set last_time $time
            set last_value $value
        }
        return $result
    }

    # rising crossings at or after the time given
    proc rises_from {times values level from} {
        lmap rise [crossings $times $values $level rise] {
            if {$rise < $from} continue
            set rise
        }
    }

    # signal interpolated at ascending times inside the record
    proc values_at {times values at} {
        set count [llength $times]
        set index 1
        set last [lindex $times 0]
        set result {}
        foreach time $at {
            if {$time < $last || $time > [lindex $times end]} {
                error "values_at: time $time is outside the record or out of order"
            }
            set last $time
            while {$index < $count - 1 && [lindex $times $index] < $time} {
                incr index
            }
            lassign [lrange $times $index-1 $index] start end
            lassign [lrange $values $index-1 $index] from to
            if {$end == $start} {
                lappend result $to
            } else {
                lappend result [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
            }
        }
        return $result
    }

    # from each cycle start to the next crossing the other way
    proc pulse_widths {times values level edge} {
        set other [expr {[edge_sign $edge] > 0 ? "fall" : "rise"}]
        set ends [crossings $times $values $level $other]
        set index 0
        set result {}
        foreach start [crossings $times $values $level $edge] {
            while {$index < [llength $ends] && [lindex $ends $index] <= $start} {
                incr index
            }
            if {$index == [llength $ends]} {
                break
            }
            lappend result [expr {[lindex $ends $index] - $start}]
        }
        return $result
    }

    # largest sample of each complete cycle
    proc peaks {times values starts} {
        set count [llength $times]
        set index 0
        set result {}
        foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
            while {$index < $count && [lindex $times $index] < $start} {
                incr index
            }
            set first $index
            while {$index < $count && [lindex $times $index] < $end} {
                incr index
            }
            if {$index == $first} {
                error "peaks: no sample between $start and $end"
            }
            lappend result [lindex [pick max [lrange $values $first $index-1]] 1]
        }
        return $result
    }

    # cycle starts in seconds
    proc cycle_rate_mhz {starts} {
        if {[llength $starts] < 2} {
            error "cycle_rate_mhz: [llength $starts] cycle starts, at least two are needed"
        }
        expr {([llength $starts] - 1) / ([lindex $starts end] - [lindex $starts 0]) * 1e-6}
    }
}
