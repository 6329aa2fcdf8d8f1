package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root va model.tcl]

set figures_text "# a run's figures at tt_27\ngain_db 60\ngbw_mhz 2.6\npm_deg 53\niq_ua 95.6\nicm_ua 19.25\nvocm_err_mv 0\nvos_mv 0.5\naux_dc_db 6.0206\n"
set design [dict create vdd 1.5 vicm 0.75 vcm 0.75 ibias 5e-6 r1 20000 r2 200000 \
    points {pout_vdsat 0.14 nout_vdsat 0.18 inpair_vgs 0.64 inpair_vdsat 0.14 bias_vgs 0.74 bias_vdsat 0.18 bias_gmid 10 load_vgs 0.76}]

proc figures_file {name text} {
    set path [file join [scratch va_$name] simulated.txt]
    spit $path $text
    return $path
}

# a0 / ((1 + j f/fp1)(1 + j f/fp2)) at f: magnitude and phase in degrees
proc open_loop {a0 fp1 fp2 f} {
    set x1 [expr {double($f) / $fp1}]
    set x2 [expr {double($f) / $fp2}]
    list [expr {$a0 / hypot(1, $x1) / hypot(1, $x2)}] [expr {-(atan($x1) + atan($x2)) * 180 / acos(-1)}]
}

# by hand: the dominant pole takes nearly 90 deg, so tan(37 deg) = 2.6 MHz / fp2 puts
# fp2 near 3.45 MHz, and |A| = 1 puts fp1 near 2.6 kHz times hypot(1, 2.6 / 3.45)
test va-poles-hand {the poles cross unity at the unity-gain frequency with the margin given} -body {
    lassign [va::poles 1000 2.6e6 53] fp1 fp2
    lassign [open_loop 1000 $fp1 $fp2 2.6e6] magnitude phase
    list [expr {abs($magnitude - 1) < 1e-9}] [expr {abs($phase + 127) < 1e-9}] \
        [expr {abs($fp2 / 3.45e6 - 1) < 0.01}] [expr {abs($fp1 / (2.6e3 * hypot(1, 2.6 / 3.45)) - 1) < 0.01}]
} -result {1 1 1 1}

test va-poles-no-room {a margin of 180 deg leaves no second pole} -body {
    va::poles 1000 2.6e6 180
} -returnCodes error -result {a phase margin of 180 deg leaves no room for a second pole}

test va-poles-no-gain {a gain below one never reaches unity} -body {
    va::poles 0.5 2.6e6 53
} -returnCodes error -result {a gain of 0.5 never reaches unity at 2.6e6 Hz}

# by hand: z = (19.25 + 37.5 + 3.75) uA / 55 uS = 1.1 V, the sense resistors carry
# 2 (0.35 / 400k) + 0.35 / 1M = 2.1 uA, so the core keeps 95.6 - 5 - 38.5 - 2.1 = 50 uA;
# the loop gain of 2 over 20k || 200k gives 110 uS
test va-parameters-hand {z, the core's current, the loop's gm and the limits by hand} -body {
    set parameters [va::parameters $design [va::simulated [figures_file hand $figures_text]]]
    set found {}
    foreach {name hand tolerance} {zdrop 0.4 1e-12 iq 50e-6 1e-12 gaux 110e-6 1e-9 a0 1000 1e-9
            vos 0.5e-3 1e-15 icm 19.25e-6 1e-15 vdsat_p 0.14 0 vdsat_n 0.18 0 zlow 0.82 1e-12 zhigh 0.26 1e-12} {
        if {abs([dict get $parameters $name] - $hand) > $tolerance} {
            lappend found "$name = [dict get $parameters $name], expected $hand"
        }
    }
    set found
} -result {}

# a supply current that leaves the core 0.01 uA less or more than nothing
test va-parameters-current-past {a supply current just below the branches' sum fails} -body {
    va::parameters $design [va::simulated [figures_file past [string map {"iq_ua 95.6" "iq_ua 45.59"} $figures_text]]]
} -returnCodes error -result {the supply current of 45.59 uA leaves nothing for the core}

test va-parameters-current-inside {a supply current just above the branches' sum passes} -body {
    set parameters [va::parameters $design [va::simulated [figures_file inside [string map {"iq_ua 95.6" "iq_ua 45.61"} $figures_text]]]]
    expr {abs([dict get $parameters iq] - 0.01e-6) < 1e-12}
} -result 1

test va-simulated-missing {a missing figures file fails} -body {
    va::simulated [file join [scratch va_none] simulated.txt]
} -returnCodes error -match glob -result {no simulated figures at *simulated.txt}

test va-simulated-garbled {a figure that is no number fails} -body {
    va::simulated [figures_file garbled [string map {"gain_db 60" "gain_db 6o"} $figures_text]]
} -returnCodes error -match glob -result {* holds a line that is not a name and a number: gain_db 6o}

test va-simulated-without {a file without the gain fails} -body {
    va::simulated [figures_file without [string map {"gain_db 60\n" ""} $figures_text]]
} -returnCodes error -match glob -result {* has no figure gain_db}

test va-simulated-first {a figure given twice is taken at its first line, in either order} -body {
    set low [va::simulated [figures_file first_low "$figures_text[string map {"gain_db 60" "gain_db 70"} $figures_text]"]]
    set high [va::simulated [figures_file first_high "[string map {"gain_db 60" "gain_db 70"} $figures_text]$figures_text"]]
    list [dict get $low gain_db] [dict get $high gain_db]
} -result {60 70}

test va-design-without-points {a dictionary without the operating points fails} -body {
    set path [file join [scratch va_design] kc_amp.dict]
    spit $path "vdd 1.5\nvicm 0.75\nvcm 0.75\nibias 5e-06\nr1 20000\nr2 200000\ncells {}\n"
    va::design $path
} -returnCodes error -match glob -result {* has no points}

test va-design-missing {a missing dictionary fails} -body {
    va::design [file join [scratch va_nodesign] kc_amp.dict]
} -returnCodes error -match glob -result {kutro::read_design: no sizing dictionary at *}

# ngspice takes a parameter that the model does not declare without a word
test va-card-names {every parameter the card names is one that va/kc_amp.va declares} -body {
    set declared [lmap {- name} [regexp -all -inline {parameter real (\w+)} [slurp [file join $root va kc_amp.va]]] {set name}]
    set parameters [va::parameters $design [va::simulated [figures_file names $figures_text]]]
    set card [va::card kc_amp_va $parameters]
    set named [lmap {- name} [regexp -all -inline -line {^\+ (\w+)=} $card] {set name}]
    list [llength $named] [lmap name $named {expr {$name in $declared ? [continue] : $name}}]
} -result {18 {}}

test va-model-built {make's card is the one the committed figures give} -body {
    set built [slurp [file join $root build va kc_amp.model]]
    set parameters [va::parameters [va::design [file join $root build sizing kc_amp.dict]] \
        [va::simulated [file join $root sizing kc_amp-simulated.txt]]]
    string match "*[va::card kc_amp_va $parameters]*" $built
} -result 1

cleanupTests
