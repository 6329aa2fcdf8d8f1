package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches carray.sp]

proc near {value wanted} {
    expr {abs($value - $wanted) <= 0.01}
}

# a low reference reads (1 / 0.995 - 1), which is 0.50 % within the test's 0.01 %
foreach {case wanted} {
    small {0.5 0.5 0.5 0.5 0.5}
    large {0.5 0.5 0.5 0.5 0.5}
    unequal {0.3 0.3 0.7 0.3 0.7}
    unequal_swapped {0.7 0.7 0.7 0.7 0.7}
} {
    test bench-carray-$case "carray_$case reads $wanted %" -body {
        set figures [run_deck $deck [file join $cases carray_$case.sp] [scratch carray_$case]]
        lmap name {err_s_pct err_m_pct err_l_pct err_r2_pct err_r4_pct} value $wanted {near [figure $figures $name] $value}
    } -result {1 1 1 1 1}
}

test bench-carray-open {a missing capacitor reads a 100 % error, far past the limit} -body {
    set figures [run_deck $deck [file join $cases carray_open.sp] [scratch carray_open]]
    lmap name {err_s_pct err_m_pct err_r2_pct err_r4_pct} value {100.0 0.0 0.0 100.0} {near [figure $figures $name] $value}
} -result {1 1 1 1}

test bench-carray-signed {each capacitor's error per unit against the largest, with its sign} -body {
    set figures [run_deck $deck [file join $cases carray_signed.sp] [scratch carray_signed]]
    lmap name {c1_s_pct c2_m_pct c4_l_pct c2_l_pct c2_r2_pct c4_r4_pct c2_r4_pct} \
        wanted {-0.5988 -0.5988 -0.5988 -0.0998 -0.5988 -0.5988 -0.0998} {
        expr {abs([figure $figures $name] - $wanted) <= 0.0005}
    }
} -result {1 1 1 1 1 1 1}

test bench-carray-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases carray_missing.sp] [scratch carray_missing]
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
