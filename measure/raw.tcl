namespace eval ::tanseed::measure {
    namespace export read_raw

    # first plot of an ngspice binary raw file, as a dict of time and the named vectors
    proc read_raw {path names} {
        set channel [open $path rb]
        try {
            set data [read $channel]
        } finally {
            close $channel
        }
        if {![string length $data]} {
            error "$path: empty file"
        }

        set marker [string first "Binary:\n" $data]
        if {$marker < 0} {
            if {[string first "Values:\n" $data] >= 0} {
                error "$path: ASCII raw file, a binary one is expected"
            }
            error "$path: no Binary: line, the header is garbled or cut short"
        }
        set header [split [string range $data 0 $marker-1] "\n"]
        set start [expr {$marker + 8}]

        set flags {}
        set count -1
        set points -1
        set variables {}
        set listing 0
        set number 0
        foreach line $header {
            incr number
            if {$listing} {
                if {$line eq ""} {
                    continue
                }
                if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
                    error "$path header line $number: garbled variable line \"$line\""
                }
                if {$index != [llength $variables]} {
                    error "$path header line $number: variable $index out of order"
                }
                lappend variables [string tolower $name]
                continue
            }
            switch -regexp -matchvar match -- $line {
                {^Flags:\s*(.*)$} {set flags [lindex $match 1]}
                {^No\. Variables:\s*(\d+)\s*$} {set count [lindex $match 1]}
                {^No\. Points:\s*(\d+)\s*$} {set points [lindex $match 1]}
                {^Variables:\s*$} {set listing 1}
                {^(Title|Date|Command|Plotname|Option|Dimensions):} {}
                {^\s*$} {}
                default {error "$path header line $number: unexpected line \"$line\""}
            }
        }
        if {$count < 1 || $points < 0 || !$listing} {
            error "$path: the header lacks its variable count, point count or variable list"
        }
        if {[llength $variables] != $count} {
            error "$path: [llength $variables] variables listed, $count announced"
        }
        if {"complex" in $flags || "real" ni $flags} {
            error "$path: flags \"$flags\", only real data is read"
        }
        if {[lindex $variables 0] ne "time"} {
            error "$path: first variable is [lindex $variables 0], a transient plot starts with time"
        }
        if {!$points} {
            error "$path: no points"
        }

        # a second plot may follow the first, anything else is damage
        set size [expr {$count * $points * 8}]
        set available [expr {[string length $data] - $start}]
        if {$available < $size} {
            error "$path: [expr {$available / 8}] values where [expr {$count * $points}] were announced, the file is cut short"
        }
        if {$available > $size && [string range $data $start+$size $start+$size+5] ne "Title:"} {
            error "$path: [expr {$available - $size}] bytes after the last point are not another plot"
        }

        set result [dict create]
        foreach name [linsert $names 0 time] {
            set column [lsearch -exact $variables [string tolower $name]]
            if {$column < 0} {
                error "$path: no vector $name"
            }
            set values {}
            set offset [expr {$start + $column * 8}]
            set stride [expr {$count * 8}]
            for {set point 0} {$point < $points} {incr point} {
                binary scan $data @${offset}q value
                lappend values $value
                incr offset $stride
            }
            if {[catch {::tcl::mathop::+ {*}$values} sum] || !(abs($sum) < Inf)} {
                error "$path: vector $name holds values that are not finite"
            }
            dict set result $name $values
        }
        return $result
    }
}
