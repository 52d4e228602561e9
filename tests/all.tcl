# ----------------------------------------------------------------------------
# all.tcl -- runs every tcltest file under tests/
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1

# exit status
# runAllTests does not set the exit code, so failures are counted from the
# summary it prints. tcltest appends to its output file, so the log of an
# earlier run is deleted first to keep its summary out of the count.
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tcltest]
file mkdir $scratch
configure -tmpdir $scratch
set log [file join $scratch all_tests.log]
file delete -force $log
configure -outfile $log
runAllTests
set handle [open $log]
set text [read $handle]
close $handle
puts -nonewline $text

set failed 0
foreach {- count} [regexp -all -inline {Failed\s+(\d+)} $text] { incr failed $count }
if {![regexp {Total\s+\d+} $text]} {
    puts "error: no test summary was printed"
    exit 1
}
exit [expr {$failed > 0}]
