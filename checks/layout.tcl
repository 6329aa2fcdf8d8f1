# readers and judges for layouts as Magic extracts them

namespace eval layout {
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable here [file dirname [file normalize [info script]]]
}

proc layout::magic {script environment folder} {
    variable magicrc
    variable here
    if {[catch {exec env {*}$environment magic -dnull -noconsole -rcfile $magicrc [file join $here $script] \
            > [file join $folder magic.log] 2>@1} message]} {
        set lines [split [string trim [read [set channel [open [file join $folder magic.log]]]]] \n]
        close $channel
        error "Magic failed: [lindex $lines end]"
    }
}

# a Magic script on one input into a fresh folder, which must then hold the outputs

proc layout::step {script cell input variable folder outputs} {
    file delete -force $folder
    file mkdir $folder
    if {![file readable $input]} {
        error "$cell: no layout at $input"
    }
    set environment [list $variable=[file normalize $input] KUTRO_CELL=$cell KUTRO_DIR=[file normalize $folder]]
    if {[catch {magic $script $environment $folder} message]} {
        error "$cell: $message (see [file join $folder magic.log])"
    }
    set paths {}
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "$cell: Magic wrote no $output (see [file join $folder magic.log])"
        }
        lappend paths [file join $folder $output]
    }
    return $paths
}

proc layout::extract {gds cell folder} {
    lindex [step extract.tcl $cell $gds KUTRO_GDS $folder [list $cell.ext]] 0
}

# devices, ports and nodes of one .ext file; um per unit from its scale line

proc layout::read_ext {path} {
    if {![file readable $path]} {
        error "no extraction at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create unit {} devices {} ports {} nodes {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        switch -regexp -matchvar match -- $line {
            {^scale (\S+) (\S+) (\S+)$} {
                dict set result unit [expr {[lindex $match 3] / 100.0}]
            }
            {^port "([^"]+)" } {
                dict lappend result ports [lindex $match 1]
            }
            {^node "([^"]+)" } {
                dict lappend result nodes [lindex $match 1]
            }
            {^substrate "([^"]+)" (.*)$} {
                # the bare substrate under a well cell has a global name and no shape
                if {![string match *! [lindex $match 1]] || ![string match "* space *" " [lindex $match 2] "]} {
                    dict lappend result nodes [lindex $match 1]
                }
            }
            {^device (\S+) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} {
                lassign $match - class model x y rest
                set nets [regexp -all -inline {"[^"]*"} $rest]
                if {[llength $nets] < 3} {
                    error "$path:$number: a device line with fewer than three terminals"
                }
                set nets [lmap net $nets {string trim $net \"}]
                dict lappend result devices [dict create model $model x $x y $y \
                    bulk [lindex $nets 0] terminals [lrange $nets 1 end]]
            }
            {^device } {
                error "$path:$number: a device line that can't be read"
            }
        }
    }
    if {[dict get $result unit] eq ""} {
        error "$path: no scale line, so not a Magic extraction"
    }
    return $result
}

# matched groups: transistors alike in model and nets, resistors and capacitors
# joined through nets that are no port into one named element; shorted dummies left out

proc layout::groups {extraction} {
    set groups {}
    set ports [dict get $extraction ports]
    set parent {}
    set passive {}
    set index 0
    foreach device [dict get $extraction devices] {
        set passive_model [regexp {^(rppd|rhigh|rsil|cap_cmim)$} [dict get $device model]]
        # a resistor's first terminal in Magic's extraction is its own body
        set body [regexp {^(rppd|rhigh|rsil)$} [dict get $device model]]
        set nets [lsort -unique [lrange [dict get $device terminals] $body end]]
        if {[llength $nets] == 1} {
            continue
        }
        if {!$passive_model} {
            dict lappend groups [list [dict get $device model] {*}$nets] $device
            continue
        }
        dict set passive $index $device
        dict set parent $index $index
        foreach net $nets {
            if {$net in $ports} {
                continue
            }
            if {[dict exists $parent net:$net]} {
                dict set parent [find $parent $index] [find $parent net:$net]
            } else {
                dict set parent net:$net [find $parent $index]
            }
        }
        incr index
    }
    dict for {index device} $passive {
        set root [find $parent $index]
        set body [regexp {^(rppd|rhigh|rsil)$} [dict get $device model]]
        set ends [lsort [lmap net [lrange [dict get $device terminals] $body end] {expr {$net in $ports ? $net : [continue]}}]]
        dict lappend members $root $device
        dict lappend named $root {*}$ends
    }
    if {[info exists members]} {
        dict for {root devices} $members {
            dict lappend groups [list [dict get [lindex $devices 0] model] {*}[lsort -unique [dict get $named $root]]] {*}$devices
        }
    }
    return $groups
}

proc layout::find {parent key} {
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc layout::centroid {devices unit} {
    set x 0.0
    set y 0.0
    foreach device $devices {
        set x [expr {$x + [dict get $device x]}]
        set y [expr {$y + [dict get $device y]}]
    }
    set count [llength $devices]
    list [expr {$x / $count * $unit}] [expr {$y / $count * $unit}]
}

# every matched group of two or more devices centred on the centroid of all of
# them within tolerance um, and the groups of one device centred there together

proc layout::judge_centroids {extraction tolerance} {
    set groups [groups $extraction]
    if {[dict size $groups] < 2} {
        return [list fail "[dict size $groups] matched group found, so nothing to compare"]
    }
    set unit [dict get $extraction unit]
    set all [concat {*}[dict values $groups]]
    lassign [centroid $all $unit] cx cy
    set parts {}
    set singles {}
    dict for {key devices} $groups {
        if {[llength $devices] == 1} {
            lappend singles {*}$devices
        } else {
            lappend parts [lrange $key 1 end] $devices
        }
    }
    if {[llength $singles]} {
        lappend parts "single devices together" $singles
    }
    set worst 0.0
    set where ""
    foreach {name devices} $parts {
        lassign [centroid $devices $unit] x y
        set distance [expr {hypot($x - $cx, $y - $cy)}]
        if {$distance > $worst} {
            set worst $distance
            set where $name
        }
    }
    set text [format "%d groups, largest centroid offset %.4f um (%s), limit %.4f um" \
        [dict size $groups] $worst $where $tolerance]
    list [expr {$worst <= $tolerance + 1e-9 ? "pass" : "fail"}] $text
}

# a cell with no devices: its ports and its nets as the schematic has them

proc layout::judge_wiring {extraction schematic} {
    if {![file readable $schematic]} {
        return [list fail "no schematic at $schematic"]
    }
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s*(.*)$} $text - ports]} {
        return [list fail "$schematic has no .subckt line"]
    }
    set wanted [lsort $ports]
    set devices [llength [dict get $extraction devices]]
    set found [lsort [dict get $extraction ports]]
    set nodes [llength [dict get $extraction nodes]]
    set problems {}
    if {$devices} {
        lappend problems "$devices devices in the layout, none in the schematic"
    }
    if {$found ne $wanted} {
        lappend problems "ports {$found} in the layout, {$wanted} in the schematic"
    }
    if {$nodes != [llength $wanted]} {
        lappend problems "$nodes nets in the layout, [llength $wanted] in the schematic"
    }
    if {[llength $problems]} {
        return [list fail [join $problems {, }]]
    }
    list pass "no devices, ports {$found}, $nodes nets"
}

# flattened copy of a .mag and its extraction: {mag ext}

proc layout::flatten {mag cell folder} {
    step flat.tcl $cell $mag KUTRO_MAG $folder [list ${cell}_flat.mag ${cell}_flat.ext]
}

# rectangles of a flat .mag, by layer

proc layout::read_mag {path} {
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
        } elseif {[string match "use *" $line]} {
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
    judge_protection [read_mag $flat] [read_ext $ext]
}

proc layout::judge_protection {layers extraction} {
    set taps {
        n {hvpsubdiff hvpsubdiffcont psubdiff psubdiffcont hvptapdiff hvptapdiffcont ptapdiff ptapdiffcont}
        p {hvnsubdiff hvnsubdiffcont nsubdiff nsubdiffcont hvntapdiff hvntapdiffcont ntapdiff ntapdiffcont}
    }
    set models {sg13_hv_nmos n sg13_lv_nmos n sg13_hv_pmos p sg13_lv_pmos p}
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
            [llength $devices] [string map {n nmos p pmos} $type] [dict get $ring $type] \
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
                set nets [lsort -unique [concat [dict get $device terminals] [list [dict get $device bulk]]]]
                if {[llength $nets] != 1} {
                    lappend problems [format "the row at y %.3f um has no dummy at its %s end" [expr {$y * $unit}] $end]
                }
            }
        }
        set matched [llength [lmap d $devices {expr {[llength [lsort -unique [dict get $d terminals]]] > 1 ? 1 : [continue]}}]]
        set text [format "%s structure at (%.3f, %.3f) um: %d devices, %d matched, in %d rows, closed %s" \
            [string map {n nmos p pmos} $type] [expr {[dict get [lindex $devices 0] x] * $unit}] \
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
        lappend lines [list fail "no MOS device found"]
    }
    return $lines
}
