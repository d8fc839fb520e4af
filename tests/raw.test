source [file join [file dirname [file normalize [info script]]] setup.tcl]

set known_rows {{0 0 1.5} {1e-9 0.5 1.5} {2e-9 1.0 -0.25}}

test raw-1 {known vectors by name, in any case} {
    set record [read_raw [write_raw known.raw {time v(a) v(xdut.b)} $known_rows] {v(XDUT.B) v(a)}]
    list [dict get $record time] [dict get $record v(XDUT.B)] [dict get $record v(a)]
} {{0.0 1e-9 2e-9} {1.5 1.5 -0.25} {0.0 0.5 1.0}}

test raw-2 {a vector that is not in the file} -body {
    read_raw [write_raw known.raw {time v(a) v(b)} $known_rows] {v(c)}
} -returnCodes error -match glob -result {*known.raw: no vector v(c)}

test raw-3 {file cut in the last point} -body {
    read_raw [write_raw cut.raw {time v(a) v(b)} $known_rows real 3] {v(a)}
} -returnCodes error -match glob -result {*cut.raw: 8 values where 9 were announced, the file is cut short}

test raw-4 {complex data} -body {
    read_raw [write_raw complex.raw {time v(a) v(b)} $known_rows complex] {v(a)}
} -returnCodes error -match glob -result {*complex.raw: flags "complex", only real data is read}

test raw-5 {ASCII raw file} -body {
    read_raw [makeFile "Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n" ascii.raw] {}
} -returnCodes error -match glob -result {*ascii.raw: ASCII raw file, a binary one is expected}

test raw-6 {garbled variable line} -body {
    set path [write_raw garbled.raw {time v(a)} {{0 1}}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map [list "\t1\tv(a)\tvoltage" "1 v(a)"] $data]
    close $channel
    read_raw $path {v(a)}
} -returnCodes error -match glob -result {*garbled.raw header line 9: garbled variable line "1 v(a)"}

test raw-7 {empty, headless and missing files} -body {
    set path [file join [temporaryDirectory] empty.raw]
    close [open $path w]
    list [catch {read_raw $path {}} empty] $empty \
        [catch {read_raw [makeFile {Title: t} headless.raw] {}} headless] $headless \
        [catch {read_raw [file join [temporaryDirectory] none.raw] {}}]
} -match glob -result {1 {*empty.raw: empty file} 1 {*headless.raw: no Binary: line, the header is garbled or cut short} 1}

test raw-8 {a value that is not a number} -body {
    read_raw [write_raw nan.raw {time v(a)} {{0 1} {1e-9 NaN}}] {v(a)}
} -returnCodes error -match glob -result {*nan.raw: vector v(a) holds values that are not finite}

test raw-9 {ngspice's own binary raw file of a ramped divider} -body {
    set folder [makeDirectory divider]
    file copy -force [file join $cases divider.sp] $folder
    exec sh -c "cd $folder && ngspice -b divider.sp > divider.log 2>&1"
    set record [read_raw [file join $folder divider.raw] {v(mid) v(in)}]
    list [lindex [dict get $record time] end] [format %.6f [lindex [dict get $record v(mid)] end]] \
        [expr {[llength [dict get $record v(in)]] == [llength [dict get $record time]]}]
} -result {1e-6 1.000000 1}

cleanupTests
