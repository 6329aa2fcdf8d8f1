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

test netlist-subckt {the netlist writer gives one line a device} -body {
    kutro::subckt t {a b} [list [kutro::mos_line X1 {a b b b} sg13_hv_nmos 1.5 0.45]]
} -result ".subckt t a b\nX1 a b b b sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1\n.ends t\n"

test options-pairs {options must come in pairs} -body {
    kutro::options test {a 1} {-a}
} -returnCodes error -result {test: options must be given as -name value pairs}

cleanupTests
