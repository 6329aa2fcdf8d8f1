package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# every "name = number" line of an ngspice log
proc log_figures {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} [slurp $path]] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$name = $value in $path is not a finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

# the stb bench's gain against the closed-loop operating points: empty, or what is wrong
proc gain_gap {bench closed limit} {
    set gap [expr {abs($bench - $closed)}]
    if {$gap > $limit} {
        return [format "gain_db of %.3f dB and the closed-loop %.3f dB differ by %.3f dB, more than %g dB" $bench $closed $gap $limit]
    }
    return {}
}

# one bench of signoff/kc_amp.toml on the schematic at tt_27: its printed figures
proc schematic_figures {bench} {
    global root
    if {[catch {exec env -C $root signoff sim signoff/kc_amp.toml $bench --schematic --corner tt_27 2>@1} output]} {
        error "signoff sim $bench failed: [lindex [split $output \n] end]"
    }
    log_figures [file join $root build signoff kc_amp.sim.$bench spec $bench tt_27 run.log]
}

test gain-gap-inside {0.49 dB apart, in either order, passes} -body {
    list [gain_gap 59.77 60.26 0.5] [gain_gap 60.26 59.77 0.5]
} -result {{} {}}

test gain-gap-past {0.51 dB apart, in either order, fails} -body {
    list [gain_gap 59.77 60.28 0.5] [gain_gap 60.28 59.77 0.5]
} -result {{gain_db of 59.770 dB and the closed-loop 60.280 dB differ by 0.510 dB, more than 0.5 dB} {gain_db of 60.280 dB and the closed-loop 59.770 dB differ by 0.510 dB, more than 0.5 dB}}

test gain-log-missing {a missing log fails} -body {
    log_figures [file join [scratch gain_log] run.log]
} -returnCodes error -match glob -result {no log *run.log}

test gain-log-garbled {a figure that is no number fails} -body {
    set path [file join [scratch gain_garbled] run.log]
    spit $path "gain_cl_db = 5.97x+01\n"
    log_figures $path
} -returnCodes error -match glob -result {gain_cl_db = 5.97x+01 in * is not a finite number}

test gain-log-no-figure {a log without the figure fails} -body {
    set path [file join [scratch gain_none] run.log]
    spit $path "gain_cl_vv = 9.888\n"
    figure [log_figures $path] gain_cl_db
} -returnCodes error -result {no figure gain_cl_db, only: gain_cl_vv}

# the open-loop gain of the schematic two ways (design review, TR1)
test gain-schematic-tt27 {the stb bench's gain in the gain-10 network agrees with the closed-loop operating points within 0.5 dB} -body {
    set bench [figure [schematic_figures stb] gain_db]
    set closed [figure [schematic_figures gain] gain_cl_db]
    gain_gap $bench $closed 0.5
} -result {}

cleanupTests
