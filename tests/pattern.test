package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require kutro

proc centres {pattern} {
    set sums {}
    set r 0
    foreach row $pattern {
        set k 0
        foreach label $row {
            if {$label ne "D"} {
                dict lappend sums $label [list $k $r]
            }
            incr k
        }
        incr r
    }
    set result {}
    foreach label [lsort [dict keys $sums]] {
        set places [dict get $sums $label]
        set x [expr {[tcl::mathop::+ {*}[lmap p $places {lindex $p 0}]] / double([llength $places])}]
        set y [expr {[tcl::mathop::+ {*}[lmap p $places {lindex $p 1}]] / double([llength $places])}]
        lappend result $label $x $y
    }
    return $result
}

test pattern-one-row {one row is ABBA with a dummy at each end} -body {
    kutro::pair_pattern 4 1
} -result {{D A B B A A B B A D}}

test pattern-two-rows {two rows are cross-coupled} -body {
    kutro::pair_pattern 4 2
} -result {{D A B A B D} {D B A B A D}}

foreach {fingers rows} {2 1 4 1 8 1 2 2 4 2 6 2} {
    test pattern-centroid-$fingers-$rows "A and B share their centroid at $fingers fingers in $rows rows" -body {
        lassign [centres [kutro::pair_pattern $fingers $rows]] - ax ay - bx by
        list [expr {$ax == $bx && $ay == $by}] [expr {[llength [lindex [kutro::pair_pattern $fingers $rows] 0]] - 2}]
    } -result [list 1 [expr {2 * $fingers / $rows}]]
}

proc counts {ratios} {
    set counts {}
    set k 1
    foreach ratio $ratios {
        dict set counts $k $ratio
        incr k
    }
    return $counts
}

test pattern-mirror-one-row {1:1:10:10 in one row: the tens interleaved, the ones in the middle} -body {
    kutro::mirror_pattern [counts {1 1 10 10}] 1
} -result {{D 3 4 3 4 3 4 3 4 3 4 1 2 4 3 4 3 4 3 4 3 4 3 D}}

test pattern-mirror-two-rows {1:1:10:10 in two rows, each the other turned} -body {
    kutro::mirror_pattern [counts {1 1 10 10}] 2
} -result {{D 3 4 3 4 3 1 4 3 4 3 4 D} {D 4 3 4 3 4 2 3 4 3 4 3 D}}

# groups of two or more off the centre, and single units whose image through the
# centre is no single unit: {count of those, units, row lengths}
proc off_centre {pattern} {
    set places {}
    set r 0
    foreach row $pattern {
        set k 0
        foreach label $row {
            if {$label ne "D"} {
                dict lappend places $label [list $k $r]
            }
            incr k
        }
        incr r
    }
    set all [concat {*}[dict values $places]]
    set cx [expr {[tcl::mathop::+ {*}[lmap p $all {lindex $p 0}]] / double([llength $all])}]
    set cy [expr {[tcl::mathop::+ {*}[lmap p $all {lindex $p 1}]] / double([llength $all])}]
    set singles {}
    set off 0
    dict for {label units} $places {
        if {[llength $units] == 1} {
            lappend singles {*}$units
            continue
        }
        set x [expr {[tcl::mathop::+ {*}[lmap p $units {lindex $p 0}]] / double([llength $units])}]
        set y [expr {[tcl::mathop::+ {*}[lmap p $units {lindex $p 1}]] / double([llength $units])}]
        if {abs($x - $cx) > 1e-9 || abs($y - $cy) > 1e-9} {
            incr off
        }
    }
    foreach p $singles {
        set image [list [expr {round(2 * $cx - [lindex $p 0])}] [expr {round(2 * $cy - [lindex $p 1])}]]
        if {$image ni $singles || abs(2 * $cx - round(2 * $cx)) > 1e-9 || abs(2 * $cy - round(2 * $cy)) > 1e-9} {
            incr off
        }
    }
    list $off [llength $all] [lsort -unique [lmap row $pattern {llength $row}]]
}

foreach {ratios rows} {{1 1 10 10} 1 {1 1 10 10} 2 {2 2 20 20} 2 {1 3} 1 {3 5 4} 2 {1 1 1 1 6} 2 {2 4 6} 1} {
    test pattern-mirror-centroid-[join $ratios :]-$rows "$ratios in $rows rows: groups of two or more on the centre, single units in pairs about it" -body {
        off_centre [kutro::mirror_pattern [counts $ratios] $rows]
    } -result [list 0 [tcl::mathop::+ {*}$ratios] [expr {[tcl::mathop::+ {*}$ratios] / $rows + 2}]]
}

# capacitors in rows: every unit and its partner turned about the centre

test pattern-carray-four-rows {10:10:4:4 in four rows of seven, the lower two rows turned into the upper two} -body {
    kutro::carray_pattern [counts {10 10 4 4}] 4
} -result {{1 2 3 4 1 2 1} {2 1 2 3 4 1 2} {2 1 4 3 2 1 2} {1 2 1 4 3 2 1}}

test pattern-carray-singles {two single units go nearest the centre, one turned into the other} -body {
    kutro::carray_pattern [counts {8 1 1}] 2
} -result {{1 1 2 1 1} {1 1 3 1 1}}

test pattern-carray-spare {places left over go next to the ring, in pairs about the centre} -body {
    kutro::carray_pattern [counts {10 4}] 4
} -result {{D 1 2 1} {1 1 2 1} {1 2 1 1} {1 2 1 D}}

foreach {counts rows columns} {{10 10 4 4} 4 7 {12 4} 4 4 {12 4} 2 8 {20 2} 2 11 {10 4 2} 4 4 {8 1 1} 2 5 {10 1 1} 3 4 {10 2} 5 4 {10 4} 4 4 {6 6 1 1 1 1} 3 6 {2 2} 8 1} {
    test pattern-carray-centroid-[join $counts :]-$rows "$counts in $rows rows: every capacitor on the centre, single units in pairs about it" -body {
        lassign [off_centre [kutro::carray_pattern [counts $counts] $rows]] off units lengths
        list $off $units $lengths [llength [kutro::carray_pattern [counts $counts] $rows]]
    } -result [list 0 [tcl::mathop::+ {*}$counts] $columns $rows]
}

foreach {name counts rows message} {
    odd {3 1} 2 {no common centroid in 2 rows*}
    singles-odd {8 1 1 1} 4 {no common centroid in 4 rows*}
    singles-only {1 1} 2 {only single units*}
} {
    test pattern-carray-refused-$name "$counts in $rows rows is refused" -body {
        kutro::carray_pattern [counts $counts] $rows
    } -returnCodes error -match glob -result $message
}

test netlist-subckt {the netlist writer gives one line a device} -body {
    kutro::subckt t {a b} [list [kutro::mos_line X1 {a b b b} sg13_hv_nmos 1.5 0.45]]
} -result ".subckt t a b\nX1 a b b b sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1\n.ends t\n"

test options-pairs {options must come in pairs} -body {
    kutro::options test {a 1} {-a}
} -returnCodes error -result {test: options must be given as -name value pairs}

cleanupTests
