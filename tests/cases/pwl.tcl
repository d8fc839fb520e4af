# value at time of a piecewise-linear wave given as {time value ...}, held beyond its ends,
# for the case generators of this folder
proc pwl {points time} {
    set last_time [lindex $points 0]
    set last_value [lindex $points 1]
    foreach {point value} $points {
        if {$time <= $point} {
            if {$point == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($point - $last_time)}]
        }
        set last_time $point
        set last_value $value
    }
    return $last_value
}
