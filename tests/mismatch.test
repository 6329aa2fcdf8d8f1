package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools mismatch.tcl]

# a sign-off folder whose sigma rows are the analytic values times a factor, some rows
# given their own, with its record and an empty pending list
proc run_folder {name {factors {}} {drop {}} {extra {}}} {
    set folder [scratch mismatch_$name]
    set lines [list "row,where,value,unit,netlist" {pair_s_err_pct,tt_27,0.01,%,layout}]
    foreach entry [pelgrom::all] {
        lassign $entry row hand
        if {$row in $drop} {
            continue
        }
        set factor [expr {[dict exists $factors $row] ? [dict get $factors $row] : 1.0}]
        lappend lines "$row,\"tt_27, sigma of 40 samples\",[expr {$hand * $factor}],%,layout"
    }
    lappend lines {*}$extra
    spit [file join $folder run spec values.csv] [join $lines \n]\n
    spit [file join $folder run report.json] {{"version": "1.6c", "verdict": "OPEN", "checks": {}}}
    spit [file join $folder stamp.run] "commit 0000000\ndate 2026-12-25\n"
    spit [file join $folder pending] "kc_prims:lvs:kc_ring_p_s  tool: a ring\n"
    return $folder
}

# the tool on a folder: {rc last line}
proc mismatch_run {folder args} {
    global root
    set rc [catch {exec tclsh [file join $root tools mismatch.tcl] -run [file join $folder run] -stamp [file join $folder stamp.run] \
        -pending [file join $folder pending] -out [file join $folder out] {*}$args} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $rc [lindex $lines end]
}

test mismatch-inside {ratios of 0.701 and 1.399 pass} -body {
    lassign [mismatch::judge {{a 0.701 1.0} {b 1.399 1.0}} {}] lines failures
    list $lines $failures
} -result {{} {}}

test mismatch-below {a ratio of 0.699 fails} -body {
    lindex [mismatch::judge {{a 0.699 1.0} {b 1.0 1.0}} {}] 1
} -result {{a: simulated over analytic sigma 0.699 lies outside 0.7 to 1.4}}

test mismatch-above {a ratio of 1.401 fails} -body {
    lindex [mismatch::judge {{a 1.0 1.0} {b 1.401 1.0}} {}] 1
} -result {{b: simulated over analytic sigma 1.401 lies outside 0.7 to 1.4}}

test mismatch-farthest {the row farthest from its analytic value, in either order} -body {
    list [lindex [mismatch::judge {{a 0.8 1.0} {b 1.3 1.0}} {}] 2] [lindex [mismatch::judge {{b 1.3 1.0} {a 0.8 1.0}} {}] 2] \
        [lindex [mismatch::judge {{a 0.75 1.0} {b 1.3 1.0}} {}] 2] [lindex [mismatch::judge {{b 1.3 1.0} {a 0.75 1.0}} {}] 2]
} -result {{b 1.3} {b 1.3} {a 0.75} {a 0.75}}

test mismatch-listed {a listed row outside the band is a listed miss and fails nothing} -body {
    mismatch::judge {{a 0.5 1.0} {b 1.0 1.0}} {a {too few samples}}
} -result {{{mismatch a: listed miss, 0.500 outside 0.7 to 1.4: too few samples}} {} {a 0.5}}

test mismatch-listed-inside {a listed row inside the band fails} -body {
    lindex [mismatch::judge {{a 1.0 1.0}} {a {was low}}] 1
} -result {{a: 1.000 lies within 0.7 to 1.4, but signoff/pending lists it}}

test mismatch-listed-unknown {a listed row that was not judged fails} -body {
    lindex [mismatch::judge {{a 1.0 1.0}} {z {gone}}] 1
} -result {{z: signoff/pending lists it, but no such row was judged}}

test mismatch-run {the datasheet from a run whose sigmas equal the analytic values} -body {
    set folder [run_folder equal]
    lassign [mismatch_run $folder] rc line
    list $rc $line [file exists [file join $folder out kc_prims-mismatch.md]]
} -result {0 {mismatch: 26 of 26 rows within 0.7 to 1.4 of the analytic sigma, the farthest pair_s_vos_sigma_mv at 1.000} 1}

test mismatch-run-past {a run with one row at 1.45 times its analytic value fails} -body {
    mismatch_run [run_folder past {mirror_m_out3_sigma_pct 1.45}]
} -result {1 {mismatch: 25 of 26 rows within 0.7 to 1.4 of the analytic sigma, the farthest mirror_m_out3_sigma_pct at 1.450}}

test mismatch-run-missing-row {a run without one row's sigma fails} -body {
    mismatch_run [run_folder lacking {} {carray_s_c1_sigma_pct}]
} -match glob -result {1 {mismatch: *values.csv holds no sigma of the row carray_s_c1_sigma_pct}}

test mismatch-run-unknown-row {a sigma row that has no analytic value fails} -body {
    mismatch_run [run_folder unknown {} {} {{kc_extra_sigma_pct,"tt_27, sigma of 40 samples",0.1,%,layout}}]
} -match glob -result {1 {mismatch: *holds a sigma of the row kc_extra_sigma_pct, which tools/pelgrom.tcl has no analytic value of}}

test mismatch-run-garbled {a garbled table fails} -body {
    mismatch_run [run_folder garbled {} {} {{pair_m_vos_sigma_mv,"tt_27, sigma of 40 samples",3.4x,mV,layout}}]
} -match glob -result {1 {mismatch: *values.csv gives pair_m_vos_sigma_mv at tt_27, sigma of 40 samples the value 3.4x}}

test mismatch-run-none {a missing run fails} -body {
    set folder [run_folder none]
    file delete -force [file join $folder run]
    mismatch_run $folder
} -match glob -result {1 {mismatch: no table of values at *values.csv}}

test mismatch-against {a committed datasheet that differs from the run fails, and an equal one passes} -body {
    set folder [run_folder against]
    mismatch_run $folder
    set made [slurp [file join $folder out kc_prims-mismatch.md]]
    spit [file join $folder committed kc_prims-mismatch.md] [string map {{| 1.00 |} {| 1.01 |}} $made]
    set differs [mismatch_run $folder -against [file join $folder committed]]
    spit [file join $folder committed kc_prims-mismatch.md] [string map {{commit 0000000} {commit 1111111}} $made]
    list $differs [mismatch_run $folder -against [file join $folder committed]]
} -match glob -result {{1 {mismatch: 26 of 26 rows *}} {0 {mismatch: 26 of 26 rows *}}}

cleanupTests
