# ----------------------------------------------------------------------------
# all.tcl -- runs every tcltest file under tests/
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set testdir [file dirname [file normalize [info script]]]
configure -testdir $testdir -file *.test -singleproc 1

# tests written
# A file that stops while it loads defines fewer tests than it holds, and
# tcltest then counts only those it reached, so the count is taken from the
# text of every file.
set written 0
foreach path [glob -nocomplain -directory $testdir *.test] {
    set handle [open $path]
    set text [read $handle]
    close $handle
    incr written [llength [regexp -all -line -inline {^\s*test\s+\S+\s+\{} $text]]
}
if {$written == 0} {
    puts "error: no test is written under $testdir"
    exit 1
}

# run
# runAllTests does not set the exit code, so failures are counted from the
# summary it prints. tcltest appends to its output file, so the log of an
# earlier run is deleted first to keep its summary out of the count.
set scratch [file join [file dirname $testdir] build tcltest]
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

# verdict
set status 0
if {![regexp {all\.tcl:\s+Total\s+(\d+)} $text -> total]} {
    puts "error: no test summary was printed"
    exit 1
}
set failed 0
foreach {- count} [regexp -all -inline {Failed\s+(\d+)} $text] { incr failed $count }
if {$failed > 0} {
    set status 1
}
foreach {- broken} [regexp -all -line -inline {^Test file error: (.*)$} $text] {
    puts "error: a test file stopped while loading: $broken"
    set status 1
}
if {$total != $written} {
    puts "error: $written tests are written, $total ran"
    set status 1
}
exit $status
