package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches trimdac.tcl]

set tool [file join $root benches trimdac.tcl]

# a weights file: trim_sign low moves the offset by low (a list of six, bit 0 first),
# high by high
proc weights_file {name low high {extra ""}} {
    set lines [list "vos_mv = 1.0e-03" "gain = 9.9"]
    foreach k {0 1 2 3 4 5} w $low {
        lappend lines "w$k = $w"
    }
    foreach k {0 1 2 3 4 5} v $high {
        lappend lines "v$k = $v"
    }
    set path [file join [scratch trimdac_$name] weights.txt]
    spit $path "[join $lines \n]\n$extra"
    return $path
}

proc binary_weights {lsb {sign 1}} {
    lmap k {0 1 2 3 4 5} {expr {$sign * $lsb * (1 << $k)}}
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

test trimdac-ideal {an ideal DAC of 0.3 mV a step: range 18.9 mV, every step 0.3 mV} -body {
    rounded [trimdac::figures [trimdac::weights [weights_file ideal [binary_weights 0.3 -1] [binary_weights 0.3]]]]
} -result {range_mv 18.9000 step_max_mv 0.3000 step_min_mv 0.3000}

# bit 3 at 2.0 mV in place of 2.4 mV on both sides: the step from 7 to 8 is 2.0 - 2.1,
# that from 15 to 16 is 4.8 - 4.1, and the range is 0.3 (1 + 2 + 4 + 16 + 32) + 2.0
test trimdac-bit-off {bit 3 low by 0.4 mV: range 18.5 mV, a step of 0.7 mV and one of -0.1 mV} -body {
    set low [lreplace [binary_weights 0.3 -1] 3 3 -2.0]
    set high [lreplace [binary_weights 0.3] 3 3 2.0]
    rounded [trimdac::figures [trimdac::weights [weights_file bit_off $low $high]]]
} -result {range_mv 18.5000 step_max_mv 0.7000 step_min_mv -0.1000}

test trimdac-reversed {trim_sign low moving the offset up reads the same figures} -body {
    set low [lreplace [binary_weights 0.3] 3 3 2.0]
    set high [lreplace [binary_weights 0.3 -1] 3 3 -2.0]
    rounded [trimdac::figures [trimdac::weights [weights_file reversed $low $high]]]
} -result {range_mv 18.5000 step_max_mv 0.7000 step_min_mv -0.1000}

# the range is the lesser way: bit 5 at 9.0 mV on one side only, in both orders
test trimdac-lesser-low {bit 5 short on the low side: the range is that side's 18.3 mV} -body {
    set low [lreplace [binary_weights 0.3 -1] 5 5 -9.0]
    dict get [rounded [trimdac::figures [trimdac::weights [weights_file lesser_low $low [binary_weights 0.3]]]]] range_mv
} -result 18.3000

test trimdac-lesser-high {bit 5 short on the high side: the range is that side's 18.3 mV} -body {
    set high [lreplace [binary_weights 0.3] 5 5 9.0]
    dict get [rounded [trimdac::figures [trimdac::weights [weights_file lesser_high [binary_weights 0.3 -1] $high]]]] range_mv
} -result 18.3000

test trimdac-step-past {a step of 0.51 mV reads 0.51 mV, just past the row's 0.5 mV} -body {
    dict get [rounded [trimdac::figures [trimdac::weights [weights_file step_past [binary_weights 0.51 -1] [binary_weights 0.51]]]]] step_max_mv
} -result 0.5100

test trimdac-range-past {a step of 0.19 mV gives a range of 11.97 mV, just short of the row's 12 mV} -body {
    dict get [rounded [trimdac::figures [trimdac::weights [weights_file range_past [binary_weights 0.19 -1] [binary_weights 0.19]]]]] range_mv
} -result 11.9700

test trimdac-monotonic-past {a step of 0.009 mV at the middle of the code reads 0.009 mV, just short of the row's 0.01 mV} -body {
    set low [lreplace [binary_weights 0.3 -1] 0 0 -0.009]
    set high [lreplace [binary_weights 0.3] 0 0 0.009]
    dict get [rounded [trimdac::figures [trimdac::weights [weights_file monotonic_past $low $high]]]] step_min_mv
} -result 0.0090

test trimdac-missing-weight {a file without v4 fails} -body {
    set path [weights_file missing [binary_weights 0.3 -1] [binary_weights 0.3]]
    spit $path [regsub -line {^v4 = .*$} [slurp $path] {}]
    trimdac::weights $path
} -returnCodes error -match glob -result {trimdac: * gives no weight v4}

test trimdac-garbled {a line that is no name and number fails} -body {
    trimdac::weights [weights_file garbled [binary_weights 0.3 -1] [binary_weights 0.3] "w9 = lots\n"]
} -returnCodes error -match glob -result {trimdac: * holds a line that is not a name and a number: w9 = lots}

test trimdac-missing-file {a missing file fails} -body {
    trimdac::weights [file join [scratch trimdac_none] weights.txt]
} -returnCodes error -match glob -result {trimdac: no weights file *}

test trimdac-flat {a DAC that does not move the offset fails} -body {
    trimdac::figures [trimdac::weights [weights_file flat [binary_weights 0.0] [binary_weights 0.0]]]
} -returnCodes error -result {trimdac: the full codes each way give the same offset}

test trimdac-command {the command prints the three figures from SIGNOFF_DIR's weights.txt} -body {
    set path [weights_file command [binary_weights 0.3 -1] [binary_weights 0.3]]
    exec env SIGNOFF_DIR=[file dirname $path] tclsh $tool
} -result "range_mv = 18.9\nstep_max_mv = 0.3\nstep_min_mv = 0.3"

test trimdac-command-missing {the command with no weights file exits 1 and prints no figure} -body {
    set rc [catch {exec env SIGNOFF_DIR=[scratch trimdac_empty] tclsh $tool 2>@1} output]
    list $rc [string match "*no weights file*" $output] [string match "*range_mv*" $output]
} -result {1 1 0}

cleanupTests
