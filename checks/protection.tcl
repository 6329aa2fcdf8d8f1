# the protection check: every pair and mirror of a layout, as Magic writes it, inside a
# closed guard ring of its own type with a dummy at both ends of every row

# flattened copy of a .mag and its extraction: {mag ext}

proc layout::flatten {mag cell folder} {
    step flat.tcl $cell $mag KUTRO_MAG $folder [list ${cell}_flat.mag ${cell}_flat.ext]
}

# rectangles of a flat .mag, by layer; with own, those of the cell itself where it
# places others

proc layout::read_mag {path {own 0}} {
    if {![file readable $path]} {
        error "no layout at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path: not a Magic layout"
    }
    set layers {}
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            continue
        }
        if {[string match "rect *" $line]} {
            if {[llength $line] != 5 || ![string is list $line] || [llength [lmap v [lrange $line 1 end] {expr {[string is integer -strict $v] ? [continue] : $v}}]]} {
                error "$path:$number: a rect line that can't be read"
            }
            dict lappend layers $layer [lrange $line 1 end]
        } elseif {[string match "use *" $line] && !$own} {
            error "$path:$number: the layout is not flat"
        }
    }
    if {$layer ne "end"} {
        error "$path: the layout ends before << end >>"
    }
    return $layers
}

proc layout::rects {layers names} {
    set found {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend found {*}[dict get $layers $name]
        }
    }
    return $found
}

proc layout::inside {rects x y} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
            return 1
        }
    }
    return 0
}

# a grid cut at every edge of the walls and of further shapes, whose cells are
# blocked where a wall covers them; a frame of free cells lies around it

proc layout::grid {walls {cuts {}}} {
    set xs {}
    set ys {}
    foreach rect [concat $walls $cuts] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    if {![llength $xs]} {
        return [dict create xs {} ys {} blocked {}]
    }
    set xs [lsort -integer -unique [concat [expr {[tcl::mathfunc::min {*}$xs] - 10}] $xs [expr {[tcl::mathfunc::max {*}$xs] + 10}]]]
    set ys [lsort -integer -unique [concat [expr {[tcl::mathfunc::min {*}$ys] - 10}] $ys [expr {[tcl::mathfunc::max {*}$ys] + 10}]]]
    set blocked {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[inside $walls {*}[centre [dict create xs $xs ys $ys] [list $i $j]]]} {
                dict set blocked [list $i $j] 1
            }
        }
    }
    dict create xs $xs ys $ys blocked $blocked
}

proc layout::centre {grid cell} {
    lassign $cell i j
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
}

# the cell holding a point, or {} outside the grid
proc layout::cell_of {grid x y} {
    set found {}
    foreach axis {xs ys} value [list $x $y] {
        set edges [dict get $grid $axis]
        set index -1
        for {set k 0} {$k < [llength $edges] - 1} {incr k} {
            if {$value >= [lindex $edges $k] && $value < [lindex $edges $k+1]} {
                set index $k
                break
            }
        }
        if {$index < 0} {
            return {}
        }
        lappend found $index
    }
    return $found
}

# the free cells reached from a cell: {closed cells}, open where they reach the frame
proc layout::flood {grid start} {
    set nx [expr {[llength [dict get $grid xs]] - 1}]
    set ny [expr {[llength [dict get $grid ys]] - 1}]
    set blocked [dict get $grid blocked]
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return [list 0 {}]
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next [list [expr {$i + $di}] [expr {$j + $dj}]]
            if {![dict exists $seen $next] && ![dict exists $blocked $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    list 1 [dict keys $seen]
}

# every MOS device inside a closed ring of its own type, with an n-well filling a
# PMOS ring, and a dummy at both ends of every row. One line a structure.

proc layout::protection {mag cell folder} {
    lassign [flatten $mag $cell $folder] flat ext
    set extraction [read_ext $ext]
    judge_protection [in_units [read_mag $flat] [mag_unit $flat] [dict get $extraction unit]] $extraction
}

# rectangles of a layout in the units of an extraction; Magic writes a .mag in
# lambda or, where the layout needs it, in half lambda, and extracts in half lambda
proc layout::in_units {layers from to} {
    set factor [expr {$from / $to}]
    if {abs($factor - round($factor)) > 1e-9 || round($factor) < 1} {
        error "layout units of $from um are no whole multiple of the extraction's $to um"
    }
    set factor [expr {int(round($factor))}]
    dict map {layer rects} $layers {
        lmap rect $rects {lmap value $rect {expr {$value * $factor}}}
    }
}

# a device's terminals; a resistor's first one in Magic's extraction is its body
proc layout::ends {device} {
    set terminals [dict get $device terminals]
    expr {[dict get $device model] in {rppd rhigh rsil} ? [lrange $terminals 1 end] : $terminals}
}

proc layout::judge_protection {layers extraction} {
    set taps {
        n {hvpsubdiff hvpsubdiffcont psubdiff psubdiffcont hvptapdiff hvptapdiffcont ptapdiff ptapdiffcont}
        p {hvnsubdiff hvnsubdiffcont nsubdiff nsubdiffcont hvntapdiff hvntapdiffcont ntapdiff ntapdiffcont}
    }
    set models {sg13_hv_nmos n sg13_lv_nmos n sg13_hv_pmos p sg13_lv_pmos p rppd n}
    set kinds {sg13_hv_nmos nmos sg13_lv_nmos nmos sg13_hv_pmos pmos sg13_lv_pmos pmos rppd rppd}
    set wells [rects $layers nwell]
    set unit [dict get $extraction unit]
    set grids [dict create n [grid [rects $layers [dict get $taps n]]] p [grid [rects $layers [dict get $taps p]] $wells]]
    set region {}
    set structures {}
    set loose {}
    foreach device [dict get $extraction devices] {
        set model [dict get $device model]
        if {![dict exists $models $model]} {
            continue
        }
        set type [dict get $models $model]
        set grid [dict get $grids $type]
        set cell [cell_of $grid [expr {[dict get $device x] + 0.5}] [expr {[dict get $device y] + 0.5}]]
        if {[dict exists $region $type $cell]} {
            dict lappend structures [dict get $region $type $cell] $device
            continue
        }
        lassign [expr {$cell eq "" ? {0 {}} : [flood $grid $cell]}] closed cells
        if {!$closed} {
            dict lappend loose $type $device
            continue
        }
        set key [list $type [lsort $cells]]
        foreach one $cells {
            dict set region $type $one $key
        }
        dict lappend structures $key $device
    }
    set lines {}
    set ring {n "p+ ring" p "n+ ring in n-well"}
    dict for {type devices} $loose {
        set device [lindex $devices 0]
        lappend lines [list fail [format "%d %s devices with no closed %s around them, the first at (%.3f, %.3f) um" \
            [llength $devices] [dict get $kinds [dict get [lindex $devices 0] model]] [dict get $ring $type] \
            [expr {[dict get $device x] * $unit}] [expr {[dict get $device y] * $unit}]]]
    }
    dict for {key devices} $structures {
        lassign $key type cells
        set problems {}
        if {$type eq "p"} {
            foreach cell $cells {
                if {![inside $wells {*}[centre [dict get $grids p] $cell]]} {
                    lappend problems "the n-well does not fill the ring"
                    break
                }
            }
        }
        set rows {}
        foreach device $devices {
            dict lappend rows [dict get $device y] $device
        }
        foreach y [lsort -integer [dict keys $rows]] {
            set row [lsort -integer -index 1 [lmap d [dict get $rows $y] {list $d [dict get $d x]}]]
            foreach end {first last} place [list 0 end] {
                set device [lindex $row $place 0]
                set nets [lsort -unique [concat [ends $device] [list [dict get $device bulk]]]]
                if {[llength $nets] != 1} {
                    lappend problems [format "the row at y %.3f um has no dummy at its %s end" [expr {$y * $unit}] $end]
                }
            }
        }
        set matched [llength [lmap d $devices {expr {[llength [lsort -unique [ends $d]]] > 1 ? 1 : [continue]}}]]
        set text [format "%s structure at (%.3f, %.3f) um: %d devices, %d matched, in %d rows, closed %s" \
            [dict get $kinds [dict get [lindex $devices 0] model]] [expr {[dict get [lindex $devices 0] x] * $unit}] \
            [expr {[dict get [lindex $devices 0] y] * $unit}] \
            [llength $devices] $matched [dict size $rows] [dict get $ring $type]]
        if {$matched == 0} {
            lappend problems "no matched device"
        }
        if {[llength $problems]} {
            lappend lines [list fail "$text, but [join [lsort -unique $problems] {, }]"]
        } else {
            lappend lines [list pass "$text, dummies at both ends of every row"]
        }
    }
    if {![llength $lines]} {
        lappend lines [list fail "no MOS or rppd device found"]
    }
    return $lines
}
