#!/usr/bin/env tclsh
# Measure tests

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -singleproc 1
file mkdir [file join [pwd] build tests]

# Keep the totals that runAllTests reports last
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed_total $numTests(Passed)
    set ::failed_total $numTests(Failed)
}
set passed_total 0
set failed_total 0
runAllTests
puts "$passed_total passed, $failed_total failed"
exit [expr {$failed_total > 0 || $passed_total == 0}]
