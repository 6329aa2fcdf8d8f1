# the amplifier's core drawn from its group cells: the cells placed in the bands of
# the sizing dictionary about one vertical axis, every pin taken on metal3 to a
# metal4 lane of its own in the channel beside its line, and each lane run to its
# net's metal3 trunk in a side channel. The sources on vdd and vss of the groups on
# the axis reach their rail on a wide metal3 strap down the axis of their band

namespace eval kutro {
    variable slot 1.0
    variable strap_width 3.0
    variable supply_width 1.0
    variable cell_gap 10.0
}

# the nets that come in mirrored pairs, left side first
proc kutro::core_pairs {} {
    list x xn outp outn zp zn cxp cxn ngp ngn
}

# pairs of inner nets, whose trunks run beside the axis over the cells, so that
# their lanes stay short and X, CX and NG carry little wiring capacitance
proc kutro::core_inner {} {
    list x xn cxp cxn ngp ngn
}

# the core's inner nets, every net of its instance lines that is no port
proc kutro::core_labels {design} {
    set ports [dict get [core_ports $design] order]
    set found {}
    foreach line [amp_core_subckt $design] {
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            if {$net ni $ports && $net ni $found} {
                lappend found $net
            }
        }
    }
    return $found
}

# each instance of the core's netlist: cell -> {port net ...}
proc kutro::core_instances {design out} {
    set found {}
    foreach line [amp_core_subckt $design] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [cell_ports $out $cell]
        if {[llength $ports] != [llength $nets]} {
            error "kutro::amp_core: $cell has [llength $ports] ports, the netlist gives [llength $nets] nets"
        }
        dict set found $cell [concat {*}[lmap port $ports net $nets {list $port $net}]]
    }
    return $found
}

# spans of x of the shapes on one layer that cross the height y, merged
proc kutro::spans_at {boxes y} {
    set spans {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$y >= $y0 - 1e-6 && $y <= $y1 + 1e-6} {
            lappend spans [list $x0 $x1]
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

# a cell's outline, the x of its units' centre, its own metal3 and its pins: layer,
# place, the span of x where a tap may land (the place alone for a fixed pin), and
# the heights of every bus of the pin's net (one a row in a pair or mirror of two
# rows, where a net's buses share their two ends, which differ from net to net)
proc kutro::core_cell {out cell primitive rows} {
    set ports [cell_ports $out $cell]
    set labels [cell_pins $out $cell $ports]
    lassign [dict get $labels {}] x0 y0 x1 y1
    set shapes [gds_read [file join $out gds $cell.gds] $cell]
    set centre [expr {($x0 + $x1) / 2.0}]
    if {$primitive eq "carray"} {
        set vias [dict get $shapes 129/0]
        set centre [expr {([tcl::mathfunc::min {*}[lmap b $vias {lindex $b 0}]] + [tcl::mathfunc::max {*}[lmap b $vias {lindex $b 2}]]) / 2.0}]
    }
    set pins {}
    foreach port $ports {
        lassign [dict get $labels $port] layer x y
        set span [list $x $x]
        set buses [list $y]
        if {$primitive in {pair mirror}} {
            set boxes [dict get $shapes [expr {$layer eq "metal1" ? "8/0" : "10/0"}]]
            foreach run [spans_at $boxes $y] {
                if {$x >= [lindex $run 0] - 1e-6 && $x <= [lindex $run 1] + 1e-6} {
                    set span $run
                }
            }
            foreach box $boxes {
                lassign $box bx0 by0 bx1 by1
                if {$x >= $bx0 - 1e-6 && $x <= $bx1 + 1e-6 && $y >= $by0 - 1e-6 && $y <= $by1 + 1e-6} {
                    set ends [list $bx0 $bx1]
                }
            }
            if {$rows > 1 && $layer eq "metal2"} {
                set buses [lsort -real -unique [lmap box $boxes {
                    lassign $box bx0 by0 bx1 by1
                    expr {abs($bx0 - [lindex $ends 0]) < 1e-6 && abs($bx1 - [lindex $ends 1]) < 1e-6 ? ($by0 + $by1) / 2.0 : [continue]}
                }]]
            }
        }
        dict set pins $port [list $layer $x $y $span $buses]
    }
    set metal3 [expr {[dict exists $shapes 30/0] ? [dict get $shapes 30/0] : {}}]
    dict create box [list $x0 $y0 $x1 $y1] centre $centre pins $pins metal3 $metal3
}

# a place for a stub of metal3 at x over the cell: on no metal3 of the cell's own
proc kutro::core_clear {metal3 x} {
    foreach box $metal3 {
        if {$x > [lindex $box 0] - 0.55 && $x < [lindex $box 2] + 0.55} {
            return 0
        }
    }
    return 1
}

# taps of a placed cell (shifted by dx): a pair's two nets on slots mirrored about
# the axis, other nets on the nearest free slot, fixed pins where they are. The
# strapped pins (supply pins of a group on the axis) get no tap here, since the
# band's strap joins them to the rail; no tap lands on that strap
proc kutro::core_taps {cell info map dx on_axis reserved strapped} {
    variable slot
    set pins [dict get $info pins]
    set metal3 [dict get $info metal3]
    set taps {}
    set used {}
    set order {}
    set loose {}
    foreach port [dict keys $pins] {
        if {$port in $strapped} {
            continue
        }
        lassign [dict get $pins $port] layer x y span
        if {[lindex $span 0] == [lindex $span 1]} {
            dict set taps $port [expr {$x + $dx}]
            lappend used [expr {$x + $dx}]
        } else {
            lappend loose $port
        }
    }
    foreach {left right} [core_pairs] {
        set a [lmap port $loose {expr {[dict get $map $port] eq $left ? $port : [continue]}}]
        set b [lmap port $loose {expr {[dict get $map $port] eq $right ? $port : [continue]}}]
        if {$on_axis && [llength $a] == 1 && [llength $b] == 1} {
            lappend order [list [lindex $a 0] [lindex $b 0]]
        }
    }
    set paired [concat {*}$order]
    foreach port $loose {
        if {$port ni $paired} {
            lappend order [list $port]
        }
    }
    set centre [expr {$on_axis ? 0.0 : [dict get $info centre] + $dx}]
    foreach ports $order {
        set found ""
        for {set k 1} {$k < 2000 && $found eq ""} {incr k} {
            if {[llength $ports] == 2} {
                set places [list [expr {$centre - $k * $slot}] [expr {$centre + $k * $slot}]]
            } else {
                set places [list [expr {$centre + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $slot}]]
            }
            set fits 1
            foreach port $ports place $places {
                lassign [lindex [dict get $pins $port] 3] a b
                if {$place < $a + $dx + 0.6 || $place > $b + $dx - 0.6 || abs($place) < $reserved ||
                        ![core_clear $metal3 [expr {$place - $dx}]]} {
                    set fits 0
                }
                foreach other $used {
                    if {abs($other - $place) < $slot - 1e-6} {
                        set fits 0
                    }
                }
            }
            if {$fits} {
                set found $places
            }
        }
        if {$found eq ""} {
            error "kutro::amp_core: no free slot for [join $ports { and }] of $cell"
        }
        foreach port $ports place $found {
            lappend used $place
            dict set taps $port $place
        }
    }
    return $taps
}

# from a pin's layer to metal3 at (x, y), with a pad on each metal on the way
proc kutro::core_drop {layer x y} {
    variable via
    variable bus
    switch $layer {
        metal1 - metal2 - metal3 {
            rise_to_metal3 $layer $x $y
        }
        metal6 {
            square via5 $x $y 0.62
            square metal5 $x $y 1.2
            square via4 $x $y $via
            square metal4 $x $y $bus
            square via3 $x $y $via
            square metal3 $x $y $bus
        }
        default {
            error "kutro::amp_core: no way down from $layer"
        }
    }
}

proc kutro::amp_core {out} {
    variable bus
    variable via
    variable lane_pitch
    variable lane_gap
    variable slot
    variable strap_width
    variable supply_width
    variable cell_gap
    set name kc_amp_core
    set design [read_design [file join $out sizing kc_amp.dict]]
    set instances [core_instances $design $out]
    set axis [dict get $design axis]
    set bands [dict get $design bands]
    set channel_min [dict get $design channel]
    path search [concat [file join $out mag] [path search]]

    # every line's cells placed about the axis, their pins and where a band's strap serves
    set lines {}
    set supply {pmos vdd nmos vss}
    dict for {band band_lines} $bands {
        foreach groups $band_lines {
            set centres [lmap group $groups {expr {$group in $axis ? $group : [continue]}}]
            set infos {}
            foreach group $groups {
                set cell kc_amp_$group
                dict set infos $group [core_cell $out $cell [dict get $design cells $cell primitive] \
                    [expr {[dict exists $design cells $cell rows] ? [dict get $design cells $cell rows] : 1}]]
            }
            set places {}
            if {[llength $centres]} {
                set middle [lindex $centres 0]
                set k [lsearch -exact $groups $middle]
                lassign [dict get $infos $middle box] x0 y0 x1 y1
                set dx [expr {-[dict get $infos $middle centre]}]
                dict set places $middle $dx
                set edge [expr {$x0 + $dx}]
                foreach group [lreverse [lrange $groups 0 $k-1]] {
                    lassign [dict get $infos $group box] a - b -
                    set dx [expr {$edge - $cell_gap - $b}]
                    dict set places $group $dx
                    set edge [expr {$a + $dx}]
                }
                set edge [expr {$x1 + [dict get $places $middle]}]
                foreach group [lrange $groups $k+1 end] {
                    lassign [dict get $infos $group box] a - b -
                    set dx [expr {$edge + $cell_gap - $a}]
                    dict set places $group $dx
                    set edge [expr {$b + $dx}]
                }
            } else {
                # a line of one side's group beside the other side's, such as the two
                # capacitor arrays, leaves room on the axis for the inner trunks and
                # the shield between them
                set gap [expr {[llength $groups] == 2 ? 2 * $cell_gap : $cell_gap}]
                set whole [expr {$gap * ([llength $groups] - 1)}]
                foreach group $groups {
                    lassign [dict get $infos $group box] a - b -
                    set whole [expr {$whole + $b - $a}]
                }
                set edge [expr {-$whole / 2.0}]
                foreach group $groups {
                    lassign [dict get $infos $group box] a - b -
                    dict set places $group [expr {$edge - $a}]
                    set edge [expr {$edge + $b - $a + $gap}]
                }
            }
            lappend lines [dict create band $band groups $groups infos $infos places $places \
                centre [expr {[llength $centres] ? [lindex $centres 0] : ""}]]
        }
    }

    # the inner trunks beside the axis clear the strap and every fixed pin near the axis
    set base [expr {$strap_width / 2.0 + 0.8}]
    foreach line $lines {
        set group [dict get $line centre]
        if {$group eq ""} {
            continue
        }
        set dx [dict get $line places $group]
        dict for {port pin} [dict get $line infos $group pins] {
            lassign $pin layer x y span
            set place [expr {abs($x + $dx)}]
            if {[lindex $span 0] == [lindex $span 1] && $place < 15.0} {
                set base [expr {max($base, $place + $slot)}]
            }
        }
    }
    set inner_width [expr {[llength [core_inner]] / 2 * $slot}]

    # taps, and each pin's way up or down; the strap of a band takes the supply pins
    # of its groups on the axis
    set pins {}
    set index 0
    foreach line $lines {
        set rail [expr {[dict exists $supply [dict get $line band]] ? [dict get $supply [dict get $line band]] : ""}]
        foreach group [dict get $line groups] {
            set cell kc_amp_$group
            set info [dict get $line infos $group]
            set map [dict get $instances $cell]
            set dx [dict get $line places $group]
            set on_axis [expr {$group eq [dict get $line centre]}]
            set strapped {}
            if {$on_axis && $rail ne ""} {
                set strapped [lmap port [dict keys $map] {expr {[dict get $map $port] eq $rail ? $port : [continue]}}]
            }
            set reserved [expr {$base + $inner_width + 0.3}]
            set taps [core_taps $cell $info $map $dx $on_axis $reserved $strapped]
            lassign [dict get $info box] x0 y0 x1 y1
            dict for {port tap} $taps {
                lassign [dict get $info pins $port] layer x y
                set up [expr {$y >= ($y0 + $y1) / 2.0}]
                lappend pins [dict create line $index cell $cell port $port net [dict get $map $port] \
                    layer $layer x $tap y $y up $up]
            }
            foreach port $strapped {
                lassign [dict get $info pins $port] layer x y span buses
                foreach row $buses {
                    lappend pins [dict create line $index cell $cell port $port net [dict get $map $port] \
                        layer $layer x 0.0 y $row up -1]
                }
            }
        }
        incr index
    }

    # lanes: each pin that leaves up takes one above its line, down one below
    set count [llength $lines]
    set above [lrepeat $count 0]
    set below [lrepeat $count 0]
    foreach pin $pins {
        set width [expr {[dict get $pin net] in {vdd vss} ? $supply_width : $bus}]
        set line [dict get $pin line]
        if {[dict get $pin up] == 1} {
            lset above $line [expr {[lindex $above $line] + $width + $lane_pitch - $bus}]
        } elseif {[dict get $pin up] == 0} {
            lset below $line [expr {[lindex $below $line] + $width + $lane_pitch - $bus}]
        }
    }

    # lines from the top down: the top channel, then each line and the channel below it
    set rail_height 3.0
    set cursor [expr {-$rail_height - $lane_gap}]
    set tops {}
    set bottoms {}
    set starts_above {}
    set starts_below {}
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        lappend starts_above $cursor
        set cursor [expr {$cursor - [lindex $above $i] - $lane_gap}]
        set height 0.0
        foreach group [dict get $line groups] {
            lassign [dict get $line infos $group box] x0 y0 x1 y1
            set height [expr {max($height, $y1 - $y0)}]
        }
        lappend tops $cursor
        set cursor [expr {$cursor - $height}]
        lappend bottoms $cursor
        set cursor [expr {$cursor - $lane_gap}]
        lappend starts_below $cursor
        set cursor [expr {$cursor - [lindex $below $i] - $lane_gap}]
        if {$i < $count - 1} {
            set cursor [expr {$cursor - max(0.0, $channel_min - [lindex $below $i] - [lindex $above [expr {$i + 1}]] - 3 * $lane_gap)}]
        }
    }
    set floor [expr {$cursor - $rail_height}]

    prepare $out $name
    load $name -silent

    # the cells, each with its top at its line's top
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        foreach group [dict get $line groups] {
            lassign [dict get $line infos $group box] x0 y0 x1 y1
            set dx [snap [dict get $line places $group]]
            set dy [snap [expr {[lindex $tops $i] - $y1}]]
            box values ${dx}um ${dy}um ${dx}um ${dy}um
            getcell kc_amp_$group child 0 0
            dict set placed kc_amp_$group [list $dx $dy [expr {$x0 + $dx}] [expr {$x1 + $dx}]]
        }
    }
    set left [tcl::mathfunc::min {*}[lmap {cell place} $placed {lindex $place 2}]]
    set right [tcl::mathfunc::max {*}[lmap {cell place} $placed {lindex $place 3}]]

    # each pin's stub and lane; lanes stack outward from their line
    set next_above $starts_above
    set next_below $starts_below
    set lanes {}
    set straps {}
    foreach pin $pins {
        dict with pin {}
        lassign [dict get $placed $cell] dx dy
        set py [expr {$y + $dy}]
        if {$up == -1} {
            dict lappend straps [expr {$net eq "vdd" ? "vdd" : "vss"}] [list $layer $py]
            continue
        }
        set width [expr {$net in {vdd vss} ? $supply_width : $bus}]
        if {$up} {
            set lane [expr {[lindex $next_above $line] - $width / 2.0}]
            lset next_above $line [expr {$lane - $width / 2.0 - ($lane_pitch - $bus)}]
        } else {
            set lane [expr {[lindex $next_below $line] - $width / 2.0}]
            lset next_below $line [expr {$lane - $width / 2.0 - ($lane_pitch - $bus)}]
        }
        if {$layer in {metal1 metal2 metal3 metal6}} {
            core_drop $layer $x $py
        }
        set half [expr {$bus / 2.0}]
        rect metal3 [expr {$x - $half}] [expr {min($py, $lane) - $half}] [expr {$x + $half}] [expr {max($py, $lane) + $half}]
        square via3 $x $lane $via
        lappend lanes [list $net $x $lane $width]
    }

    # trunks: a pair's nets on mirrored columns, the others on the side of most of their taps
    set pairs [core_pairs]
    set sides {}
    foreach {a b} $pairs {
        dict set sides $a left
        dict set sides $b right
    }
    set nets [lsort -unique [lmap lane $lanes {lindex $lane 0}]]
    foreach net [dict get [core_ports $design] order] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set columns {left {} right {}}
    foreach net $nets {
        if {[dict exists $sides $net]} {
            continue
        }
        set xs [lmap lane $lanes {expr {[lindex $lane 0] eq $net ? [lindex $lane 1] : [continue]}}]
        set mean [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : -1.0}]
        dict set sides $net [expr {$mean < 0 || $net in {vdd vss} ? "left" : "right"}]
    }
    set reach [expr {max(-$left, $right)}]
    set trunks {}
    set k 0
    foreach {a b} [core_inner] {
        set x [expr {$base + $k * $slot}]
        dict set trunks $a [expr {-$x}]
        dict set trunks $b $x
        incr k
    }
    set k 0
    foreach {a b} $pairs {
        if {($a ni $nets && $b ni $nets) || [dict exists $trunks $a]} {
            continue
        }
        set x [expr {$reach + 2 * $lane_gap + ($k + 0.5) * $lane_pitch}]
        dict set trunks $a [expr {-$x}]
        dict set trunks $b $x
        incr k
    }
    set k_left $k
    set k_right $k
    foreach net $nets {
        if {[dict exists $trunks $net]} {
            continue
        }
        if {[dict get $sides $net] eq "left"} {
            dict set trunks $net [expr {-($reach + 2 * $lane_gap + ($k_left + 0.5) * $lane_pitch)}]
            incr k_left
        } else {
            dict set trunks $net [expr {$reach + 2 * $lane_gap + ($k_right + 0.5) * $lane_pitch}]
            incr k_right
        }
    }

    # lanes to their trunks, and each trunk over the span of its lanes
    set spans {}
    foreach lane $lanes {
        lassign $lane net x y width
        set trunk [dict get $trunks $net]
        rect metal4 [expr {min($x, $trunk) - $bus / 2.0}] [expr {$y - $width / 2.0}] [expr {max($x, $trunk) + $bus / 2.0}] [expr {$y + $width / 2.0}]
        square via3 $trunk $y $via
        span_add spans $net $y
    }

    # rails: vdd above everything, vss below, each joined to its trunk and its strap
    set outer [expr {$reach + 2 * $lane_gap + (max($k_left, $k_right) + 1) * $lane_pitch}]
    rect metal4 [expr {-$outer}] [expr {-$rail_height}] $outer 0.0
    rect metal4 [expr {-$outer}] $floor $outer [expr {$floor + $rail_height}]
    foreach net {vdd vss} y [list [expr {-$rail_height / 2.0}] [expr {$floor + $rail_height / 2.0}]] {
        set trunk [dict get $trunks $net]
        square via3 $trunk $y $via
        span_add spans $net $y
    }
    dict for {net span} $spans {
        lassign $span a b
        set x [dict get $trunks $net]
        rect metal3 [expr {$x - $bus / 2.0}] [expr {$a - $bus / 2.0}] [expr {$x + $bus / 2.0}] [expr {$b + $bus / 2.0}]
    }
    set half [expr {$strap_width / 2.0}]
    foreach net {vdd vss} rail [list [expr {-$rail_height / 2.0}] [expr {$floor + $rail_height / 2.0}]] {
        if {![dict exists $straps $net]} {
            continue
        }
        set ys [lmap item [dict get $straps $net] {lindex $item 1}]
        set far [expr {$net eq "vdd" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        rect metal3 [expr {-$half}] [expr {min($far, $rail) - $bus / 2.0}] $half [expr {max($far, $rail) + $bus / 2.0}]
        foreach offset {-1.0 0.0 1.0} {
            square via3 $offset $rail $via
        }
        foreach item [dict get $straps $net] {
            lassign $item layer y
            foreach offset {-1.0 0.0 1.0} {
                if {$layer eq "metal1"} {
                    square via1 $offset $y $via
                    square metal2 $offset $y $bus
                }
                square via2 $offset $y $via
            }
        }
    }

    # a vss track down the axis of the passives band, from the vss strap to below the
    # vdd strap, runs between the inner trunks of each pair, where no strap does; over
    # the line of the two capacitor arrays it rises to metal4 as a shield between them
    set shield_top [expr {[tcl::mathfunc::min {*}[lmap item [dict get $straps vdd] {lindex $item 1}]] - $bus / 2.0 - 2.0}]
    set shield_bottom [tcl::mathfunc::max {*}[lmap item [dict get $straps vss] {lindex $item 1}]]
    set half [expr {$supply_width / 2.0}]
    rect metal3 [expr {-$half}] $shield_bottom $half $shield_top
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {[dict get $line band] ne "passives" || [dict get $line centre] ne ""} {
            continue
        }
        set top [lindex $tops $i]
        set bottom [lindex $bottoms $i]
        rect metal4 [expr {-$half}] $bottom $half $top
        for {set y [expr {$bottom + 1.0}]} {$y < $top - 0.5} {set y [expr {$y + 10.0}]} {
            square via3 0.0 $y $via
        }
    }

    # ports on their trunks, at the top end, vdd and vss on their rails at the axis,
    # where the supply enters; a port that reaches no cell on a stub of its own
    set index 1
    set ports [dict get [core_ports $design] order]
    foreach port $ports {
        if {$port in {vdd vss}} {
            set y [expr {$port eq "vdd" ? -$rail_height / 2.0 : $floor + $rail_height / 2.0}]
            pin $port $index metal4 -0.1 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]
        } elseif {[dict exists $spans $port]} {
            lassign [dict get $spans $port] a b
            set x [dict get $trunks $port]
            pin $port $index metal3 [expr {$x - 0.1}] [expr {$b - 0.1}] [expr {$x + 0.1}] [expr {$b + 0.1}]
        } else {
            set x [dict get $trunks $port]
            rect metal3 [expr {$x - $bus / 2.0}] [expr {$floor - 4.0}] [expr {$x + $bus / 2.0}] [expr {$floor - 2.0}]
            pin $port $index metal3 [expr {$x - 0.1}] [expr {$floor - 3.1}] [expr {$x + 0.1}] [expr {$floor - 2.9}]
        }
        incr index
    }

    # inner nets labelled on their trunks, so that benches can probe them and the
    # warm start's nodesets reach them under a layout fault too
    foreach net [core_labels $design] {
        if {![dict exists $spans $net]} {
            error "kutro::core: the inner net $net has no trunk to label"
        }
        lassign [dict get $spans $net] a b
        set x [dict get $trunks $net]
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$b - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$b + 0.1}]]um
        label $net c metal3
    }

    # the schematic of the groups and the core, and the EXTBlock marks of the rppd
    # arrays, which Magic writes into the core's GDS without them
    set netlist ""
    foreach cell [dict keys $instances] {
        set channel [open [file join $out spice $cell.spice]]
        append netlist [read $channel] \n
        close $channel
    }
    append netlist [join [list ".subckt $name [join $ports]" {*}[amp_core_subckt $design] ".ends $name"] \n] \n
    write $out $name $netlist
    copy_extblock $out $name [lmap cell [dict keys $instances] {
        expr {[dict get $design cells $cell primitive] eq "rarray" ? $cell : [continue]}
    }]
    return $name
}

proc kutro::core_ports {design} {
    dict create order [concat {zp zn q qd outp outn vcm pb pbd ibias vdd vss} [trim_pins $design]]
}
