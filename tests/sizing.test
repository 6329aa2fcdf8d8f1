package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing table.tcl]

set script [file join $root sizing kc_amp.tcl]
set table [file join $root sizing devices.tbl]

# one sizing run into a scratch folder: {rc output folder}
proc sizing {name args} {
    global script
    set folder [scratch sizing_$name]
    file mkdir $folder
    set rc [catch {exec tclsh $script -dict [file join $folder kc_amp.dict] -report [file join $folder report.md] {*}$args 2>@1} output]
    list $rc $output $folder
}

proc table_copy {name text} {
    set path [file join [scratch table_$name] devices.tbl]
    spit $path $text
    return $path
}

proc report_value {text label column} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return [lindex $cells $column]
        }
    }
    error "no row $label in the report"
}

test sizing-report-fresh {the committed report equals one written now from the committed inputs} -body {
    lassign [sizing fresh -set {offset_trim 1}] rc output folder
    list $rc [expr {[slurp [file join $folder report.md]] eq [slurp [file join $root docs kc_amp-sizing.md]]}]
} -result {0 1}

test sizing-dictionary {the dictionary names every group of the schematic with its primitive} -body {
    lassign [sizing dictionary] rc output folder
    lappend auto_path [file join $root lib]
    package require kutro
    set design [kutro::read_design [file join $folder kc_amp.dict]]
    lsort [lmap {name cell} [dict get $design cells] {list $name [dict get $cell primitive]}]
} -result {{kc_amp_auxarray mirror} {kc_amp_auxpair pair} {kc_amp_balload mirror} {kc_amp_balpair pair} {kc_amp_balunit mirror} {kc_amp_bias mirror} {kc_amp_ccompn carray} {kc_amp_ccompp carray} {kc_amp_cloop carray} {kc_amp_inpair pair} {kc_amp_load mirror} {kc_amp_nout mirror} {kc_amp_pout pair} {kc_amp_rcomp rarray} {kc_amp_rcore rarray} {kc_amp_rfeedback rarray} {kc_amp_rsense rarray} {kc_amp_sink mirror}}

# options

test sizing-options-unknown {an unknown option stops the sizing} -body {
    sizing::options {-drop 0.4} {-dorp 0.3}
} -returnCodes error -result {unknown option -dorp; known: -drop}

test sizing-options-odd {an option without its value stops the sizing} -body {
    sizing::options {-drop 0.4} {-drop}
} -returnCodes error -result {options come as -name value pairs: -drop}

test sizing-options-given {a given option replaces its default} -body {
    sizing::options {-drop 0.4 -set {}} {-drop 0.3}
} -result {-drop 0.3 -set {}}

# the table

test sizing-table-missing {a missing device table stops the sizing} -body {
    lassign [sizing missing -table [file join [scratch table_missing] devices.tbl]] rc output
    list $rc [string match "*no device table*" $output]
} -result {1 1}

test sizing-table-no-header {a table without its column header is refused} -body {
    sizing::read_table [table_copy header [regsub -line {^# device corner.*$} [slurp $table] {}]]
} -returnCodes error -match glob -result {*has no column header*}

test sizing-table-word {a word in a number's place is refused with its line} -body {
    set lines [split [slurp $table] \n]
    lset lines 10 [regsub {\S+$} [lindex $lines 10] abc]
    sizing::read_table [table_copy word [join $lines \n]]
} -returnCodes error -match glob -result {*line 11 holds abc, which is not a finite number}

test sizing-table-short {a row with a field missing is refused} -body {
    set lines [split [slurp $table] \n]
    lset lines 20 [regsub {\s+\S+$} [lindex $lines 20] {}]
    sizing::read_table [table_copy short [join $lines \n]]
} -returnCodes error -match glob -result {*line 21 has 10 fields, not 11}

test sizing-table-garbled-run {the sizing run stops on a garbled table} -body {
    set lines [split [slurp $table] \n]
    lset lines 30 [string map {e-0 x-0} [lindex $lines 30]]
    lset lines 30 [regsub {^(\S+ \S+ \S+ \S+ \S+) \S+} [lindex $lines 30] {\1 1.0.0}]
    lassign [sizing garbled -table [table_copy garbled [join $lines \n]]] rc output
    list $rc [string match "*not a finite number*" $output]
} -result {1 1}

test sizing-table-curve-missing {a length that was not swept is refused} -body {
    sizing::curve [sizing::read_table $table] sg13_hv_nmos tt 27 3
} -returnCodes error -match glob -result {*no curve for sg13_hv_nmos tt 27 3}

# look-ups against the table's own rows

test sizing-lookup-row {a density on a row reads that row's gate voltage} -body {
    set curve [sizing::curve [sizing::read_table $table] sg13_hv_nmos tt 27 2]
    set point [sizing::at_density $curve 0.3822]
    format %.3f [dict get $point vgs]
} -result 0.700

test sizing-lookup-between {gm/id between two rows interpolates between them} -body {
    set curve [sizing::curve [sizing::read_table $table] sg13_hv_nmos tt 27 2]
    set point [sizing::at_gmid $curve [expr {(12.19 + 10.00) / 2}]]
    list [expr {[dict get $point vgs] > 0.70 && [dict get $point vgs] < 0.75}] [expr {abs([dict get $point gmid] - 11.095) < 0.01}]
} -result {1 1}

test sizing-lookup-outside {a gm/id above weak inversion is refused} -body {
    sizing::at_gmid [sizing::curve [sizing::read_table $table] sg13_hv_nmos tt 27 2] 45
} -returnCodes error -match glob -result {*outside the swept range*}

# vddp window

proc window_of {pair_vgs load_vgs replica_vdsat} {
    lmap value [sizing::window [dict create vgs $pair_vgs vdsat 0.14] [dict create vdsat 0.18] \
        [dict create vgs $load_vgs] [dict create vdsat $replica_vdsat] 1.5] {
        if {[string is double $value]} {format %.3f $value} else {set value}
    }
}

test sizing-window-pair {the pair's bound binds when it lies below the replicas'} -body {
    window_of 0.65 0.80 0.16
} -result {0.830 1.210 pair}

test sizing-window-replica {the replicas' bound binds when it lies below the pair's} -body {
    window_of 0.65 0.60 0.30
} -result {0.830 1.200 replica}

test sizing-window-inside {vddp 1 mV inside either bound passes} -body {
    list [sizing::check_window 0.800 1.200 0.801 here] [sizing::check_window 0.800 1.200 1.199 here]
} -result {{} {}}

test sizing-window-above {vddp 1 mV above the upper bound fails} -body {
    sizing::check_window 0.800 1.200 1.201 tt_27
} -returnCodes error -result {vddp of 1.201 V lies outside its window of 0.800 to 1.200 V at tt_27}

test sizing-window-below {vddp 1 mV below the lower bound fails} -body {
    sizing::check_window 0.800 1.200 0.799 ss_0
} -returnCodes error -result {vddp of 0.799 V lies outside its window of 0.800 to 1.200 V at ss_0}

test sizing-window-closes-high {a drop of 50 mV puts vddp above the pair's headroom and stops the sizing} -body {
    lassign [sizing high -drop 0.05] rc output folder
    list $rc [string match "*vddp of 1.450 V lies outside*" $output] [file exists [file join $folder report.md]]
} -result {1 1 0}

test sizing-window-closes-low {a drop of 0.6 V leaves the tail no headroom and stops the sizing} -body {
    lassign [sizing low -drop 0.6] rc output
    list $rc [string match "*vddp of 0.8* V lies outside*" $output]
} -result {1 1}

# branch currents, refused before any table look-up

# exec adds its own last line when the script exits with 1
proc one_line {output} {
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    expr {[llength $lines] == 1}
}

test sizing-icm-far {a drop of 0.9 V, VDDP under the input common mode, stops in one line} -body {
    lassign [sizing icm_far -drop 0.9] rc output folder
    list $rc [one_line $output] [string match "sizing: -drop 0.9 leaves I1 = (VDDP - VCMinp) / R1 at -7.500 uA at tt;*-drop must stay below 0.6818 V*" $output] [file exists [file join $folder report.md]]
} -result {1 1 1 0}

test sizing-icm-past {a drop just past the bound stops at the ss corner, where rppd is highest} -body {
    lassign [sizing icm_past -drop 0.682] rc output
    list $rc [one_line $output] [string match "*leaves I1 = (VDDP - VCMinp) / R1 at -0.009 uA at ss;*-drop must stay below 0.6818 V*" $output]
} -result {1 1 1}

test sizing-icm-inside {a drop just inside the bound passes the current check and meets the VDDP window} -body {
    lassign [sizing icm_inside -drop 0.681] rc output
    list $rc [one_line $output] [string match "*vddp of 0.819 V lies outside its window*" $output] [string match "*branch current*" $output]
} -result {1 1 1 0}

test sizing-aux-past {an auxiliary tail just under ICM / 10 at ff stops in one line naming aux_tail} -body {
    lassign [sizing aux_past -set {aux_tail 2.38e-6}] rc output
    list $rc [one_line $output] [string match "*leaves auxiliary amplifier, less its diode unit at -0.003 uA at ff;*aux_tail must stay above ICM / 10, 2.383 uA at ff*" $output]
} -result {1 1 1}

test sizing-aux-inside {an auxiliary tail just over ICM / 10 at ff is sized} -body {
    lassign [sizing aux_inside -set {aux_tail 2.39e-6}] rc output
    list $rc $output
} -result {0 {}}

# consistency of the choices

test sizing-cc-forty {Cc of forty units a side is drawn in both arrays} -body {
    lassign [sizing cc40 -set {cc_units 40}] rc output folder
    list $rc [regexp -all {capacitors \{cc 40 cbat 8\}} [slurp [file join $folder kc_amp.dict]]]
} -result {0 2}

test sizing-cc-thirty {Cc of thirty units, no multiple of twenty, stops the sizing} -body {
    lassign [sizing cc30 -set {cc_units 30}] rc output
    list $rc [string match "*Cc of 30 units is not a multiple of twenty units*" $output]
} -result {1 1}

test sizing-r1-inside {R1 half a part per million off its units is drawn} -body {
    lindex [sizing r1inside -set {r1 20000.01}] 0
} -result 0

test sizing-r1-outside {R1 five parts per million off its units stops the sizing} -body {
    lassign [sizing r1outside -set {r1 20000.1}] rc output
    list $rc [string match "*r1 of 20000.1 ohm is drawn as 20000 ohm in rfeedback*" $output]
} -result {1 1}

test sizing-set-unknown {a choice that does not exist is refused} -body {
    lassign [sizing unknown -set {r3 1}] rc output
    list $rc [string match "*-set r3 1 names no choice*" $output]
} -result {1 1}

# capacitor arrays in rows: at most 70 % of the unit places of one row

test sizing-places-past {each side's Cc and Cbat in two rows, 64 of 90 places, stops the sizing} -body {
    lassign [sizing places_past -set {ccomp_rows 2}] rc output
    list $rc [string match "*kc_amp_ccompp in 2 rows takes 64 unit places, 71.1 % of the 90 of one row; at most 70 % is allowed*" $output]
} -result {1 1}

test sizing-places-inside {cloop in four rows, 72 of 126 places, is drawn} -body {
    lassign [sizing places_inside -set {ccomp_rows 4 cloop_rows 4}] rc output folder
    list $rc [string match "*kc_amp_cloop * rows 4 capacitors*" [slurp [file join $folder kc_amp.dict]]]
} -result {0 1}

# floorplan: bands stacked from outlines, and the checks on them

test sizing-stack {two bands, one of two lines, with 10 um channels and no group on the axis} -body {
    sizing::stack {top {{a b}} bottom {{c} {d}}} {a {100 20} b {50 30} c {120 40} d {80 10}} 10 {}
} -result {{top {160 30.0} bottom {120 60.0}} 160 100.0}

# b on the axis: 20 um to its right half, 100 + 10 + 20 to its left, so the line is twice 130
test sizing-stack-axis {a group on the axis with more beside it on the left than on the right} -body {
    sizing::stack {top {{a b}}} {a {100 20} b {40 30}} 10 {b}
} -result {{top {260.0 30.0}} 260.0 30.0}

test sizing-stack-axis-right {the same line the other way about reads the same width} -body {
    sizing::stack {top {{b a}}} {a {100 20} b {40 30}} 10 {b}
} -result {{top {260.0 30.0}} 260.0 30.0}

test sizing-stack-two-centres {a line with two groups of the axis is refused} -body {
    sizing::stack {top {{a b}}} {a {100 20} b {40 30}} 10 {a b}
} -returnCodes error -result {line {a b} holds a and b, which both belong on the axis}

test sizing-stack-missing {a group without an outline fails} -body {
    sizing::stack {top {{a b}}} {a {100 20}} 10 {}
} -returnCodes error -result {no outline of b}

test sizing-ratio-inside {1:2 and 2:1 pass} -body {
    list [sizing::check_ratio core 100 200 0.5 2] [sizing::check_ratio core 200 100 0.5 2]
} -result {{} {}}

test sizing-ratio-wide {a core just wider than 2:1 fails} -body {
    sizing::check_ratio core 201 100 0.5 2
} -returnCodes error -result {core of 201.0 x 100.0 um has a width to height ratio of 2.01, outside 0.50 to 2.00}

test sizing-ratio-tall {a core just taller than 1:2 fails} -body {
    sizing::check_ratio core 100 201 0.5 2
} -returnCodes error -result {core of 100.0 x 201.0 um has a width to height ratio of 0.50, outside 0.50 to 2.00}

test sizing-similar-inside {the narrowest band at 76 % of the widest passes, in either order} -body {
    list [sizing::check_similar {a 76 b 100 c 90} 0.75] [sizing::check_similar {c 90 b 100 a 76} 0.75]
} -result {{} {}}

foreach {name widths} {first {a 74 b 100 c 90} last {c 90 b 100 a 74}} {
    test sizing-similar-past-$name "the narrowest band at 74 % of the widest fails ($name)" -body {
        sizing::check_similar $widths 0.75
    } -returnCodes error -result {band a is 74.0 um wide, 74.0 % of band b at 100.0 um; the narrowest must be at least 75 % of the widest}
}

test sizing-outlines-garbled {a garbled line of outlines stops the sizing} -body {
    set path [file join [scratch outlines_garbled] outlines.txt]
    spit $path "kc_amp_pout 119.26 wide\n"
    lassign [sizing outlines_garbled -outlines $path] rc output
    list $rc [string match "*not a cell, a width and a height*" $output]
} -result {1 1}

test sizing-outlines-missing {a missing file of outlines stops the sizing} -body {
    lassign [sizing outlines_missing -outlines [file join [scratch outlines_missing] none.txt]] rc output
    list $rc [string match "*no outlines at*" $output]
} -result {1 1}

test sizing-outlines-unbuilt {a group without an outline reads not built, and the stack is not known} -body {
    set path [file join [scratch outlines_unbuilt] outlines.txt]
    spit $path "kc_amp_pout 119.26 23.28\n"
    lassign [sizing outlines_unbuilt -outlines $path] rc output folder
    set text [slurp [file join $folder report.md]]
    list $rc [string match "*| nout | * | not built |*" $text] [string match "*The stacked outline is not known: no outline of *" $text]
} -result {0 1 1}

# simulated figures

test sizing-simulated-garbled {a garbled line of simulated figures stops the sizing} -body {
    set path [file join [scratch simulated_garbled] simulated.txt]
    spit $path "iq_ua 99.9\ngain_db sixty\n"
    lassign [sizing simulated -simulated $path] rc output
    list $rc [string match "*not a name and a number*" $output]
} -result {1 1}

test sizing-simulated-missing {a missing file of simulated figures stops the sizing} -body {
    lassign [sizing nosimulated -simulated [file join [scratch simulated_missing] none.txt]] rc output
    list $rc [string match "*no simulated figures*" $output]
} -result {1 1}

# predictions against the last sign-off run, close enough to show a factor of 2 or a sign

test sizing-prediction-currents {supply current, icm and vddp agree with the op bench} -body {
    set text [slurp [file join $root docs kc_amp-sizing.md]]
    set result {}
    foreach {label fraction} {{supply current (uA)} 0.05 {ICM (uA)} 0.05 {VDDP (V)} 0.01} {
        set predicted [report_value $text $label 1]
        set simulated [report_value $text $label 2]
        lappend result [expr {abs($predicted - $simulated) <= $fraction * abs($simulated)}]
    }
    return $result
} -result {1 1 1}

test sizing-prediction-loop {both gains, unity-gain frequency and margin agree with the stb bench} -body {
    set text [slurp [file join $root docs kc_amp-sizing.md]]
    set result {}
    foreach label {{open-loop gain in the gain-10 network (dB)} {DC loop gain at unity feedback (dB)}} {
        lappend result [expr {abs([report_value $text $label 1] - [report_value $text $label 2]) < 3}]
    }
    set ratio [expr {[report_value $text {unity-gain frequency (MHz)} 1] / [report_value $text {unity-gain frequency (MHz)} 2]}]
    set margin [expr {abs([report_value $text {phase margin (deg)} 1] - [report_value $text {phase margin (deg)} 2])}]
    lappend result [expr {$ratio > 0.75 && $ratio < 1.33}] [expr {$margin < 10}]
} -result {1 1 1 1}

test sizing-wired-margin {the margin falls with X's extracted wiring, and without wiring figures it is the schematic model's} -body {
    set simulated [slurp [file join $root sizing kc_amp-simulated.txt]]
    set bare [file join [scratch sizing_wired] simulated.txt]
    spit $bare [join [lsearch -all -inline -not -glob [split $simulated \n] wiring_ff_xcore_x*] \n]
    lassign [sizing wired_bare -simulated $bare] rc_bare - bare_folder
    lassign [sizing wired_full -simulated [file join $root sizing kc_amp-simulated.txt]] rc_full - full_folder
    set bare_text [slurp [file join $bare_folder report.md]]
    set full_text [slurp [file join $full_folder report.md]]
    set model [report_value $bare_text {main, unity feedback, 10 pF} 4]
    list $rc_bare $rc_full [expr {[report_value $bare_text {phase margin (deg)} 1] == $model}] \
        [expr {[report_value $full_text {phase margin (deg)} 1] < $model - 5}]
} -result {0 0 1 1}

test sizing-prediction-local {the local loops' DC gains agree with the aux bench} -body {
    set text [slurp [file join $root docs kc_amp-sizing.md]]
    lassign [split [report_value $text {local loop DC gains, auxiliary and balance (dB)} 1] ,] auxiliary balance
    lassign [split [report_value $text {local loop DC gains, auxiliary and balance (dB)} 2] ,] aux_simulated balance_simulated
    list [expr {abs($auxiliary - $aux_simulated) < 2}] [expr {abs($balance - $balance_simulated) < 6}]
} -result {1 1}

cleanupTests
