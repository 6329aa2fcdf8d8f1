package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches thd.sp]

# the peak of vd: 37.5 mV on each input, in opposite phase
set peak 0.075

test bench-thd-cubic {gain 10 on vd + 8 vd^3 reads -39.27 dB and 1.5506 Vpp} -body {
    set figures [run_deck $deck [file join $cases thd_cubic.sp] [scratch thd_cubic]]

    # sin^3 = (3 sin - sin 3) / 4
    set third [expr {8 * $peak ** 3 / 4}]
    set fundamental [expr {$peak + 3 * $third}]
    mismatches \
        thd_db [figure $figures thd_db] [expr {20 * log10($third / $fundamental)}] 0.5 \
        swing_vpp [figure $figures swing_vpp] [expr {2 * 10 * $fundamental}] 0.005
} -result {}

foreach {name description} {
    even {a squared term on both outputs cancels in outp - outn and reads below -80 dB and 1.5 Vpp}
    linear {a linear gain of 10 reads below -80 dB and 1.5 Vpp}
} {
    test bench-thd-$name $description -body {
        set figures [run_deck $deck [file join $cases thd_$name.sp] [scratch thd_$name]]
        set found [mismatches swing_vpp [figure $figures swing_vpp] [expr {2 * 10 * $peak}] 0.005]
        if {[figure $figures thd_db] >= -80} {
            lappend found "thd_db = [figure $figures thd_db], not below -80"
        }
        return $found
    } -result {}
}

broken_bench_tests thd thd_linear.sp {{ibias vdd vss kc_amp} {ibias vdd kc_amp}} {thd_db swing_vpp} {print meas}

cleanupTests
