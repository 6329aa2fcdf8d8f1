package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# tests/all.tcl copied beside small test files and a misses list: {rc last-lines}

proc runner {name files misses} {
    global root
    set folder [file join [scratch runner_$name] tests]
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder
    dict for {file text} $files {
        spit [file join $folder $file] $text
    }
    spit [file join $folder misses] $misses
    set rc [catch {exec tclsh [file join $folder all.tcl] 2>@1} output]
    list $rc [lsearch -all -inline [split $output \n] tests:*]
}

set good {package require tcltest 2
namespace import tcltest::*
test good-one {} -body {expr {1 + 1}} -result 2
test good-miss {} -body {expr {1 + 1}} -result 3
cleanupTests
}

test runner-clean {a listed miss that fails is reported and does not fail the run} -body {
    runner clean [dict create good.test $good] "good-miss  reason\n"
} -result {0 {{tests: listed misses that failed: good-miss} {tests: 1 passed, 0 failed, 1 listed misses, 0 skipped}}}

test runner-file-error {a test file that errors while loading fails the run} -body {
    lassign [runner file_error [dict create good.test $good broken.test "error boom\n"] "good-miss  reason\n"] rc lines
    list $rc [lsearch -inline $lines {*errored while loading: broken.test}]
} -result {1 {tests: test files that errored while loading: broken.test}}

test runner-miss-not-run {a listed miss that did not run fails the run} -body {
    lassign [runner not_run [dict create good.test $good] "good-miss  reason\nno-such-test  reason\n"] rc lines
    list $rc [lsearch -inline $lines {*no-such-test*}]
} -result {1 {tests: listed miss no-such-test did not run}}

test runner-miss-passed {a listed miss that passes fails the run} -body {
    lassign [runner passed [dict create good.test $good] "good-miss  reason\ngood-one  reason\n"] rc lines
    list $rc [lsearch -inline $lines {*good-one*}]
} -result {1 {tests: listed miss good-one passed; take it off tests/misses}}

test runner-unlisted {a failing test that is not listed fails the run} -body {
    lindex [runner unlisted [dict create good.test $good] ""] 0
} -result 1

cleanupTests
