package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches trimdac.tcl]

# an amplifier stand-in at gain 10: outp - outn = 10 (inp - inn + offset + dac), about
# vcm + cm, where the offset in mV drifts by tc mV a degree from 27 C, and the DAC moves
# it by the sum of the high bits' weights in mV, down with trim_sign low and up with it
# high; cm_low and cm_high in mV hold the common mode at the full code each way
proc standin {name offset tc weights {cm_low 0} {cm_high 0}} {
    set terms [lmap k {0 1 2 3 4 5} w $weights {format "(v(trim%d) > 0.75 ? %g : 0)" $k $w}]
    set sum [join $terms " + "]
    set full [join [lmap k {0 1 2 3 4 5} {format "(v(trim%d) > 0.75)" $k}] " * "]
    set text [join [list \
        "* offset trim stand-in: offset $offset mV, drift $tc mV/C, weights {$weights} mV" \
        ".subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5" \
        "bdac d 0 v = (v(trim_sign) > 0.75 ? 1 : -1) * ($sum) * 1e-3" \
        "boff o 0 v = ($offset + $tc * (temper - 27)) * 1e-3" \
        "bcm c 0 v = $full * (v(trim_sign) > 0.75 ? $cm_high : $cm_low) * 1e-3" \
        "boutp outp vss v = v(vcm) + v(c) + 5 * (v(inp) - v(inn) + v(o) + v(d))" \
        "boutn outn vss v = v(vcm) + v(c) - 5 * (v(inp) - v(inn) + v(o) + v(d))" \
        "rbias ibias vss 100k" \
        ".ends"] \n]
    set path [file join [scratch trim_standin_$name] standin.sp]
    spit $path "$text\n"
    return $path
}

proc binary_weights {lsb} {
    lmap k {0 1 2 3 4 5} {expr {$lsb * (1 << $k)}}
}

# trimdac: the weights the deck writes, and the figures the post takes from them
test bench-trimdac-weights {each bit alone reads its weight, down with trim_sign low and up with it high} -body {
    set folder [scratch trimdac_bench]
    run_deck [file join $root benches trimdac.sp] [standin trimdac 1.3 0 [binary_weights 0.3]] $folder
    set values [trimdac::weights [file join $folder weights.txt]]
    lmap name {vos_mv gain w0 w3 w5 v0 v3 v5} {format %.4f [dict get $values $name]}
} -result {1.3000 10.0000 -0.3000 -2.4000 -9.6000 0.3000 2.4000 9.6000}

test bench-trimdac-bit-off {a DAC with bit 3 at 2.0 mV reads range 18.5 mV, largest step 0.7 mV, least -0.1 mV} -body {
    set folder [scratch trimdac_bench_off]
    run_deck [file join $root benches trimdac.sp] [standin trimdac_off 0 0 [lreplace [binary_weights 0.3] 3 3 2.0]] $folder
    dict map {name value} [trimdac::figures [trimdac::weights [file join $folder weights.txt]]] {format %.4f $value}
} -result {range_mv 18.5000 step_max_mv 0.7000 step_min_mv -0.1000}

test bench-trimdac-missing {a missing cell fails the run} -body {
    set path [file join [scratch trimdac_missing] cells.sp]
    spit $path "* no kc_amp\n"
    run_deck [file join $root benches trimdac.sp] $path [scratch trimdac_missing_run]
} -returnCodes error -match glob -result {ngspice failed*}

# trimcm: the larger of the two in magnitude, with its sign, in both orders
test bench-trimcm-low {30 mV down at the full code low and 20 mV up high read -30 mV} -body {
    set figures [run_deck [file join $root benches trimcm.sp] [standin trimcm_low 0 0 [binary_weights 0.3] -30 20] [scratch trimcm_low_run]]
    list [format %.3f [figure $figures vocm_low_mv]] [format %.3f [figure $figures high_mv]] [format %.3f [figure $figures vocm_err_mv]]
} -result {-30.000 20.000 -30.000}

test bench-trimcm-high {20 mV down low and 30 mV up high read +30 mV} -body {
    set figures [run_deck [file join $root benches trimcm.sp] [standin trimcm_high 0 0 [binary_weights 0.3] -20 30] [scratch trimcm_high_run]]
    format %.3f [figure $figures vocm_err_mv]
} -result 30.000

# trim: an offset of 3.1 mV on a DAC of 0.3 mV a step is cancelled by ten steps down,
# code -10, leaving 0.1 mV; drifting 0.01 mV/C it reads 3.1 - 0.27 - 3.0 = -0.17 mV at
# 0 C and 3.1 + 0.73 - 3.0 = 0.83 mV at 100 C, so the drift figure is 0.83 mV
test bench-trim-positive {3.1 mV: code -10, 0.1 mV trimmed, -0.17 mV at 0 C, 0.83 mV at 100 C} -body {
    set figures [run_deck [file join $root benches trim.sp] [standin trim_positive 3.1 0.01 [binary_weights 0.3]] [scratch trim_positive_run]]
    lmap name {vos_mv code trimmed_mv cold_mv hot_mv drift_mv} {format %.3f [figure $figures $name]}
} -result {3.100 -10.000 0.100 -0.170 0.830 0.830}

# -2.0 mV takes trim_sign high: seven steps up leave 0.1 mV, six would leave -0.2 mV;
# drifting -0.02 mV/C it reads 0.1 + 0.54 at 0 C and 0.1 - 1.46 at 100 C
test bench-trim-negative {-2.0 mV: code +7, 0.1 mV trimmed, 0.64 mV at 0 C, -1.36 mV at 100 C} -body {
    set figures [run_deck [file join $root benches trim.sp] [standin trim_negative -2.0 -0.02 [binary_weights 0.3]] [scratch trim_negative_run]]
    lmap name {code trimmed_mv cold_mv hot_mv drift_mv} {format %.3f [figure $figures $name]}
} -result {7.000 0.100 0.640 -1.360 -1.360}

# the code comes from the weights as measured: bit 3 at 2.0 mV, an offset of 2.25 mV
# is best met by bit 3 with bit 0 (2.3 mV), not by the seven or eight steps that an
# ideal DAC of 0.3 mV would take (2.1 mV, or 2.0 mV here)
test bench-trim-weights {with bit 3 at 2.0 mV, 2.25 mV takes code -9 and leaves -0.05 mV} -body {
    set figures [run_deck [file join $root benches trim.sp] [standin trim_weights 2.25 0 [lreplace [binary_weights 0.3] 3 3 2.0]] [scratch trim_weights_run]]
    lmap name {code trimmed_mv} {format %.3f [figure $figures $name]}
} -result {-9.000 -0.050}

test bench-trim-missing {a missing cell fails the run} -body {
    set path [file join [scratch trim_missing] cells.sp]
    spit $path "* no kc_amp\n"
    run_deck [file join $root benches trim.sp] $path [scratch trim_missing_run]
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
