# readers and judges for layouts as Magic extracts them

namespace eval layout {
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable here [file dirname [file normalize [info script]]]
}

proc layout::extract {gds cell folder} {
    variable magicrc
    variable here
    file delete -force $folder
    file mkdir $folder
    if {![file readable $gds]} {
        error "$cell: no layout at $gds"
    }
    set env [list KUTRO_GDS=[file normalize $gds] KUTRO_CELL=$cell KUTRO_DIR=[file normalize $folder]]
    if {[catch {exec env {*}$env magic -dnull -noconsole -rcfile $magicrc [file join $here extract.tcl] \
            > [file join $folder magic.log] 2>@1} message]} {
        error "$cell: Magic could not extract $gds (see [file join $folder magic.log])"
    }
    set ext [file join $folder $cell.ext]
    if {![file exists $ext]} {
        error "$cell: Magic wrote no $cell.ext (see [file join $folder magic.log])"
    }
    return $ext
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
            {^(?:node|substrate) "([^"]+)" } {
                dict lappend result nodes [lindex $match 1]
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

# matched groups: devices alike in model and nets; shorted dummies left out

proc layout::groups {extraction} {
    set groups {}
    foreach device [dict get $extraction devices] {
        set nets [lsort -unique [dict get $device terminals]]
        if {[llength $nets] == 1} {
            continue
        }
        dict lappend groups [list [dict get $device model] {*}$nets] $device
    }
    return $groups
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

# every matched group centred on the centroid of all of them, within tolerance um

proc layout::judge_centroids {extraction tolerance} {
    set groups [groups $extraction]
    if {[dict size $groups] < 2} {
        return [list fail "[dict size $groups] matched group found, so nothing to compare"]
    }
    set unit [dict get $extraction unit]
    set all [concat {*}[dict values $groups]]
    lassign [centroid $all $unit] cx cy
    set worst 0.0
    set where ""
    dict for {key devices} $groups {
        lassign [centroid $devices $unit] x y
        set distance [expr {hypot($x - $cx, $y - $cy)}]
        if {$distance > $worst} {
            set worst $distance
            set where [lrange $key 1 end]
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
