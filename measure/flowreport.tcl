namespace eval ::tanseed::measure {
    namespace export read_text worst_slack flow_metric flow_number setup_warnings

    proc read_text {path} {
        if {![file isfile $path]} {
            error "$path: no such report"
        }
        set channel [open $path r]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    }

    # smallest slack of an OpenSTA report_checks report, over all its path groups
    proc worst_slack {path} {
        set worst {}
        set number 0
        foreach line [split [read_text $path] "\n"] {
            incr number
            if {![regexp {slack\s*\(} $line]} {
                continue
            }
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
                error "$path line $number: unreadable slack '[string trim $line]'"
            }
            # the state must agree with the sign, so a lost minus sign is caught
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
                error "$path line $number: slack $value marked $state"
            }
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        if {$worst eq ""} {
            error "$path: no slack found"
        }
        return $worst
    }

    # one metric of an ORFS stage's JSON file as written. A check run twice in a stage
    # writes its metric twice, so the last entry wins, as in a JSON reader.
    proc flow_entry {path key} {
        set text [read_text $path]
        set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[^,\}\\s\]+)"
        set found [regexp -all -inline $pattern $text]
        if {![llength $found]} {
            error "$path: no metric $key"
        }
        lindex $found end
    }

    # one integer metric
    proc flow_metric {path key} {
        set value [flow_entry $path $key]
        if {![string is digit -strict $value]} {
            error "$path: metric $key is '$value', not a count"
        }
        return [scan $value %d]
    }

    # one real metric that can't be negative, such as an area
    proc flow_number {path key} {
        set value [flow_entry $path $key]
        if {![string is double -strict $value] || ![regexp {^[0-9]} $value]} {
            error "$path: metric $key is '$value', not a number of zero or more"
        }
        expr {double($value)}
    }

    # lines of a check_setup report, which is empty when the constraints are whole
    proc setup_warnings {path} {
        lsearch -all -inline -not -regexp [split [read_text $path] "\n"] {^\s*$}
    }
}
