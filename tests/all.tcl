# Tcl test runner
package require tcltest
set folder [file dirname [file normalize [info script]]]
tcltest::configure -testdir $folder -singleproc 1 {*}$argv

# Note failures, since tcltest keeps no exit status
set ::all_tests_failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::all_tests_failed 1
    }
}

# Source each test file, counting one that stops with an error
foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "all.tcl: [file tail $file] stopped with an error: $message"
        set ::all_tests_failed 1
    }
}
if {$::all_tests_failed} {
    puts "all.tcl: some tests failed"
    exit 1
}
puts "all.tcl: every test passed"
