# the amplifier's top cell kc_amp: kc_amp_rnet under kc_amp_core on the core's
# axis. The nets they share run on metal4 lanes in the channel between them, each
# pair of nets on one lane height and on columns mirrored about the axis; the
# block's signal ports reach the cell's bottom edge on metal3, and vdd and vss are
# labelled at the left ends of the core's rails

# the nets of the channel, top lane first; a pair takes one lane on both sides
proc kutro::top_lanes {} {
    list {zp zn} {outp outn} q pb vcm
}

# the ports that leave at the bottom edge, and the inner nets labelled in the top
# cell (those of the core on their trunks, the others on their lanes)
proc kutro::top_edge {{design {}}} {
    concat {inp inn outp outn vcm ibias} [trim_pins $design]
}

# the core's inner nets, labelled in the top cell under the names of signoff's
# flattened netlist (xcore/x becomes xcore_x), so that a probe or a nodeset reaches
# them under a layout fault too, when only the top cell's labels name nets
proc kutro::top_inner {design} {
    core_labels $design
}

# direction and use of each port, for the LEF
proc kutro::top_classes {} {
    set classes [dict create inp {input signal} inn {input signal} outp {output signal} outn {output signal} \
        vcm {input signal} ibias {input signal} vdd {inout power} vss {inout ground}]
    foreach pin [trim_pins {offset_trim 1}] {
        dict set classes $pin {input signal}
    }
    return $classes
}

# the span of y of the metal3 column through (x, y): boxes that hold x, joined where
# they touch (spans_at on the boxes turned about the diagonal)
proc kutro::column_span {boxes x y} {
    set turned [lmap box $boxes {
        lassign $box x0 y0 x1 y1
        list $y0 $x0 $y1 $x1
    }]
    foreach run [spans_at $turned $x] {
        if {$y >= [lindex $run 0] - 1e-6 && $y <= [lindex $run 1] + 1e-6} {
            return $run
        }
    }
    error "kutro::amp_top: no metal3 column through $x $y"
}

# a child's port: its column's x and the span of its trunk, shifted by dy
proc kutro::top_column {pins metal3 port dy} {
    lassign [dict get $pins $port] layer x y
    if {$layer ni {metal3 via3}} {
        error "kutro::amp_top: port $port lies on $layer, not on a metal3 trunk"
    }
    lassign [column_span $metal3 $x $y] a b
    list $x [expr {$a + $dy}] [expr {$b + $dy}]
}

proc kutro::amp_top {out} {
    variable bus
    variable via
    variable lane_pitch
    variable lane_gap
    set name kc_amp
    set half [expr {$bus / 2.0}]
    path search [concat [file join $out mag] [path search]]
    set schematic [built_schematic $out $name kutro::amp_top]
    set design [read_design [file join $out sizing kc_amp.dict]]

    # the children, their pins and their own metal3
    set core kc_amp_core
    set rnet kc_amp_rnet
    set core_ports [cell_ports $out $core]
    set rnet_ports [cell_ports $out $rnet]
    set core_pins [cell_pins $out $core [concat $core_ports [top_inner $design]]]
    set rnet_pins [cell_pins $out $rnet $rnet_ports]
    set core_metal3 [dict get [gds_read [file join $out gds $core.gds] $core 1] 30/0]
    set rnet_metal3 [dict get [gds_read [file join $out gds $rnet.gds] $rnet 1] 30/0]
    lassign [dict get $core_pins {}] cx0 cy0 cx1 cy1
    lassign [dict get $rnet_pins {}] rx0 ry0 rx1 ry1

    # the schematic's nets of each child's ports
    set text [read [set channel [open $schematic]]]
    close $channel
    if {![regexp -line {^xcore (.*) kc_amp_core$} $text - core_nets] ||
            ![regexp -line {^xrnet (.*) kc_amp_rnet$} $text - rnet_nets] ||
            ![regexp -line {^\.subckt kc_amp (.*)$} $text - ports]} {
        error "kutro::amp_top: $schematic has no kc_amp with the instances xcore and xrnet"
    }
    if {[llength $core_nets] != [llength $core_ports] || [llength $rnet_nets] != [llength $rnet_ports]} {
        error "kutro::amp_top: the instances in $schematic do not match the ports of $core and $rnet"
    }

    # the channel under the core, and the network under it
    set lanes [top_lanes]
    set top [expr {$cy0 - 2 * $lane_gap}]
    set heights {}
    set k 0
    foreach group $lanes {
        foreach net $group {
            dict set heights $net [expr {$top - ($k + 0.5) * $lane_pitch}]
        }
        incr k
    }
    set bottom [expr {$top - $k * $lane_pitch - 2 * $lane_gap}]
    set dy [snap [expr {$bottom - $ry1}]]
    set edge [expr {$ry0 + $dy - 2 * $lane_gap}]

    prepare $out $name {mag gds}
    load $name -silent
    box values 0um 0um 0um 0um
    getcell $core child 0 0
    identify xcore
    box values 0um ${dy}um 0um ${dy}um
    getcell $rnet child 0 0
    identify xrnet

    # every column of each net: x, the end at its child, and whether it leaves up
    set columns {}
    foreach port $core_ports net $core_nets {
        if {$net in {vdd vss}} {
            continue
        }
        lassign [top_column $core_pins $core_metal3 $port 0.0] x a b
        dict lappend columns $net [list $x $a -1]
    }
    foreach port $rnet_ports net $rnet_nets {
        lassign [top_column $rnet_pins $rnet_metal3 $port $dy] x a b
        if {$net in [top_edge $design] && ![dict exists $heights $net]} {
            dict lappend columns $net [list $x $a -1]
        } else {
            dict lappend columns $net [list $x $b 1]
        }
    }

    # a pair's columns start at the same height, so the wires are mirrored
    foreach group {{zp zn} {outp outn} {inp inn}} {
        foreach sense {-1 1} {
            set ends {}
            foreach net $group {
                foreach column [dict get $columns $net] {
                    lassign $column x end up
                    if {$up == $sense} {
                        lappend ends $end
                    }
                }
            }
            if {![llength $ends]} {
                continue
            }
            set common [expr {$sense < 0 ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}]
            foreach net $group {
                dict set columns $net [lmap column [dict get $columns $net] {
                    lassign $column x end up
                    list $x [expr {$up == $sense ? $common : $end}] $up
                }]
            }
        }
    }

    # columns to their lane, to the rail (vss) or to the bottom edge (ports)
    lassign [dict get $core_pins vss] - - rail_vss
    lassign [dict get $core_pins vdd] - - rail_vdd
    dict for {net list} $columns {
        set xs {}
        foreach column $list {
            lassign $column x end up
            if {$net eq "vss"} {
                set far $rail_vss
            } elseif {$up == -1 && $net in [top_edge $design]} {
                set far $edge
            } else {
                set far [dict get $heights $net]
            }
            set reach [expr {$far == $edge ? 0.0 : $half}]
            if {$far < $end} {
                rect metal3 [expr {$x - $half}] [expr {$far - $reach}] [expr {$x + $half}] [expr {$end + $half}]
            } else {
                rect metal3 [expr {$x - $half}] [expr {$end - $half}] [expr {$x + $half}] [expr {$far + $reach}]
            }
            if {$net eq "vss"} {
                square via3 $x $rail_vss $via
            } elseif {[dict exists $heights $net]} {
                square via3 $x [dict get $heights $net] $via
                lappend xs $x
            }
        }
        if {[llength $xs] > 1} {
            set y [dict get $heights $net]
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
        }
    }

    # ports: the signals at the bottom edge, vdd and vss at the left ends of their rails
    set index 1
    foreach port $ports {
        if {$port in {vdd vss}} {
            set y [expr {$port eq "vdd" ? $rail_vdd : $rail_vss}]
            rect metal4 $cx0 [expr {$y - 1.0}] [expr {$cx0 + 2.0}] [expr {$y + 1.0}]
            pin $port $index metal4 $cx0 [expr {$y - 0.1}] [expr {$cx0 + 0.2}] [expr {$y + 0.1}]
        } else {
            set found [lmap column [dict get $columns $port] {
                lassign $column x end up
                expr {$up == -1 ? $x : [continue]}
            }]
            if {[llength $found] != 1} {
                error "kutro::amp_top: port $port has [llength $found] columns to the edge"
            }
            set x [lindex $found 0]
            pin $port $index metal3 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + 0.2}]
        }
        if {![dict exists [top_classes] $port]} {
            error "kutro::amp_top: port $port has no direction"
        }
        lassign [dict get [top_classes] $port] class use
        port $index class $class
        port $index use $use
        incr index
    }

    # the inner nets: those of the channel on their lanes, the core's on their trunks
    foreach group $lanes {
        foreach net $group {
            if {$net in $ports} {
                continue
            }
            set xs [lmap column [dict get $columns $net] {lindex $column 0}]
            set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set y [dict get $heights $net]
            box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
            label $net c metal4
        }
    }
    foreach net [top_inner $design] {
        lassign [dict get $core_pins $net] layer x y
        square metal3 $x $y $bus
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label xcore_$net c metal3
    }

    write $out $name ""
    copy_extblock $out $name [lmap cell [dict keys [dict get $design cells]] {
        expr {[dict get $design cells $cell primitive] eq "rarray" ? $cell : [continue]}
    }]
    return $name
}
