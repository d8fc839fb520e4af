source [file join [file dirname [file normalize [info script]]] setup.tcl]

test wrdata-1 {pairs layout with vector names} {
    set record [read_wrdata [file join $cases pulse_pairs.txt]]
    list [dict keys $record] [llength [dict get $record time]] \
        [lindex [dict get $record v(c3)] 1] [lindex [dict get $record time] end]
} {{time v(osc) v(c3) v(b)} 901 1.79980000e+00 1.80000000e-06}

test wrdata-2 {single scale without names reads the same record} {
    set pairs [read_wrdata [file join $cases pulse_pairs.txt]]
    set single [read_wrdata [file join $cases pulse_single.txt] {v(osc) v(c3) v(b)}]
    expr {$pairs eq $single}
} 1

test wrdata-3 {unnamed vectors are numbered} {
    dict keys [read_wrdata [file join $cases pulse_single.txt]]
} {time v1 v2 v3}

test wrdata-4 {pairs layout found without a header} {
    set record [read_wrdata [file join $cases bare_pairs.txt] {osc vc b}]
    list [dict keys $record] [lindex [dict get $record vc] 99] [llength [dict get $record b]]
} {{time osc vc b} 1.78020000e+00 100}

test wrdata-5 {wrong number of names} -body {
    read_wrdata [file join $cases pulse_single.txt] {v(osc) v(c3)}
} -returnCodes error -match glob -result {*pulse_single.txt: 3 vectors but 2 names}

test wrdata-6 {empty file} -body {
    read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty file}

test wrdata-7 {header and no data} -body {
    read_wrdata [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: no data lines}

test wrdata-8 {last line with missing fields} -body {
    read_wrdata [file join $cases truncated_fields.txt]
} -returnCodes error -match glob \
    -result {*truncated_fields.txt line 21: 2 fields where 4 were expected, the record is truncated or garbled}

test wrdata-9 {file cut in the middle of a number} -body {
    read_wrdata [file join $cases truncated_number.txt]
} -returnCodes error -match glob -result {*truncated_number.txt line 21: no newline at the end*}

test wrdata-10 {non-numeric field} -body {
    read_wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 12: field 3 "1.7O780000e+00" is not a number}

test wrdata-11 {text that is not a list} -body {
    read_wrdata [file join $cases garbled_brace.txt]
} -returnCodes error -match glob -result {*garbled_brace.txt line 5: garbled text}

test wrdata-12 {first line garbled rather than a header} -body {
    read_wrdata [file join $cases garbled_first.txt]
} -returnCodes error -match glob -result {*garbled_first.txt line 1: field 1 "O.00000000e+00" is not a number}

test wrdata-13 {pairs file} {
    set pairs [read_pairs [file join $cases two_branch_pairs.txt]]
    list [llength $pairs] [lindex $pairs 0]
} {249 {1.30000000e+00 1.26171875e+00}}

test wrdata-14 {pairs file with more columns} -body {
    read_pairs [file join $cases pulse_single.txt]
} -returnCodes error -match glob -result {*pulse_single.txt: 4 columns, a pairs file has two*}

test wrdata-15 {long record} -setup {
    set lines {}
    for {set index 0} {$index < 100000} {incr index} {
        set time [expr {$index * 1e-10}]
        lappend lines [format "% .8e  % .8e  % .8e  % .8e " $time [expr {sin($index * 1e-3)}] $time 1.5]
    }
    set path [makeFile [join $lines \n] long_record.txt]
} -body {
    set record [read_wrdata $path {a b}]
    list [llength [dict get $record a]] [lindex [dict get $record time] end] [lindex [dict get $record b] end]
} -cleanup {
    removeFile long_record.txt
} -result {100000 9.99990000e-06 1.50000000e+00}

cleanupTests
