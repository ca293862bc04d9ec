# Nutcap tests (tcltest).  Run from the project's root:  tclsh tests/all.tcl
# Sources every tests/*.test in this interpreter and ends with the line
# 'N passed, N failed'; exits 1 if any test failed or was skipped.
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body error} -testdir [file dirname [file normalize [info script]]]
set ::nutcap_root [file dirname [configure -testdir]]
cd $::nutcap_root

foreach f [lsort [glob -directory [configure -testdir] *.test]] {
    source $f
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "tests: $::tcltest::numTests(Total) run"
# No test is meant to be skipped: a skipped test could not run, and that fails.
if {$skipped > 0} {
    puts "skipped: $skipped ([join [array names ::tcltest::skippedBecause] {, }]); a test that cannot run is a failure"
    incr failed $skipped
}
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
