package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set osdi [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# every value a run printed under a name, in order
proc printed_all {folder name} {
    lmap {- value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)$" [slurp [file join $folder run.txt]]] {set value}
}

# outputs 4.0, 5.0, 5.5 and 6.0 uA: each read, 2 % over the supply's range, 1 % over
# the output's, 10 uA of its own, and the farthest output 21.95 % off the mean of 5.125 uA
test bench-iout-standin {the stand-in's currents, line, compliance, own current and match} -body {
    set folder [scratch iout_standin]
    set figures [run_deck [file join $root benches iout.sp] [file join $cases bias_standin.sp] $folder]
    list [lmap value [printed_all $folder iout_ua] {format %.3f $value}] \
        [near [figure $figures line_pct] 2.0 0.001] [near [figure $figures compliance_pct] 1.0 0.001] \
        [near [figure $figures iq_ref_ua] 10.0 0.001] [near [figure $figures match_pct] 21.951 0.001]
} -result {{4.000 5.000 5.500 6.000} 1 1 1 1}

test bench-iout-missing {a missing cell fails the run} -body {
    set path [file join [scratch iout_missing] cells.sp]
    spit $path "* no kc_bias\n"
    run_deck [file join $root benches iout.sp] $path [scratch iout_missing_run]
} -returnCodes error -match glob -result {ngspice failed*}

# a stand-in that follows its supply reaches 90 % at 9 us of the 10 us ramp
test bench-startup-ramp {the start-up time of a stand-in that follows the ramp} -body {
    set figures [run_deck [file join $root benches startup.sp] [file join $cases bias_ramp.sp] [scratch startup_ramp]]
    list [near [figure $figures startup_us] 9.0 0.05] [near [figure $figures final_ua] 5.0 0.001]
} -result {1 1}

test bench-startup-stuck {a stand-in that never starts fails the run} -body {
    run_deck [file join $root benches startup.sp] [file join $cases bias_stuck.sp] [scratch startup_stuck]
} -returnCodes error -match glob -result {ngspice failed*}

# the same load with 10 uS more beside it at AC, through a capacitor that holds no DC
proc gm_standin {name shunt} {
    global env
    set path [file join [scratch gm_$name] cells.sp]
    set lines [list "* bias reference stand-in for the gm bench, 5 uA an output" \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib] mos_tt" \
        ".subckt kc_bias out1 out2 out3 out4 vdd vss" "i1 vdd out1 5u" "i2 vdd out2 5u" "i3 vdd out3 5u" "i4 vdd out4 5u"]
    if {$shunt} {
        lappend lines "rshunt out1 x 100k" "cshunt x vss 1"
    }
    spit $path "[join [concat $lines .ends] \n]\n"
    return $path
}

test bench-gm-shunt {10 uS beside the load at AC reads 10 uS more} -body {
    set plain [figure [run_deck [file join $root benches gm.sp] [gm_standin plain 0] [scratch gm_plain_run] 1.5 $osdi] gm_us]
    set shunt [figure [run_deck [file join $root benches gm.sp] [gm_standin shunt 1] [scratch gm_shunt_run] 1.5 $osdi] gm_us]
    list [expr {$plain > 50 && $plain < 100}] [near [expr {$shunt - $plain}] 10.0 0.05]
} -result {1 1}

cleanupTests
