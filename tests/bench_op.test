package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches op.sp]
set tolerances {iq_ua 0.01 vocm_err_mv 0.01 vddp_v 1e-4 icm_ua 0.01}

# hand figures of a stand-in: a divider rtop over rbottom from vdd to vss in the core,
# outputs at vcm + outp and vcm + outn, zp held at zp, R1 = 20k and R2 = 200k
proc by_hand {vdd vicm vcm rtop rbottom outp outn zp} {
    dict create \
        iq_ua [expr {($vdd / ($rtop + $rbottom) + 5e-6) * 1e6}] \
        vocm_err_mv [expr {($outp + $outn) / 2 * 1e3}] \
        vddp_v [expr {$vdd * $rbottom / ($rtop + $rbottom)}] \
        icm_ua [expr {(($zp - $vicm) / 20e3 + ($zp - ($vcm + $outn)) / 200e3) * 1e6}]
}

# printed figures that differ from the hand figures by more than their tolerance
proc mismatches {figures wanted} {
    global tolerances
    set found {}
    dict for {name value} $wanted {
        set printed [figure $figures $name]
        if {abs($printed - $value) > [dict get $tolerances $name]} {
            lappend found "$name = $printed, expected $value"
        }
    }
    return $found
}

test bench-op-above {outputs 40 mV above vcm read +40 mV, iq 105 uA, vddp 1.0 V and icm 22.3 uA} -body {
    set figures [run_deck $deck [file join $cases op_above.sp] [scratch op_above]]
    mismatches $figures [by_hand 1.5 0.75 0.75 5e3 10e3 0.14 -0.06 1.15]
} -result {}

test bench-op-below {outputs 25 mV below vcm read -25 mV, iq 130 uA, vddp 0.75 V and icm 25.375 uA} -body {
    set figures [run_deck $deck [file join $cases op_below.sp] [scratch op_below]]
    mismatches $figures [by_hand 1.5 0.75 0.75 6e3 6e3 0.075 -0.125 1.2]
} -result {}

test bench-op-supply {at vdd 1.2 V the stand-in reads iq 85 uA, vddp 0.8 V and icm 30.55 uA} -body {
    set figures [run_deck $deck [file join $cases op_above.sp] [scratch op_supply] 1.2]
    mismatches $figures [by_hand 1.2 0.6 0.6 5e3 10e3 0.14 -0.06 1.15]
} -result {}

test bench-op-vcm {with vcm at 0.65 V and the inputs at 0.75 V the error is taken from vcm and reads +40 mV} -body {
    set moved [file join [scratch op_vcm] op.sp]
    set text [string map {{.param vicm={vdd/2} vcm={vdd/2}} {.param vicm={vdd/2} vcm=0.65}} [slurp $deck]]
    if {[string first vcm=0.65 $text] < 0} {
        error "no .param line for vcm in $deck"
    }
    spit $moved $text
    set figures [run_deck $moved [file join $cases op_above.sp] [scratch op_vcm_run]]
    mismatches $figures [by_hand 1.5 0.75 0.65 5e3 10e3 0.14 -0.06 1.15]
} -result {}

test bench-op-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases op_missing.sp] [scratch op_missing]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-op-garbled {a garbled deck fails the run} -body {
    set garbled [file join [scratch op_garbled] op.sp]
    spit $garbled [string map {{vdd vss trim} {vdd trim}} [slurp $deck]]
    run_deck $garbled [file join $cases op_above.sp] [scratch op_garbled_run]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-op-cut {a deck that prints no figure gives none} -body {
    set cut [file join [scratch op_cut] op.sp]
    spit $cut [regsub -line {^print .*$} [slurp $deck] {}]
    figure [run_deck $cut [file join $cases op_above.sp] [scratch op_cut_run]] iq_ua
} -returnCodes error -match glob -result {no figure iq_ua*}

cleanupTests
