package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches threein.sp]

# outp - outn = gain_p vp - gain_n vn for input signals vp and vn of 20 mV peak: the
# common case drives both, the single case vp alone, and the complementary case half
# of each in opposite phase
proc threein_by_hand {gain_p gain_n} {
    set common [expr {abs($gain_p - $gain_n)}]
    set single $gain_p
    set both [expr {($gain_p + $gain_n) / 2}]
    list \
        agree_pct [expr {abs($single - $both) / $both * 100}] \
        cm_rejection_db [expr {20 * log10($both / $common)}] \
        gain_vv $both
}

proc threein_mismatches {figures gain_p gain_n} {
    set arguments {}
    foreach {name value} [threein_by_hand $gain_p $gain_n] tolerance {0.002 0.05 0.001} {
        lappend arguments $name [figure $figures $name] $value $tolerance
    }
    mismatches {*}$arguments
}

# 10 vd + leakage vc gives gain_p = 10 + leakage / 2 and gain_n = 10 - leakage / 2
foreach {sign leakage} {positive 0.05 negative -0.05} {
    test bench-threein-$sign "a leakage of $leakage vc against 10 vd reads 0.25 %, 46.02 dB and 10 V/V" -body {
        set figures [run_deck $deck [file join $cases threein_$sign.sp] [scratch threein_$sign]]
        threein_mismatches $figures [expr {10 + $leakage / 2}] [expr {10 - $leakage / 2}]
    } -result {}
}

test bench-threein-asymmetric {inp at 10.2 and inn at 10 reads 0.990 %, 34.07 dB and 10.1 V/V} -body {
    set figures [run_deck $deck [file join $cases threein_asymmetric.sp] [scratch threein_asymmetric]]
    threein_mismatches $figures 10.2 10
} -result {}

broken_bench_tests threein threein_positive.sp {{vdd vss trim} {vdd trim}} {agree_pct cm_rejection_db gain_vv} {print meas}

cleanupTests
