# all.tcl -- tclsh tests/all.tcl ?tcltest options?
# Runs every tests/*.test file, each in its own tclsh, and exits non-zero
# when any test fails (or a file cannot be run).  The last line is
#     N passed, N failed
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]]
configure {*}$argv

# tcltest's runAllTests sums the counts of the child processes
set ::tcltest::numTests(Total) 0
runAllTests
set failed  $::tcltest::numTests(Failed)
set passed  $::tcltest::numTests(Passed)
set bad_files [llength $::tcltest::failFiles]
puts "$passed passed, [expr {$failed + ($failed == 0 && $bad_files ? $bad_files : 0)}] failed"
exit [expr {($failed > 0 || $bad_files > 0) ? 1 : 0}]
