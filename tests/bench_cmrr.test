package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches cmrr.sp]

# outp - outn = gain vd + leakage vc, with vc the input common mode
proc cmrr_by_hand {gain leakage} {
    expr {20 * log10($gain / abs($leakage))}
}

foreach {sign leakage} {positive 1e-3 negative -1e-3} {
    test bench-cmrr-$sign "a leakage of $leakage vc against 10 vd reads 80 dB" -body {
        set figures [run_deck $deck [file join $cases cmrr_$sign.sp] [scratch cmrr_$sign]]
        mismatches cmrr_db [figure $figures cmrr_db] [cmrr_by_hand 10 $leakage] 0.1
    } -result {}
}

test bench-cmrr-gain {a flat leakage of 2e-3 vc against 4 vd reads 66.02 dB} -body {
    set figures [run_deck $deck [file join $cases cmrr_gain.sp] [scratch cmrr_gain]]
    mismatches cmrr_db [figure $figures cmrr_db] [cmrr_by_hand 4 2e-3] 0.1
} -result {}

test bench-cmrr-sign {leakage of either sign reads the same} -body {
    set positive [figure [run_deck $deck [file join $cases cmrr_positive.sp] [scratch cmrr_sign_positive]] cmrr_db]
    set negative [figure [run_deck $deck [file join $cases cmrr_negative.sp] [scratch cmrr_sign_negative]] cmrr_db]
    mismatches cmrr_db $negative $positive 0.01
} -result {}

broken_bench_tests cmrr cmrr_positive.sp {{vdd vss trim} {vdd trim}} cmrr_db print

cleanupTests
