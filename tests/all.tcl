# Measurement tests

package require tcltest 2
namespace import ::tcltest::*

# Keep the counts that the last cleanup saw, before tcltest resets them
set counts {Passed 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [list Passed $numTests(Passed) Failed $numTests(Failed)]
}

# Run every test file beside this one in this interpreter
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e
runAllTests

# Print the closing line that CI reads
set passed [dict get $counts Passed]
set failed [dict get $counts Failed]
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
