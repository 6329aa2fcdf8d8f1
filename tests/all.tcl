# tclsh tests/all.tcl: every *.test file; the tests named in tests/misses must fail, and do not fail the run

package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build test]
set report [file join $root build test tcltest.txt]
file delete $report

tcltest::configure -testdir $here -tmpdir [file join $root build test] -singleproc 1 -outfile $report {*}$argv

# the checks below read the names of the tests that passed and failed
tcltest::configure -verbose [concat [tcltest::configure -verbose] pass skip error]
tcltest::runAllTests

# tcltest leaves the end of the report in its buffer
flush [tcltest::outputChannel]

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

if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped failed]} {
    puts "tests: tcltest printed no totals"
    exit 1
}
set passes [lmap {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text] {set name}]
set fails [lsort -unique [lmap {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]]
set problems {}

# files that errored while loading, or that tcltest never sourced
foreach line [regexp -all -inline -line {^Test file error: .*$} $text] {
    lappend problems "tests: $line"
}
if {[regexp {Test files exiting with errors:(.*)} $text - tail]} {
    set broken [lmap {- name} [regexp -all -inline -line {^\s+(\S+)$} $tail] {set name}]
    lappend problems "tests: test files that errored while loading: [join $broken {, }]"
}
set files [glob -nocomplain -directory $here *.test]
if {![regexp -line {^Sourced (\d+) Test Files\.$} $text - sourced]} {
    lappend problems "tests: tcltest printed no count of sourced test files"
} elseif {$sourced != [llength $files]} {
    lappend problems "tests: tcltest sourced $sourced of [llength $files] test files"
}

# tcltest's counts against the names it printed
if {$passed != [llength $passes]} {
    lappend problems "tests: tcltest counted $passed passed tests but named [llength $passes]"
}
if {$failed != [llength $fails]} {
    lappend problems "tests: tcltest counted $failed failed tests but named [llength $fails]"
}

# listed misses
set unlisted [lmap name $fails {expr {$name in $misses ? [continue] : $name}}]
set listed [lmap name $fails {expr {$name in $misses ? $name : [continue]}}]
if {[llength $listed]} {
    puts "tests: listed misses that failed: [join $listed {, }]"
}
foreach name $misses {
    if {$name in $passes} {
        lappend problems "tests: listed miss $name passed; take it off tests/misses"
    } elseif {$name ni $fails} {
        lappend problems "tests: listed miss $name did not run"
    }
}

# no test uses constraints, so a skipped test means one could not run
if {$skipped > 0} {
    lappend problems "tests: $skipped tests were skipped, which counts as a failure"
}
if {$total == 0} {
    lappend problems "tests: no test ran"
}

foreach line $problems {
    puts $line
}
puts "tests: $passed passed, [llength $unlisted] failed, [llength $listed] listed misses, $skipped skipped"
exit [expr {[llength $unlisted] > 0 || [llength $problems] > 0}]
