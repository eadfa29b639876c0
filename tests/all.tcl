# Runs every tests/*.test file and ends on a line of counts.
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sram9t_tests_[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose e

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
set passed [expr {$tcltest::numTests(Passed)}]
set failed [expr {$tcltest::numTests(Failed)}]
cleanupTests 1
puts "$passed passed, $failed failed"
file delete -force $scratch
exit [expr {$failed > 0}]
