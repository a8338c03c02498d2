# all.tcl -- tclsh tests/all.tcl ?tcltest options?
# Runs every tests/*.test file, each in its own tclsh, and exits non-zero
# when any test fails (or a file cannot be run).  The last line is
#     N passed, N failed
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

configure -testdir [file dirname [file normalize [info script]]]
configure {*}$argv

# tcltest sums the children's counts only into its printed summary: write
# it to a file, print it, and read the counts back from it
set out [gcg::build tests all.out]
file mkdir [file dirname $out]
# tcltest appends to its outfile: start from an empty one, so that an
# earlier run's failures are not read as this run's
file delete -force $out
configure -outfile $out
runAllTests
close [outputChannel]
set text [gcg::readfile $out]
puts -nonewline $text

set total ""
foreach line [split $text \n] {
    if {[regexp {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
        set total [list $t $p $s $f]
    }
}
set bad_files [regexp {Files with failing tests:|Test files exiting with errors:} $text]
if {$total eq ""} {
    puts "GCG-TEST-001 no summary line from runAllTests"
    puts "0 passed, 1 failed"
    exit 1
}
lassign $total t p s f
# nothing may be skipped: a skipped test counts as failed
set f [expr {$f + $s}]
if {$f == 0 && $bad_files} { set f 1 }
puts "$p passed, $f failed"
exit [expr {$f > 0 ? 1 : 0}]
