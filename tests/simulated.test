package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root sizing simulated.tcl]
set case [file join $cases simulated]

# a copy of the case's run folder with one file changed: {rc output text}
proc copy_run {name {file ""} {map {}}} {
    global case script
    set folder [scratch simulated_$name]
    file mkdir $folder
    file copy [file join $case spec] [file join $folder spec]
    if {$file ne ""} {
        set path [file join $folder spec $file]
        if {$map eq "delete"} {
            file delete $path
        } else {
            spit $path [string map $map [slurp $path]]
        }
    }
    set out [file join $folder simulated.txt]
    set rc [catch {exec tclsh $script $folder $out 2>@1} output]
    list $rc $output [expr {[file exists $out] ? [slurp $out] : ""}]
}

test simulated-figures {the tt_27 rows, both bounds of each Monte Carlo row and the logs' figures are copied} -body {
    lassign [copy_run whole] rc output text
    list $rc [lrange [split [string trim $text] \n] 1 end]
} -result {0 {{gain_db 59.8} {pm_deg 70.4} {iq_ua 94.9} {vocm_err_mv -2.31} {aux_pm_deg 87.9} {aux_pm_deg 77.1} {gbw_mhz 2.96} {thd_db -90.6} {slew_v_us 2.5} {noise_nv 64.3} {offset_mv -4.12} {offset_mv 4.52} {cmrr_mc_db 35.1} {cmrr_mc_db 89.7} {vddp_v 1.095e+00} {icm_ua 1.97e+01} {aux_dc_db 7.39e+00} {balance_dc_db 6.68e+01} {gain_unloaded_db 6.45e+01}}}

test simulated-row-missing {a row with no value at tt_27 fails} -body {
    lassign [copy_run row values.csv {"gain_db,tt_27,59.8" "gain_db,tt_0,59.8"}] rc output
    list $rc [string match "*has no value of gain_db at tt_27*" $output]
} -result {1 1}

test simulated-header {an unknown header fails} -body {
    lassign [copy_run header values.csv {row,where nothing,where}] rc output
    list $rc [string match "*unknown header*" $output]
} -result {1 1}

test simulated-word {a value that is no number fails} -body {
    lassign [copy_run word values.csv {iq_ua,tt_27,94.9 iq_ua,tt_27,lots}] rc output
    list $rc [string match "*gives iq_ua the value lots*" $output]
} -result {1 1}

test simulated-log-missing {a missing op log fails} -body {
    lassign [copy_run log op/tt_27/run.log delete] rc output
    list $rc [string match "*no file*run.log*" $output]
} -result {1 1}

test simulated-log-figure {a log that prints no number for a figure fails} -body {
    lassign [copy_run logfigure aux/tt_27/run.log {7.39e+00 none}] rc output
    list $rc [string match "*prints no number for aux_dc_db*" $output]
} -result {1 1}

test simulated-log-stb {a stb log without the loop gain at unity feedback fails} -body {
    lassign [copy_run stb stb/tt_27/run.log {gain_unloaded_db gain_other_db}] rc output
    list $rc [string match "*the stb log at tt_27 prints no number for gain_unloaded_db*" $output]
} -result {1 1}

cleanupTests
