package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests loops.tcl]
source [file join $root tests benches.tcl]

set deck [file join $root benches va.sp]
set osdi [file join $root build va kc_amp.osdi]

# the model's card and the stand-in's parameters, alike but where a case changes them
set model_nominal [dict create r1 20e3 r2 200e3 a0 1000 fp1 2.6e3 fp2 4e6 vos 0 vocm_err 0 \
    vdsat_p 0.15 vdsat_n 0.15 zdrop 0.4 icm 19.25e-6 gaux 0 zlow 0.7 zhigh 0.2 \
    ibias0 5e-6 vgs_bias 0.74 gmid_bias 10 iq 50e-6]
set block_nominal [dict create r1 20e3 r2 200e3 a0 1000 fp1 2.6e3 fp2 4e6 vos 0 vocm_err 0 \
    top_p 0.15 top_n 0.15 bottom_p 0.15 bottom_n 0.15 icm 19.25e-6 vgs 0.74 iq 50e-6]

# the bench on the stand-in block beside the model, each with its changes
proc va_case {name {model {}} {block {}}} {
    global cases deck osdi model_nominal block_nominal
    set model [dict merge $model_nominal $model]
    set block [dict merge $block_nominal $block]
    set lines [list "* stand-in $name, written by tests/bench_va.test" ".include [file join $cases va_block.sp]"]
    lappend lines ".model kc_amp_va kc_amp [join [lmap {key value} $model {string cat $key = $value}]]"
    dict for {key value} $block {
        lappend lines ".param block_$key=$value"
    }
    set path [file join [scratch va_$name] va_$name.sp]
    spit $path [join $lines \n]\n
    run_deck $deck $path [scratch va_${name}_run] 1.5 [list $osdi]
}

# |G| = (r2/r1) a0 b / |a0 b + (1 + j f/fp1)(1 + j f/fp2)|, b = r1 / (r1 + r2)
proc closed_gain {a0 fp1 fp2 r1 r2 f} {
    set x1 [expr {double($f) / $fp1}]
    set x2 [expr {double($f) / $fp2}]
    set beta [expr {double($r1) / ($r1 + $r2)}]
    expr {double($r2) / $r1 * $a0 * $beta / hypot($a0 * $beta + 1 - $x1 * $x2, $x1 + $x2)}
}

test bench-va-exact {a stand-in with the model's own parameters reads no error} -body {
    set figures [va_case exact]
    mismatches \
        va_gain_err_pct [figure $figures va_gain_err_pct] 0 0.01 \
        va_cl_gain_err_pct [figure $figures va_cl_gain_err_pct] 0 0.01 \
        va_swing_err_pct [figure $figures va_swing_err_pct] 0 0.1 \
        va_offset_err_mv [figure $figures va_offset_err_mv] 0 0.001
} -result {}

# the model's gain over the block's, above and below
foreach {case factor expected} {inside 1.099 9.9 past 1.101 10.1 inside_low 0.901 9.9 past_low 0.899 10.1} {
    test bench-va-gain-$case "a block gain of a0 / $factor reads $expected %" -body {
        set figures [va_case gain_$case {} [list a0 [expr {1000 / $factor}]]]
        mismatches va_gain_err_pct [figure $figures va_gain_err_pct] $expected 0.01
    } -result {}
}

# the block's r2 divided by the factor; the expected error from the loop by hand
foreach {case factor side} {inside 1.1006 below past 1.1016 above inside_low 0.8995 below past_low 0.8975 above} {
    test bench-va-closed-$case "a block r2 of r2 / $factor reads the hand figure, $side 10 %" -body {
        set figures [va_case closed_$case {} [list r2 [expr {200e3 / $factor}]]]
        set model [closed_gain 1000 2.6e3 4e6 20e3 200e3 10e3]
        set block [closed_gain 1000 2.6e3 4e6 20e3 [expr {200e3 / $factor}] 10e3]
        set expected [expr {abs($model / $block - 1) * 100}]
        set found [figure $figures va_cl_gain_err_pct]
        list [mismatches va_cl_gain_err_pct $found $expected 0.01] [expr {$found > 10 ? "above" : "below"}]
    } -result [list {} $side]
}

# both limits of the block's outputs nearer mid-supply by the factor, so its swing
# shrinks by the factor, and the other way
foreach {case factor expected} {inside 1.099 9.9 past 1.101 10.1 inside_low 0.901 9.9 past_low 0.899 10.1} {
    test bench-va-swing-$case "block output limits of 0.6 V / $factor about 0.75 V read $expected %" -body {
        set limit [expr {0.75 - 0.6 / $factor}]
        set figures [va_case swing_$case {} [list top_p $limit top_n $limit bottom_p $limit bottom_n $limit]]
        mismatches va_swing_err_pct [figure $figures va_swing_err_pct] $expected 0.05
    } -result {}
}

# one output's top lowered limits one way only, and the lesser way is taken
test bench-va-swing-lesser {outp or outn limited early: the same swing either way, below the free one} -body {
    set free [figure [va_case swing_free] swing_v]
    set up [figure [va_case swing_outp {} {top_p 0.3}] swing_v]
    set down [figure [va_case swing_outn {} {top_n 0.3}] swing_v]
    list [expr {$up < $free - 0.05}] [mismatches swing_v $down $up 0.001]
} -result {1 {}}

# an offset of the block or of the model, each way
foreach {case where offset expected} {inside block 0.9e-3 0.9 past block 1.1e-3 1.1 model_inside model 0.9e-3 0.9 model_past model -1.1e-3 1.1} {
    test bench-va-offset-$case "an offset of [expr {$offset * 1e3}] mV in the $where reads $expected mV" -body {
        if {$where eq "block"} {
            set figures [va_case offset_$case {} [list vos $offset]]
        } else {
            set figures [va_case offset_$case [list vos $offset]]
        }
        mismatches va_offset_err_mv [figure $figures va_offset_err_mv] $expected 0.002
    } -result {}
}

test bench-va-no-model {a run without the compiled model fails} -body {
    set path [file join [scratch va_no_model] va_no_model.sp]
    spit $path "* no model card\n.include [file join $cases va_block.sp]\n[join [lmap {key value} $block_nominal {string cat .param " " block_$key = $value}] \n]\n"
    run_deck $deck $path [scratch va_no_model_run]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-va-garbled-model {a model card with a parameter that is no number fails} -body {
    va_case garbled {a0 abc}
} -returnCodes error -match glob -result {ngspice failed*}

test bench-va-model-range {a model card with a gain out of its range fails} -body {
    va_case negative {a0 -5}
} -returnCodes error -match glob -result {ngspice failed*}

test bench-va-garbled-code {Verilog-A that OpenVAF cannot compile fails} -body {
    set folder [scratch va_garbled_code]
    set text [slurp [file join $root va kc_amp.va]]
    set garbled [string map {"I(d1) <+" "I(d1 <+"} $text]
    if {$garbled eq $text} {
        error "va/kc_amp.va has no contribution to d1"
    }
    spit [file join $folder kc_amp.va] $garbled
    exec openvaf [file join $folder kc_amp.va] -o [file join $folder kc_amp.osdi] 2>@1
} -returnCodes error -match glob -result {*error*}

set names {va_gain_err_pct va_cl_gain_err_pct va_swing_err_pct va_offset_err_mv}
proc va_standin {} {
    global cases block_nominal model_nominal
    set path [file join [scratch va_standin] va_standin.sp]
    set lines [list "* the stand-in with the model's own parameters" ".include [file join $cases va_block.sp]" \
        ".model kc_amp_va kc_amp [join [lmap {key value} $model_nominal {string cat $key = $value}]]"]
    dict for {key value} $block_nominal {
        lappend lines ".param block_$key=$value"
    }
    spit $path [join $lines \n]\n
    return $path
}

# a bench run broken: its cell missing, its instance line garbled, its print lines cut
test bench-va-missing {a missing cell fails the run} -body {
    set path [file join [scratch va_missing] va_missing.sp]
    spit $path "* no cell\n.model kc_amp_va kc_amp [join [lmap {key value} $model_nominal {string cat $key = $value}]]\n"
    run_deck $deck $path [scratch va_missing_run] 1.5 [list $osdi]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-va-garbled {a garbled instance line fails the run} -body {
    set text [slurp $deck]
    set garbled [string map {{vdd vss trim} {vdd trim}} $text]
    if {$garbled eq $text} {
        error "$deck has no instance of kc_amp"
    }
    set path [file join [scratch va_garbled] va.sp]
    spit $path $garbled
    run_deck $path [va_standin] [scratch va_garbled_run] 1.5 [list $osdi]
} -returnCodes error -match glob -result {ngspice failed*}

test bench-va-cut-print {a deck whose print lines are cut gives no figure} -body {
    set folder [scratch va_cut_print_run]
    catch {run_deck [cut_deck $deck print va_cut_print] [va_standin] $folder 1.5 [list $osdi]} figures
    lmap name $names {
        catch {figure $figures $name} message
        set message
    }
} -match glob -result [lmap name $names {string cat "no figure " $name *}]

cleanupTests
