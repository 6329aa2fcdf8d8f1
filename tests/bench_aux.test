package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches aux.sp]

source [file join $root tests loops.tcl]

# the times of the deck's tran measures, in seconds
proc measure_times {deck} {
    set times {}
    foreach {- name number unit} [regexp -all -inline -line {^meas tran (\w+) find \S+ at=([0-9.]+(?:e-?[0-9]+)?)([mun]?)$} [slurp $deck]] {
        dict set times $name [expr {$number * [dict get {{} 1 m 1e-3 u 1e-6 n 1e-9} $unit]}]
    }
    return $times
}

# hand loops of the aux stand-ins; a driver of transconductance gm and output resistance
# ro into a load r gives gm (ro || r), which both injections together measure
proc auxiliary_loop {cq} {
    set load [expr {1 / (1 / 100e3 + 1 / 1e6)}]
    list [expr {1e-3 * $load}] [list 10e3 [expr {1 / (6.283185307 * $load * $cq)}]]
}

proc balance_loop {} {
    set load [expr {1 / (1 / 100e3 + 1 / 10e3)}]
    list [expr {50 / 10e3 * $load}] [list 20e3 [expr {1 / (6.283185307 * $load * 20e-12)}]]
}

test bench-aux-loops {the auxiliary loop reads 39.17 dB and 65.5 deg, then the balance loop 33.15 dB and 52.7 deg} -body {
    set folder [scratch aux_loops]
    run_deck $deck [file join $cases aux_loops.sp] $folder
    lassign [auxiliary_loop 1e-12] aux_gain aux_poles
    lassign [balance_loop] balance_gain balance_poles
    mismatches \
        aux_dc_db [printed $folder aux_dc_db] [loop_db $aux_gain $aux_poles 10] 0.2 \
        balance_dc_db [printed $folder balance_dc_db] [loop_db $balance_gain $balance_poles 10] 0.2 \
        pm_deg [printed $folder pm_deg] [list [phase_margin $aux_gain $aux_poles] [phase_margin $balance_gain $balance_poles]] 1
} -result {}

test bench-aux-low {an auxiliary loop of 30.6 deg reads below 45 deg} -body {
    set folder [scratch aux_low]
    run_deck $deck [file join $cases aux_low.sp] $folder
    lassign [auxiliary_loop 7e-12] aux_gain aux_poles
    lassign [balance_loop] balance_gain balance_poles
    set margins [printed $folder pm_deg]
    concat \
        [mismatches pm_deg $margins [list [phase_margin $aux_gain $aux_poles] [phase_margin $balance_gain $balance_poles]] 1] \
        [expr {[lindex $margins 0] < 45 ? {} : "pm_deg = [lindex $margins 0], not below 45"}]
} -result {}

test bench-aux-positive {loops of positive feedback read no margin above 45 deg} -body {
    set folder [scratch aux_positive]
    lassign [run_loose $deck [file join $cases aux_positive.sp] $folder] rc output
    set errors [other_errors $output pm_deg]
    if {$rc || [llength $errors]} {
        error "ngspice failed: [lindex $errors 0]"
    }

    # the swap leaves the loop gains as they were
    lassign [auxiliary_loop 1e-12] aux_gain aux_poles
    lassign [balance_loop] balance_gain balance_poles
    set found [mismatches \
        aux_dc_db [printed $folder aux_dc_db] [loop_db $aux_gain $aux_poles 10] 0.2 \
        balance_dc_db [printed $folder balance_dc_db] [loop_db $balance_gain $balance_poles 10] 0.2]
    foreach margin [readings $folder pm_deg] {
        if {$margin > 45} {
            lappend found "pm_deg = $margin"
        }
    }
    return $found
} -result {}

test bench-aux-step {q moves 29.67 mV on the 100 mV common-mode step, and the outputs settle as their RC} -body {
    set folder [scratch aux_step]
    set figures [run_deck $deck [file join $cases aux_loops.sp] $folder]

    # q takes 0.3 mS of the common mode against its loop's 1 mS and 100k || 1 Meg
    set step [expr {0.3e-3 * 0.1 / (1e-3 + 1 / 100e3 + 1 / 1e6) * 1e3}]

    # the 10 ns ramp delays a first-order response by about half its length
    set start 1.005e-6
    set times [measure_times $deck]
    set settle {}
    foreach side {outp outn} capacitor {10e-9 20e-9} {
        set time [expr {1e3 * ($capacitor + 10e-12)}]
        set late [expr {exp(-([dict get $times ${side}_late] - $start) / $time)}]
        set end [expr {exp(-([dict get $times ${side}_end] - $start) / $time)}]
        lappend settle [expr {100 * abs($late - $end)}]
    }

    mismatches \
        q_step_mv [figure $figures q_step_mv] $step 0.01 \
        q_settle_mv [figure $figures q_settle_mv] 0 0.001 \
        outp_settle_mv [figure $figures outp_settle_mv] [lindex $settle 0] 0.02 \
        outn_settle_mv [figure $figures outn_settle_mv] [lindex $settle 1] 0.02
} -result {}

test bench-aux-garbled {a garbled deck fails the run} -body {
    set garbled [file join [scratch aux_garbled] aux.sp]
    spit $garbled [string map {{vdd vss trim} {vdd trim}} [slurp $deck]]
    run_deck $garbled [file join $cases aux_loops.sp] [scratch aux_garbled_run]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-aux-cut {a deck whose meas and print lines are cut gives no figure} -body {
    set cut [file join [scratch aux_cut] aux.sp]
    spit $cut [regsub -all -line {^(?:meas ac|print) .*$} [slurp $deck] {}]
    set folder [scratch aux_cut_run]
    run_deck $cut [file join $cases aux_loops.sp] $folder
    lmap name {aux_dc_db pm_deg balance_dc_db q_step_mv} {
        catch {printed $folder $name} message
        set message
    }
} -result {{no figure aux_dc_db} {no figure pm_deg} {no figure balance_dc_db} {no figure q_step_mv}}

cleanupTests
