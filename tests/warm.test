package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools warm.tcl]

set tool [file join $root tools warm.tcl]
set warm_cases [file join $cases warm]

# a deck of tests/cases/warm rewritten with the given tables into the scratch folder
proc warm_deck {deck tables name} {
    global warm_cases
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set found {}
    foreach table $tables {
        set path [file join $warm_cases $table]
        dict set found [warm::table_block $path] [warm::table $path]
    }
    set path [file join [scratch $name] $deck]
    spit $path [warm::rewrite [slurp [file join $warm_cases $deck]] $cells $found]
    return $path
}

proc warm_run {deck name} {
    global warm_cases
    run_deck $deck [file join $warm_cases cells.sp] [scratch $name]
}

# the latch: Newton from 0 V finds one of its states, and each table's nodesets pick
# the state that the table holds, whichever it is

test warm-latch-high {the table with a high picks the state with out at vdd} -body {
    set figures [warm_run [warm_deck latch.sp high.txt latch_high] latch_high_run]
    expr {[figure $figures out_v] > 1.4}
} -result 1

test warm-latch-low {the table with a low picks the other state, so the nodesets choose it} -body {
    set figures [warm_run [warm_deck latch.sp low.txt latch_low] latch_low_run]
    expr {[figure $figures out_v] < 0.1}
} -result 1

test warm-latch-path {a is a port of the top cell and b an inner net, each under its own name} -body {
    set text [slurp [warm_deck latch.sp high.txt latch_path]]
    lsort [regexp -all -inline -line {^\.nodeset v\(\S+\)} $text]
} -result {{.nodeset v(out)} {.nodeset v(xdut.inner)}}

test warm-latch-skew {the skews read the kit's oxide factors: a table low at tt and high at ss picks each state} -body {
    set path [file join [scratch latch_skew] cells.sp]
    spit $path [string map {sg13g2_hv_nmos_toxo=1 sg13g2_hv_nmos_toxo=1.04} [slurp [file join $warm_cases cells.sp]]]
    set deck [warm_deck latch.sp skew.txt latch_skew_deck]
    set typical [warm_run $deck latch_skew_typical]
    set slow [run_deck $deck $path [scratch latch_skew_slow]]
    list [expr {[figure $typical out_v] < 0.1}] [expr {[figure $slow out_v] > 1.4}]
} -result {1 1}

# the options: Newton under KLU, gmin stepping kept on the sparse solver, and the
# fallback off in both

test warm-options-klu {a KLU deck loses noopiter} -body {
    set text [slurp [warm_deck latch.sp high.txt options_klu]]
    regexp -all -inline -line {^\.option.*$} $text
} -result {{.option klu}}

test warm-options-sparse {a deck on the sparse solver keeps noopiter} -body {
    set path [file join [scratch options_sparse] latch.sp]
    spit $path [string map {{.option klu noopiter} {.option noopiter}} [slurp [file join $warm_cases latch.sp]]]
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set table [file join $warm_cases high.txt]
    set text [warm::rewrite [slurp $path] $cells [dict create warm_latch [warm::table $table]]]
    regexp -all -inline -line {^\.option.*$} $text
} -result {{.option noopiter}}

test warm-options-gmin {with gmin a KLU deck keeps noopiter} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set table [file join $warm_cases high.txt]
    set text [warm::rewrite [slurp [file join $warm_cases latch.sp]] $cells [dict create warm_latch [warm::table $table]] 1]
    regexp -all -inline -line {^\.option.*$} $text
} -result {{.option klu noopiter}}

test warm-options-reltol {reltol is added to the option line; 9e-4 is taken and the default 1e-3 itself fails} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set tables [dict create warm_latch [warm::table [file join $warm_cases high.txt]]]
    set deck [slurp [file join $warm_cases latch.sp]]
    set text [warm::rewrite $deck $cells $tables 0 9e-4]
    list [regexp -all -inline -line {^\.option.*$} $text] [catch {warm::rewrite $deck $cells $tables 0 1e-3} message] $message
} -result {{{.option klu reltol=9e-4}} 1 {warm: reltol 1e-3 is not a number between 0 and the default 1e-3}}

test warm-options-reltol-garbled {a reltol that is no number fails} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set tables [dict create warm_latch [warm::table [file join $warm_cases high.txt]]]
    warm::rewrite [slurp [file join $warm_cases latch.sp]] $cells $tables 0 tight
} -returnCodes error -result {warm: reltol tight is not a number between 0 and the default 1e-3}

test warm-held {a net that a grounded source holds gets no nodeset} -body {
    set path [file join [scratch held] latch.sp]
    spit $path [string map {{vsupply vdd 0 {vdd}} "vsupply vdd 0 {vdd}\nvhold out 0 1.5"} [slurp [file join $warm_cases latch.sp]]]
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    set text [warm::rewrite [slurp $path] $cells [dict create warm_latch [warm::table [file join $warm_cases high.txt]]]]
    regexp -all -inline -line {^\.nodeset v\(\S+\)} $text
} -result {{.nodeset v(xdut.inner)}}

# the fallback: the inductor loop has no DC solution, so the deck reads the state
# where the transient fallback stopped, and the census of its log fails the check

test warm-fallback-figure {the deck takes a figure from the transient fallback} -body {
    set figures [warm_run [warm_deck fallback.sp high.txt fallback_deck] fallback_run]
    list [expr {[figure $figures n_v] == 0.25}] [regexp {Transient op started} [slurp [file join $root build scratch fallback_run run.txt]]]
} -result {1 1}

test warm-fallback-check {the check fails on the log of that run} -body {
    warm_run [warm_deck fallback.sp high.txt fallback_check_deck] fallback_check_run
    set spec [file join [scratch fallback_check] build signoff kc_test spec]
    spit [file join $spec op tt_27 run.log] [slurp [file join $root build scratch fallback_check_run run.txt]]
    set rc [catch {exec env -C [file join $root build scratch fallback_check] tclsh $tool check kc_test 2>@1} output]
    list $rc [lsearch -inline -glob [split $output \n] {warm kc_test op*}]
} -result {1 {warm kc_test op            1 runs, 0 ignored nodesets, 1 transient fallbacks, 0 failed operating points}}

# broken inputs

test warm-table-missing {a missing table fails} -body {
    warm::table [file join $warm_cases nothere.txt]
} -returnCodes error -match glob -result {no file at *nothere.txt}

test warm-table-garbled {a table with a word for a coefficient fails} -body {
    set path [file join [scratch table_garbled] table.txt]
    spit $path "# warm start of warm_latch\na 0.1 high 0 0 -\n"
    warm::table $path
} -returnCodes error -match glob -result {*has high for a coefficient}

test warm-table-short {a table row with five words fails} -body {
    set path [file join [scratch table_short] table.txt]
    spit $path "# warm start of warm_latch\na 0.1 0.9 0 0\n"
    warm::table $path
} -returnCodes error -match glob -result {*is not a net, four coefficients and what it follows*}

test warm-table-block {a table whose first line names no block fails} -body {
    set path [file join [scratch table_block] table.txt]
    spit $path "a 0.1 0.9 0 0 -\n"
    warm::table_block $path
} -returnCodes error -match glob -result {*does not start with the line*}

test warm-deck-unreached {a deck that reaches no net of the tables fails} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    warm::rewrite "title\n.option klu\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" $cells [dict create warm_latch [warm::table [file join $warm_cases high.txt]]]
} -returnCodes error -match glob -result {warm: no instance of the deck reaches*}

test warm-deck-options {a deck with two option lines fails} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    warm::rewrite "title\n.option klu\n.option noopiter\nxdut out vdd warm_top\n.control\nop\n.endc\n.end\n" $cells [dict create warm_latch [warm::table [file join $warm_cases high.txt]]]
} -returnCodes error -result {warm: the deck has 2 .option lines, not one}

test warm-deck-vcm {a net that follows vcm in a deck with no vcm fails} -body {
    set cells [warm::hierarchy [slurp [file join $warm_cases cells.sp]]]
    warm::rewrite [slurp [file join $warm_cases latch.sp]] $cells [dict create warm_latch {{a 0 0 0 0 vcm}}]
} -returnCodes error -result {warm: the deck sets no parameter vcm, which its output nets follow}

# the fit against runs made from known coefficients, v = 0.2 + 0.5 vdd - 0.03 sn + 0.02 sp
# at six runs, and an output 0.01 V above vdd/2 at every run

proc fit_runs {name runs} {
    set folder [scratch $name]
    set index 0
    foreach {process vdd} $runs {
        set run [file join $folder [incr index]_${process}_$vdd]
        lassign [dict get $warm::skews $process] sn sp
        spit [file join $run run.sp] "* run at $process, $vdd V, 27 C\n"
        set x [expr {0.2 + 0.5 * $vdd - 0.03 * $sn + 0.02 * $sp}]
        set outp [expr {$vdd / 2 + 0.01}]
        spit [file join $run run.log] "net x = $x\nnet outp = $outp\n"
    }
    lsort [glob -types d -directory $folder *]
}

test warm-fit-hand {the fit returns the coefficients of the runs, and outp as vcm plus 0.01 V} -body {
    set text [warm::fit [fit_runs fit_hand {tt 1.5 tt 1.35 ss 1.5 ff 1.65 sf 1.5 fs 1.35}] warm_test]
    lrange [split [string trim $text] \n] 2 end
} -result [list [format "%-12s %9.5f %9.5f %9.5f %9.5f -" x 0.2 0.5 -0.03 0.02] [format "%-12s %9.5f %9.5f %9.5f %9.5f vcm" outp 0.01 0.0 0.0 0.0]]

test warm-fit-few {three runs cannot fit four coefficients} -body {
    warm::fit [fit_runs fit_few {tt 1.5 ss 1.5 ff 1.5}] warm_test
} -returnCodes error -result {warm: 3 runs cannot fit four coefficients}

test warm-fit-flat {runs at one supply and corner do not separate the coefficients} -body {
    warm::fit [fit_runs fit_flat {tt 1.5 tt 1.5 tt 1.5 tt 1.5}] warm_test
} -returnCodes error -result {warm: the runs do not separate the supply and the two skews}

test warm-fit-fallback {a run that took the transient fallback fails the fit} -body {
    set folders [fit_runs fit_fallback {tt 1.5 tt 1.35 ss 1.5 ff 1.65}]
    set log [file join [lindex $folders 0] run.log]
    spit $log "Note: Transient op started\n[slurp $log]"
    warm::fit $folders warm_test
} -returnCodes error -match glob -result {*was not found by Newton, gmin or source stepping}

test warm-fit-garbled {a run that prints a word for a net fails the fit} -body {
    set folders [fit_runs fit_garbled {tt 1.5 tt 1.35 ss 1.5 ff 1.65}]
    spit [file join [lindex $folders 1] run.log] "net x = high\n"
    warm::fit $folders warm_test
} -returnCodes error -match glob -result {*prints high for the net x}

test warm-fit-missing {a run with no log fails the fit} -body {
    set folders [fit_runs fit_missing {tt 1.5 tt 1.35 ss 1.5 ff 1.65}]
    file delete [file join [lindex $folders 2] run.log]
    warm::fit $folders warm_test
} -returnCodes error -match glob -result {no file at *run.log}

# the census of a sign-off run's logs

proc census_logs {name logs} {
    set spec [file join [scratch $name] spec]
    foreach {bench run text} $logs {
        spit [file join $spec $bench $run run.log] $text
    }
    return $spec
}

test warm-census-clean {logs with neither an ignored nodeset nor a fallback count none} -body {
    warm::census [census_logs census_clean {op tt_27 "iq_ua = 95\n" op ss_0 "iq_ua = 90\n"}]
} -result {op {runs 2 nodeset 0 fallback 0 failed 0}}

test warm-census-nodeset {a log that names an ignored nodeset is counted, in either run} -body {
    list \
        [warm::census [census_logs census_nodeset_a {op tt_27 "Warning : Nodeset on non-existent node - xdut.x, ignored\n" op ss_0 "iq_ua = 90\n"}]] \
        [warm::census [census_logs census_nodeset_b {op tt_27 "iq_ua = 95\n" op ss_0 "Warning : Nodeset on non-existent node - xdut.x, ignored\n"}]]
} -result {{op {runs 2 nodeset 1 fallback 0 failed 0}} {op {runs 2 nodeset 1 fallback 0 failed 0}}}

test warm-census-fallback {a fallback and a failed operating point are counted by bench} -body {
    warm::census [census_logs census_fallback {aux ss_100 "Note: Transient op started\n" op tt_27 "Error: The operating point could not be simulated successfully.\n"}]
} -result {aux {runs 1 nodeset 0 fallback 1 failed 0} op {runs 1 nodeset 0 fallback 0 failed 1}}

test warm-census-syntax {a log with ngspice's nodeset syntax error counts as an ignored nodeset} -body {
    warm::census [census_logs census_syntax {cmrr tt_27 " Error: .nodeset syntax error.\n"}]
} -result {cmrr {runs 1 nodeset 1 fallback 0 failed 0}}

test warm-census-missing {a sign-off run with no spec folder fails} -body {
    warm::census [file join [scratch census_missing] spec]
} -returnCodes error -match glob -result {warm: no sign-off run at *}

test warm-census-empty {a spec folder with no run log fails} -body {
    set spec [file join [scratch census_empty] spec]
    file mkdir [file join $spec op tt_27]
    warm::census $spec
} -returnCodes error -match glob -result {warm: no run log under *}

test warm-check-command {the check command fails on a sign-off run with an ignored nodeset} -body {
    census_logs census_command/build/signoff/kc_test {op tt_27 "Warning : Nodeset on non-existent node - xdut.x, ignored\n"}
    set rc [catch {exec env -C [file join $root build scratch census_command] tclsh $tool check kc_test 2>@1} output]
    list $rc [lsearch -inline -glob [split $output \n] warm:*]
} -result {1 {warm: 1 benches ran with an ignored nodeset, a transient fallback or a failed operating point}}

cleanupTests
