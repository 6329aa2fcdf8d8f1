package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches rarray.sp]
set names {err_s_pct err_m_pct err_l_pct}

proc near {value wanted} {
    expr {abs($value - $wanted) <= 0.01}
}

foreach {case wanted} {
    first 0.5
    second 0.5
    low 0.5
    unequal 0.7
    unequal_swapped 0.7
} {
    test bench-rarray-$case "rarray_$case reads $wanted % at every size" -body {
        set figures [run_deck $deck [file join $cases rarray_$case.sp] [scratch rarray_$case]]
        lmap name $names {near [figure $figures $name] $wanted}
    } -result {1 1 1}
}

test bench-rarray-open {a missing resistor fails the run} -body {
    run_deck $deck [file join $cases rarray_open.sp] [scratch rarray_open]
} -returnCodes error -match regexp -result {ngspice failed|not a finite number}

test bench-rarray-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases rarray_missing.sp] [scratch rarray_missing]
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
