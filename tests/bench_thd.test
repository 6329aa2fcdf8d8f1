package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches thd.sp]

# the drive is scaled by the small-signal gain, 10 for every stand-in but thd_gain9,
# so the peak of vd is 75 mV
set peak 0.075

# the cubic stand-in with its coefficient k in place of 2
proc cubic {name k} {
    global cases
    set path [file join [scratch thd_cells_$name] cells.sp]
    spit $path [string map [list {.param k=2} ".param k=$k"] [slurp [file join $cases thd_cubic.sp]]]
    return $path
}

# sin^3 = (3 sin - sin 3) / 4, so the fundamental grows by 3/4 k vd^2
proc cubic_swing {k} {
    global peak
    expr {2 * 10 * ($peak + 3 * $k * $peak ** 3 / 4)}
}

# k that takes the swing the fraction given away from 1.5 Vpp
proc cubic_k {fraction} {
    global peak
    expr {$fraction / (0.75 * $peak ** 2)}
}

test bench-thd-cubic {gain 10 on vd + 2 vd^3 reads -51.09 dB and 1.5127 Vpp} -body {
    set figures [run_deck $deck [file join $cases thd_cubic.sp] [scratch thd_cubic]]
    set third [expr {2 * $peak ** 3 / 4}]
    set fundamental [expr {$peak + 3 * $third}]
    mismatches \
        thd_db [figure $figures thd_db] [expr {20 * log10($third / $fundamental)}] 0.05 \
        swing_vpp [figure $figures swing_vpp] [cubic_swing 2] 0.0005 \
        gain_10k_vv [figure $figures gain_10k_vv] 10 0.0001
} -result {}

test bench-thd-gain9 {a gain of 9 is driven to 1.5 Vpp, not 1.35 Vpp} -body {
    set figures [run_deck $deck [file join $cases thd_gain9.sp] [scratch thd_gain9]]
    mismatches \
        swing_vpp [figure $figures swing_vpp] 1.5 0.0005 \
        gain_10k_vv [figure $figures gain_10k_vv] 9 0.0001
} -result {}

# a swing just inside 1 % of 1.5 Vpp, above and below, gives thd_db
foreach {name fraction} {above 0.0095 below -0.0095} {
    test bench-thd-inside-$name "a swing [expr {100 * $fraction}] % from 1.5 Vpp reads thd_db" -body {
        set k [cubic_k $fraction]
        set figures [run_deck $deck [cubic inside_$name $k] [scratch thd_inside_$name]]
        list [mismatches swing_vpp [figure $figures swing_vpp] [cubic_swing $k] 0.0005] [dict exists $figures thd_db]
    } -result {{} 1}
}

# and just past it fails the run
foreach {name fraction} {above 0.0105 below -0.0105} {
    test bench-thd-past-$name "a swing [expr {100 * $fraction}] % from 1.5 Vpp fails the run" -body {
        run_deck $deck [cubic past_$name [cubic_k $fraction]] [scratch thd_past_$name]
    } -returnCodes error -match glob -result {ngspice failed: Error: swing_vpp is *, more than 1 % away from 1.5 Vpp}
}

foreach {name description} {
    even {a squared term on both outputs cancels in outp - outn and reads below -80 dB and 1.5 Vpp}
    linear {a linear gain of 10 reads below -80 dB and 1.5 Vpp}
} {
    test bench-thd-$name $description -body {
        set figures [run_deck $deck [file join $cases thd_$name.sp] [scratch thd_$name]]
        set found [mismatches swing_vpp [figure $figures swing_vpp] [expr {2 * 10 * $peak}] 0.0005]
        if {[figure $figures thd_db] >= -80} {
            lappend found "thd_db = [figure $figures thd_db], not below -80"
        }
        return $found
    } -result {}
}

broken_bench_tests thd thd_linear.sp {{vdd vss trim} {vdd trim}} {thd_db swing_vpp} {print meas}

cleanupTests
