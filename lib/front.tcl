# the second release's top cell kc_front: kc_bias beside kc_amp, its out1 feeding
# the amplifier's ibias, its out2 to out4 brought to pins (architecture, Second
# release, Amplifier with its reference). kc_bias stands to the left of kc_amp,
# flipped so that its trunks face the amplifier, with its bottom on the
# amplifier's; out1 runs on a metal4 lane under the two cells to the amplifier's
# ibias column; the signal ports and out2 to out4 reach the cell's bottom edge on
# metal3, and vdd and vss are metal4 straps from the left edge to the ends of the
# amplifier's rails, which the reference's own trunks rise to

# the ports of kc_front in order, and the net that joins the two blocks
proc kutro::front_ports {{trim {}}} {
    concat {inp inn outp outn vcm out2 out3 out4 vdd vss} $trim
}

proc kutro::front_inner {} {
    list ibias
}

# the amplifier's inner nets that the benches probe (op reads vddp, zp and q) and
# that the warm start sets, labelled again in kc_front under the names of signoff's
# flattened netlist, where xamp/zp becomes xamp_zp, so a probe or a nodeset reaches
# them under a layout fault too, when only the top cell's labels name nets
proc kutro::front_probes {design} {
    set probes [dict create xamp_zp zp xamp_zn zn xamp_q q xamp_pb pb]
    foreach net [top_inner $design] {
        dict set probes xamp_xcore_$net xcore_$net
    }
    return $probes
}

# direction and use of each port, for the LEF
proc kutro::front_classes {} {
    dict create inp {input signal} inn {input signal} outp {output signal} outn {output signal} \
        vcm {input signal} out2 {output signal} out3 {output signal} out4 {output signal} \
        vdd {inout power} vss {inout ground} trim_sign {input signal} trim0 {input signal} trim1 {input signal} \
        trim2 {input signal} trim3 {input signal} trim4 {input signal} trim5 {input signal}
}

# the instance lines of kc_front; the reference has out1 to out4, as its sizing
# dictionary names them, and kc_front takes four; the amplifier's trim pins, where
# its sizing dictionary amp has the option, become kc_front's
proc kutro::front_subckt {design {amp {}}} {
    set outs [bias_outputs $design]
    if {$outs ne {out1 out2 out3 out4}} {
        error "kutro::front: kc_bias has the outputs $outs, and kc_front takes out1 to out4"
    }
    set trim [trim_pins $amp]
    join [list ".subckt kc_front [join [front_ports $trim]]" \
        "xbias ibias out2 out3 out4 vdd vss kc_bias" \
        [join [concat xamp inp inn outp outn vcm ibias vdd vss $trim kc_amp]] \
        ".ends kc_front"] \n
}

# the nets of kc_front's instances, read back from its schematic: instance, cell
# and nets, in the order of the lines
proc kutro::front_instances {schematic {trim {}}} {
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.subckt kc_front ([^\n]*)\n(.*?)\n\.ends kc_front} $text - ports body]} {
        error "kutro::front: $schematic has no subcircuit kc_front"
    }
    if {$ports ne [front_ports $trim]} {
        error "kutro::front: kc_front in $schematic has the ports $ports, not [front_ports $trim]"
    }
    set instances {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        dict set instances [lindex $words end] [lrange $words 1 end-1]
    }
    foreach cell {kc_bias kc_amp} {
        if {![dict exists $instances $cell]} {
            error "kutro::front: kc_front in $schematic places no $cell"
        }
    }
    return $instances
}

# the span of y of a child's metal3 trunk through its pin, in the child's own
# coordinates
proc kutro::front_trunk {metal3 pins port} {
    lassign [dict get $pins $port] layer x y
    if {$layer ni {metal3 via3}} {
        error "kutro::front: port $port lies on $layer, not on a metal3 trunk"
    }
    column_span $metal3 $x $y
}

proc kutro::front_top {out} {
    variable bus
    variable via
    variable lane_pitch
    variable lane_gap
    set name kc_front
    set half [expr {$bus / 2.0}]
    path search [concat [file join $out mag] [path search]]
    set schematic [built_schematic $out $name kutro::front]
    set amp_design [read_design [file join $out sizing kc_amp.dict]]
    set trim [trim_pins $amp_design]
    set instances [front_instances $schematic $trim]
    set bias_nets [dict get $instances kc_bias]
    set amp_nets [dict get $instances kc_amp]

    # the children's pins by the nets of kc_front, and their metal3
    set bias_ports [cell_ports $out kc_bias]
    set amp_ports [cell_ports $out kc_amp]
    set bias_pins [cell_pins $out kc_bias [concat $bias_ports [bias_inner]]]
    set amp_pins [cell_pins $out kc_amp [concat $amp_ports [dict values [front_probes $amp_design]]]]
    set bias_metal3 [dict get [gds_read [file join $out gds kc_bias.gds] kc_bias 1] 30/0]
    set amp_metal3 [dict get [gds_read [file join $out gds kc_amp.gds] kc_amp 1] 30/0]
    lassign [dict get $bias_pins {}] bx0 by0 bx1 by1
    lassign [dict get $amp_pins {}] ax0 ay0 ax1 ay1

    # the reference flipped about x = 0 and moved: its trunks, once on its left,
    # face the amplifier across a gap of two lane gaps, and the bottoms align
    set gap [expr {2 * $lane_gap}]
    set dx [snap [expr {$ax0 - $gap - (-$bx0)}]]
    set dy [snap [expr {$ay0 - $by0}]]
    set left [expr {-$bx1 + $dx}]

    # the lane of out1 under both cells, and the bottom edge under it
    set lane [expr {$ay0 - $lane_gap - 0.5 * $lane_pitch}]
    set edge [expr {$ay0 - 2 * $lane_gap - $lane_pitch}]

    prepare $out $name {mag gds}
    load $name -silent
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell kc_bias h child 0 0
    identify xbias
    box values 0um 0um 0um 0um
    getcell kc_amp child 0 0
    identify xamp

    # each trunk of the reference in kc_front's coordinates: x and its span of y
    set trunks {}
    foreach port $bias_ports net $bias_nets {
        lassign [dict get $bias_pins $port] layer x y
        lassign [front_trunk $bias_metal3 $bias_pins $port] a b
        dict set trunks $net [list [expr {-$x + $dx}] [expr {$a + $dy}] [expr {$b + $dy}]]
    }

    # out1 to ibias: the reference's trunk down to the lane, the lane on metal4 to
    # the amplifier's ibias column, and that column down from the amplifier's edge
    set joint [lindex [front_inner] 0]
    lassign [dict get $trunks $joint] xb a b
    set k [lsearch -exact $amp_nets $joint]
    if {$k < 0} {
        error "kutro::front: kc_amp takes no $joint in $schematic"
    }
    lassign [dict get $amp_pins [lindex $amp_ports $k]] layer xa ya
    if {$layer ne "metal3" || abs($ya - $ay0) > 0.2} {
        error "kutro::front: the amplifier's [lindex $amp_ports $k] is not a metal3 pin at its bottom edge"
    }
    rect metal3 [expr {$xb - $half}] [expr {$lane - $half}] [expr {$xb + $half}] [expr {$a + $half}]
    rect metal3 [expr {$xa - $half}] [expr {$lane - $half}] [expr {$xa + $half}] [expr {$ay0 + $half}]
    rect metal4 [expr {$xb - $half}] [expr {$lane - $half}] [expr {$xa + $half}] [expr {$lane + $half}]
    square via3 $xb $lane $via
    square via3 $xa $lane $via
    box values [snap [expr {($xb + $xa) / 2.0 - 0.1}]]um [snap [expr {$lane - 0.1}]]um \
        [snap [expr {($xb + $xa) / 2.0 + 0.1}]]um [snap [expr {$lane + 0.1}]]um
    label $joint c metal4

    # the amplifier's probed inner nets, each on a square of its own metal
    dict for {probe net} [front_probes $amp_design] {
        lassign [dict get $amp_pins $net] layer x y
        if {$layer ni {metal3 metal4}} {
            error "kutro::front: the amplifier's $net is labelled on $layer, not on metal3 or metal4"
        }
        square $layer $x $y $bus
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $probe c $layer
    }

    # the reference's inner nets, likewise, where the flip puts their trunks' labels
    foreach net [bias_inner] {
        lassign [dict get $bias_pins $net] layer x y
        if {$layer ni {metal3 via3}} {
            error "kutro::front: the reference's $net is labelled on $layer, not on a metal3 trunk"
        }
        set x [expr {-$x + $dx}]
        set y [expr {$y + $dy}]
        square metal3 $x $y $bus
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label xbias_$net c metal3
    }

    # the supplies: a strap from the left edge to each of the amplifier's rail ends,
    # and the reference's trunk up to it
    set straps {}
    foreach net {vdd vss} {
        set k [lsearch -exact $amp_nets $net]
        lassign [dict get $amp_pins [lindex $amp_ports $k]] layer xa ya
        if {$layer ne "metal4" || abs($xa - $ax0) > 0.2} {
            error "kutro::front: the amplifier's $net is not a metal4 pin at its left edge"
        }
        rect metal4 $left [expr {$ya - 1.0}] [expr {$ax0 + 2.0}] [expr {$ya + 1.0}]
        lassign [dict get $trunks $net] xb a b
        if {$ya < $b} {
            error "kutro::front: the amplifier's $net rail lies below the top of the reference's trunk"
        }
        rect metal3 [expr {$xb - $half}] [expr {$a - $half}] [expr {$xb + $half}] [expr {$ya + $half}]
        square via3 $xb $ya $via
        dict set straps $net $ya
    }

    # the ports: the signals of the amplifier and the spare outputs at the bottom
    # edge, on metal3, the supplies on their straps at the left edge
    set index 1
    foreach port [front_ports $trim] {
        if {[dict exists $straps $port]} {
            set y [dict get $straps $port]
            pin $port $index metal4 $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}]
        } elseif {$port in $amp_nets} {
            lassign [dict get $amp_pins [lindex $amp_ports [lsearch -exact $amp_nets $port]]] layer x y
            if {$layer ne "metal3" || abs($y - $ay0) > 0.2} {
                error "kutro::front: the amplifier's $port is not a metal3 pin at its bottom edge"
            }
            rect metal3 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$ay0 + $half}]
            pin $port $index metal3 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + 0.2}]
        } elseif {[dict exists $trunks $port]} {
            lassign [dict get $trunks $port] x a b
            rect metal3 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$a + $half}]
            pin $port $index metal3 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + 0.2}]
        } else {
            error "kutro::front: port $port reaches neither child"
        }
        lassign [dict get [front_classes] $port] class use
        port $index class $class
        port $index use $use
        incr index
    }

    write $out $name ""

    # the resistor arrays of both blocks get their EXTBlock boxes back
    set arrays {}
    foreach block {kc_amp kc_bias} {
        set design [read_design [file join $out sizing $block.dict]]
        dict for {cell spec} [dict get $design cells] {
            if {[dict get $spec primitive] eq "rarray"} {
                lappend arrays $cell
            }
        }
    }
    copy_extblock $out $name $arrays
    return $name
}
