package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $cases supply_deck.sp]
set cells [file join $cases supply_cells.sp]

test helpers-deck-vdd {vdd = 1.2 reaches the simulation} -body {
    format %.3f [figure [run_deck $deck $cells [scratch supply_low] 1.2] supply]
} -result 1.200

test helpers-deck-default-vdd {the default vdd = 1.5 reaches the simulation} -body {
    format %.3f [figure [run_deck $deck $cells [scratch supply_default]] supply]
} -result 1.500

test helpers-deck-threads {ngspice runs one thread} -body {
    figure [run_deck $deck $cells [scratch supply_threads]] threads
} -result 1

test helpers-deck-shared-vdd {a vdd among other parameters on one line fails} -body {
    set shared [file join [scratch supply_shared] deck.sp]
    spit $shared [string map {{.param vdd=3.3} {.param vdd=3.3 iunit=2u}} [slurp $deck]]
    run_deck $shared $cells [scratch supply_shared_run]
} -returnCodes error -match glob -result {*sets vdd on a .param line with other parameters}

test helpers-deck-meas {a figure printed with padded spacing, as meas prints it, is read} -body {
    set padded [file join [scratch supply_meas] deck.sp]
    spit $padded [string map {.endc "dc vs 1 2 0.5\nmeas dc padded find v(m) at=1.5\n.endc"} [slurp $deck]]
    set folder [scratch supply_meas_run]
    set value [figure [run_deck $padded $cells $folder] padded]
    list [regexp -line {^padded {2,}= +\S+$} [slurp [file join $folder run.txt]]] [expr {$value == 1.5}]
} -result {1 1}

cleanupTests
