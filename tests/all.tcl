# Runs every tcltest file under tests/ and fails on any failed case
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tcltest.log]
file mkdir [file dirname $log]
configure -testdir $here -singleproc 1 -outfile $log
runAllTests
close [outputChannel]

set handle [open $log]
set text [read $handle]
close $handle
puts -nonewline $text

# the last summary is the one over every file
set found [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
if {[llength $found] == 0} {
    puts stderr "tcltest printed no summary"
    exit 1
}
lassign [lrange $found end-4 end] -> total passed skipped failed
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
