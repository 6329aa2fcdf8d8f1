# the cuts check: every contact and via area of a layout has at least one cut in the
# GDS that Magic wrote from it. Magic keeps a via in the .mag that has no room for its
# cut, and then writes none, sometimes without a message. A cell that places others is
# judged on its own shapes; the cells it places are judged as cells of their own.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib gds.tcl]

namespace eval layout {
    # cut layer in the GDS of each contact type of the .mag
    variable cut_layers {
        polycont 6/0 hvndiffc 6/0 hvpdiffc 6/0 hvpsubdiffcont 6/0 hvnsubdiffcont 6/0
        ndiffc 6/0 pdiffc 6/0 psubdiffcont 6/0 nsubdiffcont 6/0
        via1 19/0 via2 29/0 via3 49/0 via4 66/0 via5 125/0 via6 133/0 mimcapcontact 129/0
    }
}

proc layout::cuts {mag gds cell} {
    judge_cuts [read_mag $mag 1] [mag_unit $mag] [kutro::gds_read $gds $cell 1]
}

# um per unit of a .mag of the ihp-sg13g2 technology, whose lambda is 0.01 um

proc layout::mag_unit {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tech (\S+)$} $text - tech] || $tech ne "ihp-sg13g2"} {
        error "$path: not a layout of the ihp-sg13g2 technology"
    }
    set scale {1 1}
    regexp -line {^magscale (\d+) (\d+)$} $text - numerator denominator
    if {[info exists numerator]} {
        set scale [list $numerator $denominator]
    }
    expr {0.01 * [lindex $scale 0] / double([lindex $scale 1])}
}

# rectangles that touch or overlap, joined into areas: lists of rectangles

proc layout::areas {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        dict set parent $i $i
    }
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [list $i [lindex $rects $i 0]]
    }
    set order [lsort -integer -index 1 $order]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a 0]
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b 0]
            lassign [lindex $rects $j] u0 v0 u1 v1
            if {$u0 > $x1} {
                break
            }
            if {$v0 <= $y1 && $v1 >= $y0} {
                dict set parent [find $parent $i] [find $parent $j]
            }
        }
    }
    set areas {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend areas [find $parent $i] [lindex $rects $i]
    }
    dict values $areas
}

# a point in or on the edge of any of the rectangles, which Magic may split along a cut's centre

proc layout::covers {rects x y} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return 1
        }
    }
    return 0
}

proc layout::judge_cuts {layers unit shapes} {
    variable cut_layers
    set problems {}
    set counts {}
    set total 0

    # areas of every contact type, by the cut layer that they share
    set areas {}
    foreach layer [lsort [dict keys $layers]] {
        if {![regexp {(c|cont|contact)$|^via} $layer]} {
            continue
        }
        if {![dict exists $cut_layers $layer]} {
            error "contact layer $layer has no known cut layer"
        }
        foreach area [areas [dict get $layers $layer]] {
            dict lappend areas [dict get $cut_layers $layer] [list $layer $area]
        }
    }
    foreach cut_layer [lsort -unique [dict values $cut_layers]] {
        set mine [expr {[dict exists $areas $cut_layer] ? [dict get $areas $cut_layer] : {}}]
        set cuts [expr {[dict exists $shapes $cut_layer] ? [dict get $shapes $cut_layer] : {}}]
        if {![llength $mine] && ![llength $cuts]} {
            continue
        }
        set hits [lrepeat [llength $mine] 0]
        foreach cut $cuts {
            lassign $cut x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0 / $unit}]
            set y [expr {($y0 + $y1) / 2.0 / $unit}]
            set found -1
            set k 0
            foreach item $mine {
                if {[covers [lindex $item 1] $x $y]} {
                    set found $k
                    break
                }
                incr k
            }
            if {$found < 0} {
                lappend problems [format "a %s cut at (%.3f, %.3f) um lies in no contact area" \
                    $cut_layer [expr {$x * $unit}] [expr {$y * $unit}]]
            } else {
                lset hits $found [expr {[lindex $hits $found] + 1}]
            }
        }
        foreach item $mine hit $hits {
            lassign $item layer area
            if {$hit == 0} {
                set xs [concat {*}[lmap rect $area {lmap {x y} $rect {set x}}]]
                set ys [concat {*}[lmap rect $area {lmap {x y} $rect {set y}}]]
                lassign [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] x0 y0 x1 y1
                lappend problems [format "the %s area at (%.3f, %.3f) um, %.3f by %.3f um, has no cut" \
                    $layer [expr {$x0 * $unit}] [expr {$y0 * $unit}] [expr {($x1 - $x0) * $unit}] [expr {($y1 - $y0) * $unit}]]
            }
        }
        lappend counts "[llength $mine] areas with [llength $cuts] cuts on $cut_layer"
        incr total [llength $mine]
    }
    if {$total == 0} {
        return [list [list fail "no contact or via area found"]]
    }
    if {[llength $problems]} {
        set more [expr {[llength $problems] > 3 ? " and [expr {[llength $problems] - 3}] more" : ""}]
        return [list [list fail "[join [lrange $problems 0 2] {, }]$more"]]
    }
    list [list pass "[join $counts {, }], every area cut"]
}

