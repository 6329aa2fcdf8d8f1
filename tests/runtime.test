package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools runtime.tcl]

# a file written at a given time in seconds
proc stamped {path seconds {text ""}} {
    spit $path $text
    exec touch -d @$seconds $path
}

# a run folder of a bench that started at start and ended at end
proc run_folder {folder bench run start end} {
    stamped [file join $folder spec $bench $run run.sp] $start
    stamped [file join $folder spec $bench $run run.log] $end
}

# a sign-off folder with the report's check times
proc signoff_folder {name {report {"checks": {"pex": {"seconds": "3.5"}, "lvs": {"seconds": "1.0"}, "drc": {"seconds": "0.5"}}}}} {
    set folder [file join [scratch runtime_$name] kc_test]
    spit [file join $folder report.json] "{$report}"
    return $folder
}

# the table's verdict: {rc last line}
proc table_run {args} {
    global root
    set rc [catch {exec tclsh [file join $root tools runtime.tcl] {*}$args} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $rc [lindex $lines end]
}

test runtime-span {a run's time to the millisecond, from its deck to its log} -body {
    set folder [signoff_folder span]
    run_folder $folder op tt_27 1000.250 1001.500
    runtime::runs $folder
} -result {{op 1.25}}

test runtime-order {benches by their summed time, the costlier first, in either order of folders} -body {
    set first [signoff_folder order_a]
    run_folder $first aaa tt_27 1000 1002
    run_folder $first aaa tt_0 1000 1002
    run_folder $first zzz tt_27 1000 1005
    set second [signoff_folder order_b]
    run_folder $second aaa tt_27 1000 1005
    run_folder $second zzz tt_27 1000 1002
    run_folder $second zzz tt_0 1000 1002
    list [runtime::benches [runtime::runs $first]] [runtime::benches [runtime::runs $second]]
} -result {{{zzz 1 5.0} {aaa 2 4.0}} {{aaa 1 5.0} {zzz 2 4.0}}}

test runtime-table {the table's rows, each run's mean and the sum with the checks and a fault} -body {
    set folder [signoff_folder table]
    run_folder $folder offset tt_27_sample_1 1000 1002
    run_folder $folder offset tt_27_sample_2 1000 1001
    run_folder $folder op tt_27 1000 1000.5
    stamped [file join $folder faults half build.log.cmd] 2000
    stamped [file join $folder faults half build.log] 2010
    stamped [file join $folder faults half run.log.cmd] 2010
    stamped [file join $folder faults half run.log] 2030
    run_folder [file join $folder faults half run] op tt_27 2011 2029
    split [runtime::table $folder 40] \n
} -result {{| kc_test | runs | seconds | seconds a run |} |---|---|---|---| {| bench offset | 2 | 3.0 | 1.50 |} {| bench op | 1 | 0.5 | 0.50 |} {| all benches | 3 | 3.5 | |} {| check pex (wall) | | 3.5 | |} {| check lvs (wall) | | 1.0 | |} {| check drc (wall) | | 0.5 | |} {| fault half: build |  | 10.0 | |} {| fault half: run | 1 | 20.0 | |} {| sum | | 38.5 | |} {| CPU of the whole run (GNU time) | | 40.0 | |}}

# the one run timed apart: a deck that loops for about a second of CPU, under GNU time
test runtime-against-time {a run's time against GNU time's CPU for the same ngspice run, within 30 %} -body {
    set folder [signoff_folder against]
    set run [file join $folder spec loop tt_27]
    spit [file join $run run.sp] "cpu loop\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet i = 0\nwhile i < 40000\n  let i = i + 1\nend\n.endc\n.end\n"
    spit [file join $run .spiceinit] "set num_threads=1\n"
    exec env -C $run OMP_NUM_THREADS=1 /usr/bin/time -f {%U %S} -o [file join $run time.txt] ngspice -b run.sp > [file join $run run.log] 2>@1
    lassign [slurp [file join $run time.txt]] user system
    set cpu [expr {$user + $system}]
    set table [lindex [lindex [runtime::runs $folder] 0] 1]
    list [expr {$cpu > 0.2}] [expr {abs($table - $cpu) < 0.3 * $cpu + 0.05}]
} -result {1 1}

test runtime-log-missing {a run folder with a deck and no log fails} -body {
    set folder [signoff_folder log]
    run_folder $folder op tt_27 1000 1001
    stamped [file join $folder spec op tt_0 run.sp] 1000
    table_run $folder
} -match glob -result {1 {runtime: */spec/op/tt_0 holds run.sp but no run.log}}

test runtime-deck-missing {a run folder with a log and no deck fails} -body {
    set folder [signoff_folder deck]
    stamped [file join $folder spec op tt_0 run.log] 1000
    table_run $folder
} -match glob -result {1 {runtime: no run.sp in */spec/op/tt_0}}

test runtime-backwards {a log older than its deck fails} -body {
    set folder [signoff_folder backwards]
    run_folder $folder op tt_27 1001 1000
    table_run $folder
} -match glob -result {1 {runtime: run.log in */spec/op/tt_27 is older than run.sp}}

test runtime-no-runs {a folder with no bench run fails} -body {
    table_run [signoff_folder empty]
} -match glob -result {1 {runtime: * holds no bench run}}

test runtime-no-folder {a missing folder fails} -body {
    table_run [file join [scratch runtime_none] kc_none]
} -match glob -result {1 {runtime: no sign-off folder at *kc_none}}

test runtime-report-garbled {a report that is no JSON fails} -body {
    set folder [signoff_folder garbled {"checks": }]
    run_folder $folder op tt_27 1000 1001
    table_run $folder
} -match glob -result {1 {runtime: *report.json is no sign-off report with checks}}

test runtime-report-time {a check without its time fails} -body {
    set folder [signoff_folder time {"checks": {"pex": {"seconds": "3.5"}, "lvs": {"seconds": "x"}, "drc": {"seconds": "0.5"}}}]
    run_folder $folder op tt_27 1000 1001
    table_run $folder
} -match glob -result {1 {runtime: *report.json gives the check lvs the time 'x'}}

test runtime-fault-empty {a fault folder with neither a sign-off run nor a command fails} -body {
    set folder [signoff_folder fault]
    run_folder $folder op tt_27 1000 1001
    stamped [file join $folder faults odd build.log.cmd] 1000
    stamped [file join $folder faults odd build.log] 1001
    table_run $folder
} -match glob -result {1 {runtime: */faults/odd holds neither a sign-off run nor a command}}

test runtime-usage {a CPU figure that is no number fails} -body {
    table_run [signoff_folder usage] lots
} -result {1 {runtime: usage: tclsh tools/runtime.tcl FOLDER ?CPU?}}

cleanupTests
