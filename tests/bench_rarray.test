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

test bench-rarray-signed {both ratio errors with their signs, -0.5 % and 0 %, then +0.3 % and +0.7 %} -body {
    set low [run_deck $deck [file join $cases rarray_low.sp] [scratch rarray_signed_low]]
    set high [run_deck $deck [file join $cases rarray_unequal.sp] [scratch rarray_signed_high]]
    lmap size {s m l} {
        list [near [figure $low r2r1_${size}_pct] -0.5] [near [figure $low r10r20_${size}_pct] 0.0] \
            [near [figure $high r2r1_${size}_pct] 0.3] [near [figure $high r10r20_${size}_pct] 0.7]
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1}}

test bench-rarray-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases rarray_missing.sp] [scratch rarray_missing]
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
