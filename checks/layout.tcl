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

source [file join [file dirname [info script]] protection.tcl]
