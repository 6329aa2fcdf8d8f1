package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# make in the project's root with PDK_ROOT as given ("" unsets it): {rc lines}
proc make_with {kit args} {
    global root
    set environment [expr {$kit eq "" ? [list -u PDK_ROOT] : [list PDK_ROOT=$kit]}]
    set rc [catch {exec env {*}$environment make -C $root --no-print-directory {*}$args 2>@1} output]
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $rc $lines
}

set message {Makefile:* PDK_ROOT must name the folder that holds ihp-sg13g2 (with libs.tech/magic/ihp-sg13g2.magicrc); it is '*'.  Stop.}

test make-kit-unset {make with PDK_ROOT unset stops in one line before any cell} -body {
    lassign [make_with "" all] rc lines
    list $rc [llength $lines] [string match $message [lindex $lines 0]]
} -result {1 1 1}

test make-kit-elsewhere {make with PDK_ROOT on a folder without ihp-sg13g2 stops in one line} -body {
    set folder [scratch make_nokit]
    file mkdir [file join $folder nokit]
    lassign [make_with $folder all] rc lines
    list $rc [llength $lines] [string match $message [lindex $lines 0]]
} -result {1 1 1}

test make-kit-empty {make with an ihp-sg13g2 folder that holds no Magic set-up stops in one line} -body {
    set folder [scratch make_empty]
    file mkdir [file join $folder ihp-sg13g2 libs.tech magic]
    lassign [make_with $folder all] rc lines
    list $rc [llength $lines] [string match $message [lindex $lines 0]]
} -result {1 1 1}

test make-kit-given {make with the kit plans the build} -body {
    lindex [make_with $env(PDK_ROOT) -n all] 0
} -result 0

test make-kit-clean {make clean needs no kit} -body {
    make_with "" -n clean
} -result {0 {{rm -rf build}}}

cleanupTests
