package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study cmtrim.tcl]

# two samples: 120 dB and 100 dB left at the null, slopes of -40 dB a unit of k
proc two {first second} {
    list [dict create cmrr_null_db $first slope_db -40.0] [dict create cmrr_null_db $second slope_db -40.0]
}

# worked apart: a half step of 0.1 % is 0.0005 k, times 0.01 is 5e-6; with 1e-5 left (100 dB)
# the sum in quadrature is 1.118e-5, 99.03 dB; with 1e-6 left (120 dB) 5.10e-6, 105.85 dB
test cmtrim-quantized-hand {a step of 0.1 % on 100 dB and 120 dB nulls leaves 99.03 dB, the lesser} -body {
    format %.2f [cmtrim::quantized [two 120.0 100.0] 0.001]
} -result 99.03

test cmtrim-quantized-order {the lesser in either order} -body {
    format %.2f [cmtrim::quantized [two 100.0 120.0] 0.001]
} -result 99.03

test cmtrim-quantized-fine {a step too fine to matter leaves the null's 100 dB} -body {
    format %.2f [cmtrim::quantized [two 120.0 100.0] 1e-9]
} -result 100.00

test cmtrim-netlist {the replica outputs go through ammeters and the trim source adds into zp} -body {
    set text "* a core\nxauxarray qd gla zp zn gla vdd vdd kc_amp_auxarray\nxload x xn vbo cm vdd vdd kc_amp_load\n"
    regexp -all -inline -line {^(?:xauxarray|vrep|ftrim).*$} [cmtrim::netlist $text]
} -result {{xauxarray qd gla zpr znr gla vdd vdd kc_amp_auxarray} {vrepp zpr zp 0} {vrepn znr zn 0} {ftrim 0 zp vrepn {k}}}

test cmtrim-netlist-missing {a schematic without the replica array's line fails} -body {
    cmtrim::netlist "* no array\n"
} -returnCodes error -result {the schematic has no single line 'xauxarray qd gla zp zn gla vdd vdd kc_amp_auxarray'}

test cmtrim-sample {a log's six figures} -body {
    set path [file join [scratch cmtrim_sample] run.log]
    spit $path "d_pct = -0.1\nirep_ua = 19.7\ncmrr0_db = 61.3\nknull_pct = 0.12\ncmrr_null_db = 122.3\nslope_db = -35.1\n"
    cmtrim::sample $path
} -result {d_pct -0.1 irep_ua 19.7 cmrr0_db 61.3 knull_pct 0.12 cmrr_null_db 122.3 slope_db -35.1}

test cmtrim-sample-missing {a log without the null's CMRR fails} -body {
    set path [file join [scratch cmtrim_sample_missing] run.log]
    spit $path "d_pct = -0.1\nirep_ua = 19.7\ncmrr0_db = 61.3\nknull_pct = 0.12\nslope_db = -35.1\n"
    cmtrim::sample $path
} -returnCodes error -match glob -result {* prints no number for cmrr_null_db}

test cmtrim-sample-garbled {a figure that is no number fails} -body {
    set path [file join [scratch cmtrim_sample_garbled] run.log]
    spit $path "d_pct = lots\n"
    cmtrim::sample $path
} -returnCodes error -match glob -result {* prints no number for d_pct}

cleanupTests
