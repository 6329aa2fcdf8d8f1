# tclsh tests/all.tcl: every *.test file; names listed in tests/misses are reported, not failed

package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build test]
set report [file join $root build test tcltest.txt]
file delete $report

tcltest::configure -testdir $here -tmpdir [file join $root build test] -singleproc 1 -outfile $report {*}$argv
tcltest::runAllTests

set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline $text

set misses {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+)} $line - name] && ![string match #* $name]} {
        lappend misses $name
    }
}
close $channel

set failed [lsort -unique [regexp -all -inline -line {^==== \S+ FAILED$} $text]]
set failed [lmap line $failed {lindex $line 1}]
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped count]} {
    puts "tests: tcltest printed no totals"
    exit 1
}
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set listed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
if {[llength $listed]} {
    puts "tests: listed misses that failed: [join $listed {, }]"
}
foreach name $misses {
    if {$name ni $failed} {
        puts "tests: listed miss $name passed or did not run"
    }
}
puts "tests: $passed passed, [llength $unlisted] failed, [llength $listed] listed misses, $skipped skipped"
# no test uses constraints, so a skipped test means one could not run
if {$skipped > 0} {
    puts "tests: $skipped tests were skipped, which counts as a failure"
}
exit [expr {[llength $unlisted] > 0 || $count != [llength $failed] || $total == 0 || $skipped > 0}]
