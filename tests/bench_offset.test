package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches offset.sp]

# outp - outn = 7 (vd + offset), so vd = -offset zeroes the output
foreach {sign offset} {positive 3 negative -2} {
    test bench-offset-$sign "an input offset of $offset mV at a gain of 7 reads $offset mV and 7 V/V" -body {
        set figures [run_deck $deck [file join $cases offset_$sign.sp] [scratch offset_$sign]]
        mismatches \
            vos_mv [figure $figures vos_mv] $offset 0.01 \
            gain_vv [figure $figures gain_vv] 7 0.001
    } -result {}
}

broken_bench_tests offset offset_positive.sp {{ibias vdd vss kc_amp} {ibias vdd kc_amp}} {vos_mv gain_vv} print

cleanupTests
