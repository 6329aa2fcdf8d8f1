package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches rnet.sp]
set names {r2r1_p_pct r2r1_n_pct r1_pct r20_pct r10q_pct r10b_pct rcm_pct rlarge_pct rc_pct cc_pct cbat_pct err_pct}

proc percent {ratio} {
    expr {100 * abs($ratio - 1)}
}

# every figure of a case against its hand value, 0 where none is given
proc misreadings {case wanted tolerance} {
    global deck cases names
    set figures [run_deck $deck [file join $cases rnet_$case.sp] [scratch rnet_$case]]
    set found {}
    foreach name $names {
        set hand [expr {[dict exists $wanted $name] ? [dict get $wanted $name] : 0.0}]
        lappend found {*}[mismatches $name [figure $figures $name] $hand $tolerance]
    }
    return $found
}

# a failed run, or an error far past the 1 % row
proc open_outcome {case} {
    global deck cases
    if {[catch {run_deck $deck [file join $cases rnet_$case.sp] [scratch rnet_$case]} message]} {
        return $message
    }
    set largest [figure $message err_pct]
    if {$largest > 10} {
        return "err_pct $largest, far above 1 %"
    }
    return "err_pct $largest"
}

test bench-rnet-exact {stand-ins at their ratios read every figure below 1e-6 %} -body {
    misreadings exact {} 1e-6
} -result {}

# each 10 R2 is held against ten times the mean of the two R2
foreach {side reading} {p r2r1_p_pct n r2r1_n_pct} {
    test bench-rnet-r2-$side "R2 at 203k on the $side side reads $reading 1.5, each 10 R2 0.744 and err_pct 1.5" -body {
        set ratio [percent [expr {203e3 / 20e3 / 10}]]
        set replica [percent [expr {2e6 / (10 * (203e3 + 200e3) / 2)}]]
        misreadings r2_$side [dict create $reading $ratio r10q_pct $replica r10b_pct $replica err_pct $ratio] 0.001
    } -result {}
}

test bench-rnet-r1-n {R1 at 19.7k on the n side reads r2r1_n_pct, r1_pct and err_pct 1.523} -body {
    set ratio [percent [expr {200e3 / 19.7e3 / 10}]]
    set sides [percent [expr {20e3 / 19.7e3}]]
    misreadings r1_n [dict create r2r1_n_pct $ratio r1_pct $sides err_pct [expr {max($ratio, $sides)}]] 0.001
} -result {}

test bench-rnet-r10b {the balance replica at 2.04 Meg reads r10b_pct 2 and leaves r10q_pct at 0} -body {
    set replica [percent [expr {2.04e6 / (10 * 200e3)}]]
    misreadings r10b [dict create r10b_pct $replica err_pct $replica] 0.001
} -result {}

test bench-rnet-r20-n {20 R1 of inn at 396k reads r20_pct 1.010} -body {
    set sense [percent [expr {400e3 / 396e3}]]
    misreadings r20_n [dict create r20_pct $sense err_pct $sense] 0.001
} -result {}

# the pairs read the current of a over that of b: Rb / Ra, but Ca / Cb
foreach {case reading element numerator denominator} {
    rcm rcm_pct {rcma at 504k} 500e3 504e3
    rlarge rlarge_pct {rlga at 506k} 500e3 506e3
    rc rc_pct {rca at 15.075k} 15e3 15.075e3
    cc cc_pct {cca at 3.535p} 3.535e-12 3.5e-12
    cbat cbat_pct {cba at 1.428p} 1.428e-12 1.4e-12
} {
    set hand [percent [expr {$numerator / $denominator}]]
    test bench-rnet-$case "$element reads $reading and err_pct [format %.4f $hand]" -body {
        misreadings $case [dict create $reading $hand err_pct $hand] 0.001
    } -result {}
}

# after a failed let the bench keeps the last good value, so a missing 20 R1 of
# inn prints r20_pct 0 beside its error line, and only the error fails the run
foreach {case element} {
    open {the R2 from zp to outn}
    open_sense {the 20 R1 of inn}
    open_cap {the capacitor cbb}
} {
    test bench-rnet-[string map {_ -} $case] "without $element the run fails or reads far above 1 %" -body {
        open_outcome $case
    } -match regexp -result {^(ngspice failed: .*|err_pct \S+, far above 1 %)$}
}

broken_bench_tests rnet rnet_exact.sp {{pb vss kc_amp_rnet} {pb kc_amp_rnet}} $names print

cleanupTests
