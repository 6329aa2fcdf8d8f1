package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches gain.sp]

# outp - outn = 500 (zp - zn), so the closed loop gives 10 / (1 + 11 / 500)
test bench-gain-linear {an open-loop gain of 500 reads 53.98 dB and a closed-loop gain of 9.785} -body {
    set figures [run_deck $deck [file join $cases gain_linear.sp] [scratch gain_linear]]
    mismatches \
        gain_cl_db [figure $figures gain_cl_db] [expr {20 * log10(500)}] 0.001 \
        gain_cl_vv [figure $figures gain_cl_vv] [expr {10 / (1 + 11 / 500.0)}] 0.0001
} -result {}

broken_bench_tests gain gain_linear.sp {{vdd vss trim} {vdd trim}} {gain_cl_db gain_cl_vv} print

cleanupTests
