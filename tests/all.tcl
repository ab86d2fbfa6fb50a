package require tcltest 2.5
namespace import ::tcltest::*

configure -tmpdir /tmp

# cleanupTests clears the counts, so the hook keeps a running total. A skipped test counts as
# failed, because a test that can't run is no pass.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed [expr {$numTests(Failed) + $numTests(Skipped)}]
}

# A test file that stops with an error counts as one failure.
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] test_*.tcl]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file error: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
