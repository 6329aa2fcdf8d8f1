# tclsh tools/agree.tcl BEFORE AFTER TOLERANCES: the row values of two sign-off runs
# (their spec/values.csv) side by side, each against its row's tolerance, as a Markdown
# table; it fails where a value moved by more, where a value stands in one run only, or
# where a row has no tolerance

package require csv

namespace eval agree {}

# {key value unit} of each value, the key being the row, where it was taken and, for
# a row with more than one value there (mean less and plus 3 sigma, two loops), its place
proc agree::values {path} {
    if {![file readable $path]} {
        error "no values at $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set found {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        lassign $fields row where value unit
        if {[llength $fields] != 5 || $row eq "" || ![string is double -strict $value]} {
            error "$path line $number is not a row, a place, a number, a unit and a netlist: $line"
        }
        dict incr seen [list $row $where]
        set place [dict get $seen [list $row $where]]
        lappend found [list [list $row $where $place] $value $unit]
    }
    if {![llength $found]} {
        error "$path holds no value"
    }
    return $found
}

# {pattern tolerance unit} of each line 'PATTERN TOLERANCE UNIT'; # starts a comment
proc agree::tolerances {path} {
    if {![file readable $path]} {
        error "no tolerances at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]] || [lindex $words 1] < 0} {
            error "$path line $number is not a row, a tolerance and a unit: $line"
        }
        lappend found $words
    }
    return $found
}

# the first tolerance whose pattern matches the row, in the row's unit
proc agree::tolerance {tolerances row unit} {
    foreach entry $tolerances {
        lassign $entry pattern tolerance given
        if {[string match $pattern $row]} {
            if {$given ne $unit} {
                error "the tolerance of $row is in $given, its values in $unit"
            }
            return $tolerance
        }
    }
    error "no tolerance for the row $row"
}

# the table's lines and the number of values that disagree
proc agree::compare {before after tolerances} {
    set old {}
    foreach entry $before {
        dict set old [lindex $entry 0] [lrange $entry 1 end]
    }
    set new {}
    foreach entry $after {
        dict set new [lindex $entry 0] [lrange $entry 1 end]
    }
    set lines [list "| row | where | before | after | moved | tolerance | |" "|---|---|---|---|---|---|---|"]
    set misses 0
    foreach key [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
        lassign $key row where place
        set label [expr {$place > 1 ? "$where ($place)" : $where}]
        if {![dict exists $old $key] || ![dict exists $new $key]} {
            set side [expr {[dict exists $old $key] ? "before" : "after"}]
            lappend lines "| $row | $label | | | | | only $side |"
            incr misses
            continue
        }
        lassign [dict get $old $key] first unit
        lassign [dict get $new $key] second
        set tolerance [tolerance $tolerances $row $unit]
        set moved [expr {abs($second - $first)}]
        set verdict [expr {$moved <= $tolerance ? "agrees" : "MOVED"}]
        if {$moved > $tolerance} {
            incr misses
        }
        lappend lines [format "| %s | %s | %.6g | %.6g | %.3g | %g %s | %s |" $row $label $first $second $moved $tolerance $unit $verdict]
    }
    list $lines $misses
}

if {[info exists argv0] && [file tail $argv0] eq "agree.tcl"} {
    if {[llength $argv] != 3} {
        puts "agree: usage: tclsh tools/agree.tcl BEFORE AFTER TOLERANCES"
        exit 1
    }
    lassign $argv before after tolerances
    if {[catch {agree::compare [agree::values $before] [agree::values $after] [agree::tolerances $tolerances]} result]} {
        puts "agree: $result"
        exit 1
    }
    lassign $result lines misses
    puts [join $lines \n]
    set count [expr {[llength $lines] - 2}]
    puts "agree: [expr {$count - $misses}] of $count values agree within their tolerances"
    exit [expr {$misses > 0}]
}
