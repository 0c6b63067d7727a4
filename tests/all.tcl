# Tcl test runner
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Note failures across files, since runAllTests keeps no exit status
set ::all_tests_failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::all_tests_failed 1
    }
}
tcltest::runAllTests
if {$::all_tests_failed} {
    puts "all.tcl: some tests failed"
    exit 1
}
