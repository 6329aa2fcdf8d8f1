package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches pair.sp]
set names {err_s_pct err_m_pct err_l_pct err_pm_pct}

proc near {value wanted} {
    expr {abs($value - $wanted) <= 0.01}
}

foreach side {a b} {
    test bench-pair-on-$side "2.00 % more current in [string toupper $side] reads 2.00 % at every size" -body {
        set figures [run_deck $deck [file join $cases pair_on_$side.sp] [scratch pair_on_$side]]
        lmap name $names {near [figure $figures $name] 2.0}
    } -result {1 1 1 1}
}

test bench-pair-mixed {unequal stand-ins read their own errors} -body {
    set figures [run_deck $deck [file join $cases pair_mixed.sp] [scratch pair_mixed]]
    lmap name $names wanted {0.5 1.5 0.0 0.0} {near [figure $figures $name] $wanted}
} -result {1 1 1 1}

# va - vb at equal currents: +3 and +0.5 mV where A needs more gate, -1.5 mV where B does,
# and -2 mV for the pmos A that needs 2 mV more below its source
test bench-pair-offset {threshold offsets of the stand-ins read with their signs} -body {
    set figures [run_deck $deck [file join $cases pair_offset.sp] [scratch pair_offset]]
    lmap name {vos_s_mv vos_m_mv vos_l_mv vos_pm_mv} wanted {3.0 -1.5 0.5 -2.0} {
        expr {abs([figure $figures $name] - $wanted) <= 0.001}
    }
} -result {1 1 1 1}

test bench-pair-offset-none {stand-ins without offset read 0 mV at every size, whatever their currents} -body {
    set figures [run_deck $deck [file join $cases pair_mixed.sp] [scratch pair_offset_none]]
    list [expr {abs([figure $figures vos_l_mv]) <= 0.001}] [expr {abs([figure $figures vos_pm_mv]) <= 0.001}]
} -result {1 1}

test bench-pair-missing {a missing cell fails the run} -body {
    run_deck $deck [file join $cases pair_missing.sp] [scratch pair_missing]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-pair-garbled {a garbled deck fails the run} -body {
    set garbled [file join [scratch pair_garbled] pair.sp]
    spit $garbled [string map {{vgate g 0} {vgate g}} [slurp $deck]]
    run_deck $garbled [file join $cases pair_on_a.sp] [scratch pair_garbled_run]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-pair-cut {a deck that prints no figure gives none} -body {
    set cut [file join [scratch pair_cut] pair.sp]
    spit $cut [regsub -line {^print .*$} [slurp $deck] {}]
    figure [run_deck $cut [file join $cases pair_on_a.sp] [scratch pair_cut_run]] err_s_pct
} -returnCodes error -match glob -result {no figure err_s_pct*}

cleanupTests
