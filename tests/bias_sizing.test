package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root sizing kc_bias.tcl]

# the script's exit code and last line, its dictionary and report in a scratch folder
proc bias_sizing {name args} {
    global script
    set folder [scratch bias_sizing_$name]
    set rc [catch {exec tclsh $script -dict [file join $folder kc_bias.dict] -report [file join $folder report.md] \
        -study [file join $folder study] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $rc [lindex $lines end] $folder
}

# the predicted current at tt_27 from the table against the study's simulated one
test bias-sizing-current {the predicted current lies within 10 % of the study's at tt_27} -body {
    lassign [bias_sizing run] rc line
    if {![regexp {at ([0-9.]+) uA predicted, ([0-9.]+) uA simulated} $line - predicted simulated]} {
        error "no figures in: $line"
    }
    list $rc [expr {abs($predicted / $simulated - 1) < 0.1}]
} -result {0 1}

test bias-sizing-table {a missing device table stops the sizing} -body {
    lrange [bias_sizing table -table [file join [scratch bias_sizing_none] devices.tbl]] 0 1
} -match glob -result {1 {sizing: no device table at *devices.tbl}}

test bias-sizing-option {an unknown option stops the sizing} -body {
    lrange [bias_sizing option -k 5] 0 1
} -match glob -result {1 {sizing: unknown option -k*}}

cleanupTests
