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

# every matched group of two or more devices centred on the centroid of all such
# groups within tolerance um, single units in pairs about that centre (or alone on
# it), and every transistor group with the same current direction

proc layout::judge_centroids {extraction tolerance} {
    set groups [groups $extraction]
    set unit [dict get $extraction unit]
    set parts {}
    set singles {}
    dict for {key devices} $groups {
        if {[llength $devices] == 1} {
            lappend singles [list [lrange $key 1 end] [lindex $devices 0]]
        } else {
            lappend parts [lrange $key 1 end] $devices
        }
    }
    if {![llength $parts]} {
        return [list fail "[dict size $groups] matched groups, none of two or more devices, so there is no centre to judge against"]
    }
    if {[dict size $groups] < 2} {
        return [list fail "1 matched group found, so nothing to compare"]
    }
    lassign [centroid [concat {*}[dict values $parts]] $unit] cx cy

    set worst -1.0
    set where ""
    foreach {name devices} $parts {
        lassign [centroid $devices $unit] x y
        set distance [expr {hypot($x - $cx, $y - $cy)}]
        if {$distance > $worst} {
            set worst $distance
            set where "{$name}"
        }
    }

    # single units: the closest pairs about the centre first, each unit used once
    set options {}
    for {set i 0} {$i < [llength $singles]} {incr i} {
        lassign [centroid [list [lindex $singles $i 1]] $unit] xi yi
        lappend options [list [expr {hypot($xi - $cx, $yi - $cy)}] $i $i]
        for {set j [expr {$i + 1}]} {$j < [llength $singles]} {incr j} {
            lassign [centroid [list [lindex $singles $i 1] [lindex $singles $j 1]] $unit] x y
            lappend options [list [expr {hypot($x - $cx, $y - $cy)}] $i $j]
        }
    }
    set used {}
    set pairs 0
    foreach option [lsort -real -index 0 $options] {
        lassign $option distance i j
        if {[dict exists $used $i] || [dict exists $used $j]} {
            continue
        }
        dict set used $i 1
        dict set used $j 1
        if {$i != $j} {
            incr pairs
        }
        if {$distance > $worst} {
            set worst $distance
            set where [expr {$i == $j ? "single unit {[lindex $singles $i 0]}" :
                "single units {[lindex $singles $i 0]} and {[lindex $singles $j 0]}"}]
        }
    }

    set text [format "%d groups, largest centroid offset %.4f um (%s), limit %.4f um" \
        [dict size $groups] $worst $where $tolerance]
    if {[llength $singles]} {
        set text [format "%d groups (%d single %s, %d paired about the centre), largest centroid offset %.4f um (%s), limit %.4f um" \
            [dict size $groups] [llength $singles] [expr {[llength $singles] == 1 ? "unit" : "units"}] \
            [expr {2 * $pairs}] $worst $where $tolerance]
    }
    set verdict [expr {$worst <= $tolerance + 1e-9 ? "pass" : "fail"}]
    lassign [judge_directions $groups] good words
    if {$words ne ""} {
        append text ", $words"
    }
    if {!$good} {
        set verdict fail
    }
    list $verdict $text
}

# current direction of the transistor groups: the first diffusion terminal of a
# Magic device lies on its left (or lower) side, and the source is the diffusion net
# that every matched transistor shares, or where each group has one of its own (a
# mirror drawn with -sources own), the group's net named s followed by digits. Each
# group must run one way, the same way as every other, or all must be split evenly
# between both. {good words}

proc layout::judge_directions {groups} {
    set transistors {}
    dict for {key devices} $groups {
        if {![regexp {^(rppd|rhigh|rsil|cap_cmim)$} [lindex $key 0]]} {
            dict set transistors [lrange $key 1 end] $devices
        }
    }
    if {![dict size $transistors]} {
        return {1 ""}
    }
    set common {}
    set first 1
    dict for {name devices} $transistors {
        foreach device $devices {
            set sides [lrange [dict get $device terminals] 1 end]
            if {[llength $sides] != 2} {
                error "a transistor of group {$name} has [llength $sides] diffusion terminals"
            }
            set common [expr {$first ? $sides : [lmap net $common {expr {$net in $sides ? $net : [continue]}}]}]
            set first 0
        }
    }
    set sources {}
    if {[llength [lsort -unique $common]] == 1} {
        dict for {name devices} $transistors {
            dict set sources $name [lindex $common 0]
        }
    } else {
        dict for {name devices} $transistors {
            set own [lsearch -all -inline -regexp [lsort -unique [concat {*}[lmap device $devices {lrange [dict get $device terminals] 1 end}]]] {^s\d+$}]
            if {[llength $own] != 1} {
                return [list 0 "no one source net shared by every matched transistor, so the current direction can't be judged"]
            }
            dict set sources $name [lindex $own 0]
        }
    }
    set states {}
    dict for {name devices} $transistors {
        set source [dict get $sources $name]
        set forward 0
        set backward 0
        foreach device $devices {
            if {[lindex [dict get $device terminals] 1] eq $source} {
                incr forward
            } else {
                incr backward
            }
        }
        if {$forward && $backward && $forward != $backward} {
            set state "$forward one way and $backward the other"
        } elseif {$forward == $backward} {
            set state "split evenly"
        } elseif {$forward} {
            set state "source on the left"
        } else {
            set state "source on the right"
        }
        dict lappend states $state $name
    }
    if {[dict size $states] == 1} {
        return [list 1 "current direction of every transistor group: [lindex [dict keys $states] 0]"]
    }
    list 0 "current direction differs: [join [lmap {state names} $states {format "%s %s" [join [lmap n $names {string cat "{" $n "}"}] " "] $state}] {, }]"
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
source [file join [file dirname [info script]] cuts.tcl]
