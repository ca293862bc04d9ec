# Nutcap tests (tcltest).  Run from the project's root:  tclsh tests/all.tcl
# Sources every tests/*.test in this interpreter and ends with the line
# 'N passed, N failed'; exits 1 if any test failed or was skipped.
#
# Listed misses (Nutcap architecture, "What counts": a test case that fails
# stays in, as a listed miss that does not fail CI): a test whose name NAME
# stands in signoff/pending as `nutcap:miss:NAME` still runs; if it fails it
# is counted and printed as a listed miss, not as a failure; if it passes,
# or never runs, the run fails (its row must go).
package require tcltest 2
namespace import ::tcltest::*
set ::nutcap_root [file dirname [file dirname [file normalize [info script]]]]
cd $::nutcap_root
file mkdir build/tests
set outfile [file join $::nutcap_root build/tests/all.out]
file delete $outfile
configure -verbose {body error pass} -testdir [file join $::nutcap_root tests] -outfile $outfile

set listed {}
set f [open signoff/pending]
foreach line [split [read $f] \n] {
    if {[regexp {^nutcap:miss:(\S+)} $line -> name]} { lappend listed $name }
}
close $f

# NUTCAP_FAILFAST=1 (set by tests/mutants/run.sh only: a planted mistake is
# caught by its first failure): stop after the first file in which a test
# that is not a listed miss failed, and exit 1.
proc failed_names {outfile} {
    flush [outputChannel]
    set f [open $outfile]; set out [read $f]; close $f
    return [lmap {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {set name}]
}
# NUTCAP_FIRST (tests/mutants/run.sh): test files to run before the others,
# in that order; every file still runs unless NUTCAP_FAILFAST stops the run.
set files [lsort [glob -directory [configure -testdir] *.test]]
if {[info exists ::env(NUTCAP_FIRST)]} {
    set first {}
    foreach name $::env(NUTCAP_FIRST) {
        set path [file join [configure -testdir] $name]
        if {$path in $files && $path ni $first} { lappend first $path }
    }
    set files [concat $first [lmap x $files {expr {$x in $first ? [continue] : $x}}]]
}
foreach ::nutcap_file $files {
    source $::nutcap_file
    if {[info exists ::env(NUTCAP_FAILFAST)] && $::env(NUTCAP_FAILFAST) eq "1"} {
        set real [lmap n [failed_names $outfile] {expr {$n in $listed ? [continue] : $n}}]
        if {[llength $real]} {
            puts "failed in [file tail $::nutcap_file]: [join [lsort -unique $real] {, }]; stopped there (NUTCAP_FAILFAST)"
            puts "$::tcltest::numTests(Passed) passed, [llength [lsort -unique $real]] failed"
            exit 1
        }
    }
}
set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set skipwhy [array names ::tcltest::skippedBecause]
cleanupTests

# What tcltest wrote: every line but the PASSED ones goes to the terminal;
# the names of the tests that passed and failed are read back from it.
set f [open $outfile]; set out [read $f]; close $f
set ran {}; set fails {}
foreach line [split $out \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} { lappend ran $name; continue }
    if {[regexp {^==== (\S+) FAILED$} $line -> name]} { lappend ran $name; lappend fails $name }
    puts $line
}
puts "tests: $total run"
set misses 0
foreach name $listed {
    if {$name in $fails} {
        puts "listed miss: $name (signoff/pending nutcap:miss:$name)"
        incr misses; incr failed -1
    } elseif {$name in $ran} {
        puts "listed as a miss but passes: $name; remove nutcap:miss:$name from signoff/pending"
        incr failed
    } else {
        puts "listed as a miss but never ran: $name (signoff/pending nutcap:miss:$name)"
        incr failed
    }
}
# No test is meant to be skipped: a skipped test could not run, and that fails.
if {$skipped > 0} {
    puts "skipped: $skipped ([join $skipwhy {, }]); a test that cannot run is a failure"
    incr failed $skipped
}
if {$misses > 0} { puts "$misses listed misses (not counted as failures)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
