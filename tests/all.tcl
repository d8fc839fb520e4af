package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tanseed-measure] {*}$argv

# runAllTests keeps the test files that stopped with an error in a local list,
# read here from its frame so that such a file fails the run as well
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 2 testFileFailures broken
    set ::failed [expr {$numTests(Failed) > 0 || [info exists broken]}]
}

tcltest::runAllTests
exit $::failed
