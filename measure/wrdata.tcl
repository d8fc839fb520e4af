namespace eval ::tanseed::measure {
    namespace export read_columns read_wrdata read_pairs

    proc finite {value} {
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size]} {
            return 0
        }
        expr {$size < Inf}
    }

    proc has_number {fields} {
        foreach field $fields {
            if {[string is double -strict $field]} {
                return 1
            }
        }
        return 0
    }

    # numeric columns of a text record, with an optional header line of names
    proc read_columns {path} {
        set channel [open $path r]
        try {
            set rows {}
            set header {}
            set width 0
            set number 0
            while {[gets $channel line] >= 0} {
                incr number
                if {[catch {llength $line} fields]} {
                    error "$path line $number: garbled text"
                }
                if {$number == 1 && $fields && ![has_number $line]} {
                    set header $line
                    continue
                }
                if {!$width} {
                    set width $fields
                }
                if {!$fields || $fields != $width} {
                    error "$path line $number: $fields fields where $width were expected,\
                        the record is truncated or garbled"
                }
                lappend rows $line
            }
            if {![llength $rows]} {
                error [expr {$number ? "$path: no data lines" : "$path: empty file"}]
            }

            # ngspice ends every line with a newline, so a missing one means the file was cut
            chan seek $channel -1 end
            if {[read $channel 1] ne "\n"} {
                error "$path line $number: no newline at the end, the record is cut short"
            }
        } finally {
            close $channel
        }

        set columns {}
        for {set column 0} {$column < $width} {incr column} {
            lappend columns [lmap row $rows {lindex $row $column}]
        }
        unset rows

        # one sum per column is far cheaper than a check per field
        set first [expr {[llength $header] ? 2 : 1}]
        set column 0
        foreach values $columns {
            incr column
            if {![catch {::tcl::mathop::+ {*}$values} sum] && abs($sum) < Inf} {
                continue
            }
            set index 0
            foreach value $values {
                if {![finite $value]} {
                    error "$path line [expr {$first + $index}]: field $column \"$value\" is not a number"
                }
                incr index
            }
        }
        dict create header $header columns $columns
    }

    # ngspice wrdata record as a dict of time and one list per vector
    proc read_wrdata {path {names {}}} {
        set record [read_columns $path]
        set header [dict get $record header]
        set columns [dict get $record columns]
        set width [llength $columns]
        if {[llength $header] && [llength $header] != $width} {
            error "$path: [llength $header] names in the header for $width columns"
        }

        # default layout repeats the time column before every vector
        set paired [expr {$width % 2 == 0 && $width > 2}]
        for {set column 2} {$paired && $column < $width} {incr column 2} {
            if {[llength $header]} {
                set paired [expr {[lindex $header $column] eq [lindex $header 0]}]
            } else {
                set paired [expr {[lindex $columns $column end] == [lindex $columns 0 end]}]
            }
        }
        set step [expr {$paired ? 2 : 1}]
        set vectors {}
        set found {}
        for {set column 1} {$column < $width} {incr column $step} {
            lappend vectors [lindex $columns $column]
            lappend found [lindex $header $column]
        }

        if {![llength $names] && [llength $header]} {
            set names $found
        } elseif {![llength $names]} {
            for {set index 1} {$index <= [llength $vectors]} {incr index} {
                lappend names v$index
            }
        }
        if {[llength $names] != [llength $vectors]} {
            error "$path: [llength $vectors] vectors but [llength $names] names"
        }

        set result [dict create time [lindex $columns 0]]
        foreach name $names vector $vectors {
            dict set result $name $vector
        }
        return $result
    }

    # two-column record of (x_n, x_n+1)
    proc read_pairs {path} {
        set columns [dict get [read_columns $path] columns]
        if {[llength $columns] != 2} {
            error "$path: [llength $columns] columns, a pairs file has two (x_n and x_n+1)"
        }
        lmap x [lindex $columns 0] y [lindex $columns 1] {list $x $y}
    }
}
