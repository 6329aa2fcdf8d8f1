package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches noise.sp]

# 4kTR in nV per root hertz at ngspice's default 27 C
proc thermal_nv {resistor} {
    expr {sqrt(4 * 1.380649e-23 * 300.15 * $resistor) * 1e9}
}

test bench-noise-input {10k in series with inp reads its own 12.87 nV/rtHz} -body {
    set figures [run_deck $deck [file join $cases noise_input.sp] [scratch noise_input]]
    set density [thermal_nv 10e3]
    mismatches vn_1mhz_nv [figure $figures vn_1mhz_nv] $density [expr {0.02 * $density}]
} -result {}

# the 10 pF loads filter the noise and the signal alike
test bench-noise-output {5k in series with each output of a gain of 4 reads 3.22 nV/rtHz} -body {
    set figures [run_deck $deck [file join $cases noise_output.sp] [scratch noise_output]]
    set density [expr {sqrt(2) * [thermal_nv 5e3] / 4}]
    mismatches vn_1mhz_nv [figure $figures vn_1mhz_nv] $density [expr {0.02 * $density}]
} -result {}

broken_bench_tests noise noise_input.sp {{vdd vss trim} {vdd trim}} vn_1mhz_nv print

cleanupTests
