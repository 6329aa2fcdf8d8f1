package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches stb.sp]

source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

# the stand-ins' stages: 1k against C, and the output resistance against the bench's 10 pF
proc pole {capacitor {resistor 1e3}} {
    expr {1 / (6.283185307 * $resistor * $capacitor)}
}

proc output_pole {{resistor 1e3}} {
    pole 10e-12 $resistor
}

# outp - outn = 2 k v(stage), and the unity feedback senses zp - zn = outn - outp
proc loop_gain {k} {
    expr {2 * $k}
}

# the open-loop gain in the gain-10 network: each output resistance drives the
# stand-in's R2 of 200k into the far z node, so outp - outn = (gain R2 - Ro) / (R2 + Ro) (zp - zn)
proc loaded_db {gain {output 1e3}} {
    expr {20 * log10(abs(($gain * 200e3 - $output) / (200e3 + $output)))}
}

test bench-stb-two-pole {poles at 1 kHz and 1 MHz read 60 dB unloaded, 59.96 dB loaded, 49.1 deg and 0.785 MHz} -body {
    set folder [scratch stb_two_pole]
    run_deck $deck [file join $cases stb_two_pole.sp] $folder
    set gain [loop_gain 500]
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole [expr {1 / (6.283185307 * 1e6 * 1e3)}]] [output_pole]]
    set unity [expr {[unity_frequency $gain $poles] / 1e6}]
    mismatches \
        gain_db [printed $folder gain_db] [loaded_db $gain] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db $gain $poles 1] 0.01 \
        pm_deg [printed $folder pm_deg] [phase_margin $gain $poles] 1 \
        gbw_mhz [printed $folder gbw_mhz] $unity [expr {0.01 * $unity}]
} -result {}

test bench-stb-loaded {2k on zp and zn against the 1k outputs reads 56.48 dB at unity feedback, 59.96 dB in the gain-10 network, 58.7 deg and 0.577 MHz} -body {
    set folder [scratch stb_loaded]
    run_deck $deck [file join $cases stb_loaded.sp] $folder

    # the voltage injection alone would read the unloaded 60 dB
    set load [expr {1 / (1 / 1e3 + 1 / 2e3)}]
    set gain [expr {[loop_gain 500] * 2e3 / (1e3 + 2e3)}]
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole [expr {1 / (6.283185307 * 1e6 * 1e3)}]] [output_pole $load]]
    set unity [expr {[unity_frequency $gain $poles] / 1e6}]

    # the 2k at z lies on the reference of the loaded gain, so it does not change it
    mismatches \
        gain_db [printed $folder gain_db] [loaded_db [loop_gain 500]] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db $gain $poles 1] 0.01 \
        pm_deg [printed $folder pm_deg] [phase_margin $gain $poles] 1 \
        gbw_mhz [printed $folder gbw_mhz] $unity [expr {0.01 * $unity}]
} -result {}

test bench-stb-three-pole {poles at 1 kHz, 300 kHz and 300 kHz read a margin of -14.9 deg, not its wrap} -body {
    set folder [scratch stb_three_pole]
    run_deck $deck [file join $cases stb_three_pole.sp] $folder
    set gain [loop_gain 500]
    set second [expr {1 / (6.283185307 * 300e3 * 1e3)}]
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole $second] [pole $second] [output_pole]]
    set unity [expr {[unity_frequency $gain $poles] / 1e6}]
    mismatches \
        gain_db [printed $folder gain_db] [loaded_db $gain] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db $gain $poles 1] 0.01 \
        pm_deg [printed $folder pm_deg] [phase_margin $gain $poles] 1 \
        gbw_mhz [printed $folder gbw_mhz] $unity [expr {0.01 * $unity}]
} -result {}

test bench-stb-output {an output resistance of 220k reads 60 dB at unity feedback and 53.55 dB against R2} -body {
    set folder [scratch stb_output]
    run_deck $deck [file join $cases stb_output.sp] $folder
    set gain [loop_gain 500]
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole [expr {1 / (6.283185307 * 1e6 * 1e3)}]] [output_pole 220e3]]
    mismatches \
        gain_db [printed $folder gain_db] [loaded_db $gain 220e3] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db $gain $poles 1] 0.01
} -result {}

test bench-stb-low {a loop gain of 0.5 reads -6.02 dB, -6.15 dB loaded, and no margin or gbw} -body {
    set folder [scratch stb_low]
    lassign [run_loose $deck [file join $cases stb_low.sp] $folder] rc output
    set errors [other_errors $output {pm_deg gbw_mhz}]
    if {$rc || [llength $errors]} {
        error "ngspice failed: [lindex $errors 0]"
    }
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole [expr {1 / (6.283185307 * 1e6 * 1e3)}]] [output_pole]]
    set found [mismatches \
        gain_db [printed $folder gain_db] [loaded_db [loop_gain 0.25]] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db [loop_gain 0.25] $poles 1] 0.01]
    foreach name {pm_deg gbw_mhz} {
        foreach value [readings $folder $name] {
            lappend found "$name = $value"
        }
    }
    return $found
} -result {}

test bench-stb-swapped {swapped outputs read no margin above 45 deg} -body {
    set folder [scratch stb_swapped]
    lassign [run_loose $deck [file join $cases stb_swapped.sp] $folder] rc output
    set errors [other_errors $output {pm_deg gbw_mhz}]
    if {$rc || [llength $errors]} {
        error "ngspice failed: [lindex $errors 0]"
    }

    # the swap leaves the magnitudes as they were
    set poles [list [pole [expr {1 / (6.283185307 * 1e3 * 1e3)}]] [pole [expr {1 / (6.283185307 * 1e6 * 1e3)}]] [output_pole]]
    set found [mismatches \
        gain_db [printed $folder gain_db] [loaded_db [loop_gain 500]] 0.01 \
        gain_unloaded_db [printed $folder gain_unloaded_db] [loop_db [loop_gain 500] $poles 1] 0.01]
    foreach margin [readings $folder pm_deg] {
        if {$margin > 45} {
            lappend found "pm_deg = $margin"
        }
    }
    return $found
} -result {}

test bench-stb-garbled {a garbled deck fails the run} -body {
    set garbled [file join [scratch stb_garbled] stb.sp]
    spit $garbled [string map {{pb vss kc_amp_rnet} {pb kc_amp_rnet}} [slurp $deck]]
    run_deck $garbled [file join $cases stb_two_pole.sp] [scratch stb_garbled_run]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-stb-cut {a deck whose meas lines are cut gives no unloaded gain} -body {
    set cut [file join [scratch stb_cut] stb.sp]
    spit $cut [regsub -all -line {^meas .*$} [slurp $deck] {}]
    set folder [scratch stb_cut_run]
    run_deck $cut [file join $cases stb_two_pole.sp] $folder
    printed $folder gain_unloaded_db
} -returnCodes error -result {no figure gain_unloaded_db}

test bench-stb-cut-print {a deck whose print line is cut gives no loaded gain} -body {
    set folder [scratch stb_cut_print_run]
    run_deck [cut_deck $deck print stb_cut_print] [file join $cases stb_two_pole.sp] $folder
    printed $folder gain_db
} -returnCodes error -result {no figure gain_db}

cleanupTests
