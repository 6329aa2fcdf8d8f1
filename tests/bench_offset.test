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

# the two operating points of the sparse copy read the same
foreach {sign offset} {positive 3 negative -2} {
    test bench-offset-ops-$sign "with sweep=0 an input offset of $offset mV reads $offset mV and 7 V/V from two operating points" -body {
        set path [file join [scratch offset_ops_$sign] offset.sp]
        set text [slurp $deck]
        set ops [string map {{.param sweep=1} {.param sweep=0}} $text]
        if {$ops eq $text} {
            error "$deck has no .param sweep=1"
        }
        spit $path $ops
        set figures [run_deck $path [file join $cases offset_$sign.sp] [scratch offset_ops_${sign}_run]]
        mismatches \
            vos_mv [figure $figures vos_mv] $offset 0.01 \
            gain_vv [figure $figures gain_vv] 7 0.001
    } -result {}
}

broken_bench_tests offset offset_positive.sp {{vdd vss trim} {vdd trim}} {vos_mv gain_vv} print

cleanupTests
