# tclsh tools/runtime.tcl FOLDER ?CPU?: where the time of a sign-off run went, from the
# run folders that it left in FOLDER (build/signoff/NAME), as a table of each bench's
# runs, the checks that signoff times itself and each fault; CPU is GNU time's figure
# for the whole run, printed beside the sum
#
# a run's time is the wall time from its deck's writing to its log's last line, read
# to the millisecond; ngspice runs one thread and signoff starts no more runs than there
# are cores, so this is the run's CPU time plus any wait for a core

package require json

namespace eval runtime {}

# a file's modification time in seconds, to the millisecond
proc runtime::stamp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    if {[catch {exec stat -c %.3Y $path} text] || ![string is double -strict $text]} {
        error "stat could not read the time of $path: $text"
    }
    return $text
}

# the seconds between a command's writing (NAME.cmd or NAME.sp) and its log's last line
proc runtime::span {start log} {
    if {![file exists $start]} {
        error "no [file tail $start] in [file dirname $start]"
    }
    if {![file exists $log]} {
        error "[file dirname $log] holds [file tail $start] but no [file tail $log]"
    }
    set seconds [expr {[stamp $log] - [stamp $start]}]
    if {$seconds < 0} {
        error "[file tail $log] in [file dirname $log] is older than [file tail $start]"
    }
    return $seconds
}

# every run of every bench under FOLDER/spec: {bench seconds}
proc runtime::runs {folder} {
    set found {}
    foreach bench [lsort [glob -nocomplain -types d -directory [file join $folder spec] *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            lappend found [list [file tail $bench] [span [file join $run run.sp] [file join $run run.log]]]
        }
    }
    return $found
}

# each bench's runs and seconds, the costliest first
proc runtime::benches {runs} {
    set sums {}
    foreach run $runs {
        lassign $run bench seconds
        dict update sums $bench entry {
            if {![info exists entry]} {
                set entry {0 0.0}
            }
            set entry [list [expr {[lindex $entry 0] + 1}] [expr {[lindex $entry 1] + $seconds}]]
        }
    }
    set rows [lmap {bench entry} $sums {list $bench {*}$entry}]
    lsort -real -decreasing -index 2 $rows
}

# the seconds that signoff gives each check in its report: {check seconds}
proc runtime::checks {folder names} {
    set path [file join $folder report.json]
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || ![dict exists $report checks]} {
        error "$path is no sign-off report with checks"
    }
    set found {}
    foreach name $names {
        if {![dict exists $report checks $name seconds]} {
            error "$path gives no time for the check $name"
        }
        set seconds [dict get $report checks $name seconds]
        if {![string is double -strict $seconds]} {
            error "$path gives the check $name the time '$seconds'"
        }
        lappend found [list $name $seconds]
    }
    return $found
}

# each fault's steps, as signoff logs them (patch, build, then a sign-off run or a
# command), with the bench runs of the former: {fault {step seconds runs} ...}
proc runtime::faults {folder} {
    set found {}
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
        set steps {}
        foreach step {patch build run command} {
            set log [file join $fault $step.log]
            if {[file exists $log.cmd]} {
                set runs [expr {$step eq "run" ? [llength [runs [file join $fault run]]] : ""}]
                lappend steps [list $step [span $log.cmd $log] $runs]
            }
        }
        if {![llength [lsearch -all -index 0 -regexp $steps {^(run|command)$}]]} {
            error "$fault holds neither a sign-off run nor a command"
        }
        lappend found [list [file tail $fault] {*}$steps]
    }
    return $found
}

# the table, in Markdown
proc runtime::table {folder {cpu {}}} {
    if {![file isdirectory $folder]} {
        error "no sign-off folder at $folder"
    }
    set name [file tail $folder]
    set runs [runs $folder]
    if {![llength $runs]} {
        error "$folder holds no bench run"
    }
    set lines [list "| $name | runs | seconds | seconds a run |" "|---|---|---|---|"]
    set total 0.0
    set count 0
    foreach row [benches $runs] {
        lassign $row bench number seconds
        lappend lines [format "| bench %s | %d | %.1f | %.2f |" $bench $number $seconds [expr {$seconds / $number}]]
        set total [expr {$total + $seconds}]
        incr count $number
    }
    lappend lines [format "| all benches | %d | %.1f | |" $count $total]

    set sum $total
    foreach check [checks $folder {pex lvs drc}] {
        lassign $check check seconds
        lappend lines [format "| check %s (wall) | | %.1f | |" $check $seconds]
        set sum [expr {$sum + $seconds}]
    }
    foreach fault [faults $folder] {
        foreach step [lrange $fault 1 end] {
            lassign $step step seconds number
            lappend lines [format "| fault %s: %s | %s | %.1f | |" [lindex $fault 0] $step $number $seconds]
            set sum [expr {$sum + $seconds}]
        }
    }
    lappend lines [format "| sum | | %.1f | |" $sum]
    if {$cpu ne ""} {
        lappend lines [format "| CPU of the whole run (GNU time) | | %.1f | |" $cpu]
    }
    join $lines \n
}

if {[info exists argv0] && [file tail $argv0] eq "runtime.tcl"} {
    if {[llength $argv] ni {1 2} || ([llength $argv] == 2 && ![string is double -strict [lindex $argv 1]])} {
        puts "runtime: usage: tclsh tools/runtime.tcl FOLDER ?CPU?"
        exit 1
    }
    if {[catch {runtime::table {*}$argv} text]} {
        puts "runtime: $text"
        exit 1
    }
    puts $text
}
