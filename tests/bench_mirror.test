package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches mirror.sp]
set names {err_s_pct err_m_pct err_l_pct}

proc near {value wanted} {
    expr {abs($value - $wanted) <= 0.01}
}

foreach {case wanted} {
    third 1.0
    first 1.0
    unequal 1.5
    unequal_swapped 1.5
    low 0.8
} {
    test bench-mirror-$case "mirror_$case reads $wanted % at every size" -body {
        set figures [run_deck $deck [file join $cases mirror_$case.sp] [scratch mirror_$case]]
        lmap name $names {near [figure $figures $name] $wanted}
    } -result {1 1 1}
}

test bench-mirror-signed {each output's error with its sign: 0, -0.8 % and +0.3 % at every size} -body {
    set figures [run_deck $deck [file join $cases mirror_low.sp] [scratch mirror_signed]]
    lmap size {s m l} {
        lmap output {2 3 4} wanted {0.0 -0.8 0.3} {near [figure $figures out${output}_${size}_pct] $wanted}
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test bench-mirror-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases mirror_missing.sp] [scratch mirror_missing]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-mirror-garbled {a garbled deck fails the run} -body {
    set garbled [file join [scratch mirror_garbled] mirror.sp]
    spit $garbled [string map {{vref_s r_s d1_s 0} {vref_s r_s}} [slurp $deck]]
    run_deck $garbled [file join $cases mirror_third.sp] [scratch mirror_garbled_run]
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
