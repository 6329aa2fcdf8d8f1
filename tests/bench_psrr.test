package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches psrr.sp]

# outp - outn = 6 vd + from_vdd vdd + from_vss vss, and both outputs move by
# common_vdd vdd + common_vss vss
proc psrr_mismatches {figures from_vdd from_vss common_vdd common_vss} {
    mismatches \
        psrr_vdd_db [figure $figures psrr_vdd_db] [expr {20 * log10(6 / $from_vdd)}] 0.1 \
        psrr_vss_db [figure $figures psrr_vss_db] [expr {20 * log10(6 / $from_vss)}] 0.1 \
        vocm_slope [figure $figures vocm_slope] $common_vdd 1e-4 \
        vocm_slope_vss [figure $figures vocm_slope_vss] $common_vss 1e-4
}

test bench-psrr-vdd {1e-3 vdd against 6 vd reads 75.56 dB, and 1e-6 vss reads 135.56 dB} -body {
    set figures [run_deck $deck [file join $cases psrr_vdd.sp] [scratch psrr_vdd]]
    psrr_mismatches $figures 1e-3 1e-6 0 0
} -result {}

test bench-psrr-vss {3e-3 vss against 6 vd reads 66.02 dB, 1e-6 vdd 135.56 dB, and 0.1 vss on both outputs a slope of 0.1} -body {
    set figures [run_deck $deck [file join $cases psrr_vss.sp] [scratch psrr_vss]]
    psrr_mismatches $figures 1e-6 3e-3 0 0.1
} -result {}

test bench-psrr-common {0.2 vdd on both outputs reads a slope of 0.2 and leaves 75.56 dB} -body {
    set figures [run_deck $deck [file join $cases psrr_common.sp] [scratch psrr_common]]
    psrr_mismatches $figures 1e-3 1e-6 0.2 0
} -result {}

broken_bench_tests psrr psrr_vdd.sp {{vdd vss trim} {vdd trim}} {psrr_vdd_db psrr_vss_db vocm_slope vocm_slope_vss} print

cleanupTests
