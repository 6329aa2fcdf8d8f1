package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools agree.tcl]

# values.csv of a run, one line a value
proc values_file {name lines} {
    set path [file join [scratch agree_$name] values.csv]
    spit $path "row,where,value,unit,netlist\n[join $lines \n]\n"
    return $path
}

proc tolerances_file {name text} {
    set path [file join [scratch agree_tolerance_$name] tolerances.txt]
    spit $path $text
    return $path
}

set tolerances [tolerances_file plain "# test\ngain_db 0.05 dB\noffset_mv 0.01 mV\n*_pct 0.001 %\n"]

# the comparison's exit code and last line
proc agree_run {before after tolerances} {
    global root
    set rc [catch {exec tclsh [file join $root tools agree.tcl] $before $after $tolerances} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $rc [lindex $lines end]
}

test agree-inside {a value moved by 0.009 mV against 0.01 mV agrees, upwards and downwards} -body {
    set before [values_file inside_a {{offset_mv,tt_27,1.000,mV,layout} {offset_mv,ss_0,2.000,mV,layout}}]
    set after [values_file inside_b {{offset_mv,tt_27,1.009,mV,layout} {offset_mv,ss_0,1.991,mV,layout}}]
    agree_run $before $after $tolerances
} -result {0 {agree: 2 of 2 values agree within their tolerances}}

test agree-past-up {a value moved up by 0.011 mV against 0.01 mV fails} -body {
    set before [values_file up_a {{offset_mv,tt_27,1.000,mV,layout} {gain_db,tt_27,60,dB,layout}}]
    set after [values_file up_b {{offset_mv,tt_27,1.011,mV,layout} {gain_db,tt_27,60,dB,layout}}]
    agree_run $before $after $tolerances
} -result {1 {agree: 1 of 2 values agree within their tolerances}}

test agree-past-down {a value moved down by 0.011 mV against 0.01 mV fails, in the other order} -body {
    set before [values_file down_a {{offset_mv,tt_27,1.011,mV,layout} {gain_db,tt_27,60,dB,layout}}]
    set after [values_file down_b {{offset_mv,tt_27,1.000,mV,layout} {gain_db,tt_27,60,dB,layout}}]
    agree_run $before $after $tolerances
} -result {1 {agree: 1 of 2 values agree within their tolerances}}

test agree-places {two values at one place are compared in their order, not as one} -body {
    set before [values_file places_a {{offset_mv,"tt_27, 3sigma of 40 samples",-4.0,mV,layout} {offset_mv,"tt_27, 3sigma of 40 samples",3.9,mV,layout}}]
    set after [values_file places_b {{offset_mv,"tt_27, 3sigma of 40 samples",-4.0,mV,layout} {offset_mv,"tt_27, 3sigma of 40 samples",3.8,mV,layout}}]
    agree::compare [agree::values $before] [agree::values $after] [agree::tolerances $tolerances]
} -result {{{| row | where | before | after | moved | tolerance | |} |---|---|---|---|---|---|---| {| offset_mv | tt_27, 3sigma of 40 samples | -4 | -4 | 0 | 0.01 mV | agrees |} {| offset_mv | tt_27, 3sigma of 40 samples (2) | 3.9 | 3.8 | 0.1 | 0.01 mV | MOVED |}} 1}

test agree-pattern {a pattern's tolerance, the first that matches} -body {
    set before [values_file pattern_a {{pair_s_err_pct,tt_27,0.0100,%,layout}}]
    set after [values_file pattern_b {{pair_s_err_pct,tt_27,0.0115,%,layout}}]
    agree_run $before $after $tolerances
} -result {1 {agree: 0 of 1 values agree within their tolerances}}

test agree-only-before {a value that the second run lacks fails} -body {
    set before [values_file lacks_a {{gain_db,tt_27,60,dB,layout} {gain_db,ss_0,58,dB,layout}}]
    set after [values_file lacks_b {{gain_db,tt_27,60,dB,layout}}]
    lassign [agree::compare [agree::values $before] [agree::values $after] [agree::tolerances $tolerances]] lines misses
    list [lsearch -inline -glob $lines "*only*"] $misses
} -result {{| gain_db | ss_0 | | | | | only before |} 1}

test agree-only-after {a value that the first run lacks fails} -body {
    set before [values_file extra_a {{gain_db,tt_27,60,dB,layout}}]
    set after [values_file extra_b {{gain_db,tt_27,60,dB,layout} {gain_db,ss_0,58,dB,layout}}]
    agree_run $before $after $tolerances
} -result {1 {agree: 1 of 2 values agree within their tolerances}}

test agree-no-tolerance {a row with no tolerance fails} -body {
    set before [values_file untold_a {{pm_deg,tt_27,60,deg,layout}}]
    agree_run $before $before $tolerances
} -result {1 {agree: no tolerance for the row pm_deg}}

test agree-unit {a tolerance in another unit than the row's fails} -body {
    set before [values_file unit_a {{gain_db,tt_27,60,V/V,layout}}]
    agree_run $before $before $tolerances
} -result {1 {agree: the tolerance of gain_db is in dB, its values in V/V}}

test agree-garbled {a value that is no number fails} -body {
    set before [values_file garbled_a {{gain_db,tt_27,60x,dB,layout}}]
    agree_run $before $before $tolerances
} -match glob -result {1 {agree: *values.csv line 2 is not a row, a place, a number, a unit and a netlist: gain_db,tt_27,60x,dB,layout}}

test agree-header {a file without the header fails} -body {
    set path [file join [scratch agree_header] values.csv]
    spit $path "gain_db,tt_27,60,dB,layout\n"
    agree_run $path $path $tolerances
} -match glob -result {1 {agree: *values.csv does not start with the header row,where,value,unit,netlist}}

test agree-empty {a file with the header only fails} -body {
    set path [values_file empty {}]
    spit $path "row,where,value,unit,netlist\n"
    agree_run $path $path $tolerances
} -match glob -result {1 {agree: *values.csv holds no value}}

test agree-missing {a missing file fails} -body {
    agree_run [file join [scratch agree_none] values.csv] [file join [scratch agree_none] values.csv] $tolerances
} -match glob -result {1 {agree: no values at *values.csv}}

test agree-tolerance-garbled {a tolerance line without its unit fails} -body {
    set before [values_file told_a {{gain_db,tt_27,60,dB,layout}}]
    agree_run $before $before [tolerances_file garbled "gain_db 0.05\n"]
} -match glob -result {1 {agree: *tolerances.txt line 1 is not a row, a tolerance and a unit: gain_db 0.05}}

cleanupTests
