# the project's own LU.b and wide-metal spacing measurement on the drawn block
if {![info exists env(PYTHON_EXE)]} {
    puts stderr "rules: PYTHON_EXE is not set"
    exit 1
}
set gds build/gds/multivibrator.gds
if {[catch {exec $env(PYTHON_EXE) layout/rules.py $gds multivibrator 2>@1} output options]} {
    set status [lindex [dict get $options -errorcode] end]
    if {$status != 1} {
        puts stderr "rules: layout/rules.py could not run on $gds: $output"
        exit 1
    }
}
if {![regexp -line {^rules: ([0-9]+) violations$} $output -> count]} {
    puts stderr "rules: no count line from layout/rules.py"
    exit 1
}
puts $output
puts "violations = $count"
