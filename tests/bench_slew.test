package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches slew.sp]

# the stand-in core: 0.4 mS from zp - zn into 1 pF and 1 G, the current held to charge
# and discharge, outp - outn the capacitor voltage, the outputs 50 mV below vcm = 0.75 V
proc slew_mismatches {figures charge discharge} {
    set rising [expr {$charge / 1e-12 / 1e6}]
    set falling [expr {$discharge / 1e-12 / 1e6}]
    set slowest [expr {min($rising, $falling)}]

    # the gain-1 network feeds back half of outp - outn, against an open-loop gain of 400k
    set loop [expr {0.4e-3 * 1e9 / 2}]
    set step [expr {$loop / (1 + $loop)}]

    mismatches \
        rising [figure $figures rising] $rising [expr {0.02 * $rising}] \
        falling [figure $figures falling] $falling [expr {0.02 * $falling}] \
        sr_v_us [figure $figures sr_v_us] $slowest [expr {0.02 * $slowest}] \
        step [figure $figures step] $step 1e-4 \
        vocm_v [figure $figures vocm_v] 0.70 1e-4 \
        vocm_pulse_v [figure $figures vocm_pulse_v] 0.70 1e-4
}

test bench-slew-rising {3 V/us rising and 1.5 V/us falling read 1.5 V/us, a 1 V step and outputs at 0.70 V} -body {
    set figures [run_deck $deck [file join $cases slew_rising.sp] [scratch slew_rising]]
    slew_mismatches $figures 3e-6 1.5e-6
} -result {}

test bench-slew-falling {1.5 V/us rising and 3 V/us falling read 1.5 V/us, a 1 V step and outputs at 0.70 V} -body {
    set figures [run_deck $deck [file join $cases slew_falling.sp] [scratch slew_falling]]
    slew_mismatches $figures 1.5e-6 3e-6
} -result {}

broken_bench_tests slew slew_rising.sp {{vdd vss trim} {vdd trim}} {vocm_v rising falling sr_v_us vocm_pulse_v step} {print meas}

cleanupTests
