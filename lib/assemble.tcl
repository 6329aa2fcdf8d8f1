# built cells stacked in a column about one vertical axis and joined on metal3 and
# metal4: every pin rises or drops on metal3 to a lane of its own beside its cell,
# and each lane runs on metal4 to its net's trunk in a channel beside the column,
# the two nets of a pair in channels mirrored about the axis, the others on the left

namespace eval kutro {
    variable lane_pitch 0.80
    variable lane_gap 1.20
}

# the ports of a built cell, in the order of its subcircuit
proc kutro::cell_ports {out cell} {
    set channel [open [file join $out spice $cell.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text - ports]} {
        error "kutro::assemble: no subcircuit $cell in [file join $out spice $cell.spice]"
    }
    return $ports
}

# layer and centre in um of each port label of a cell, read from its .mag, whose
# unit is the kit's lambda of 0.01 um, or half of it where Magic saved it so
proc kutro::mag_labels {text} {
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text - numerator denominator]} {
        set unit [expr {0.01 * $numerator / double($denominator)}]
    }
    set labels {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        dict set labels $name [list $layer [expr {($x0 + $x1) * $unit / 2.0}] [expr {($y0 + $y1) * $unit / 2.0}]]
    }
    return $labels
}

proc kutro::cell_pins {out cell ports} {
    set channel [open [file join $out mag $cell.mag]]
    set labels [mag_labels [read $channel]]
    close $channel
    set pins {}
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "kutro::assemble: $cell has no label $port"
        }
        dict set pins $port [dict get $labels $port]
    }
    load $cell -silent
    select top cell
    dict set pins {} [box values]
    return $pins
}

# from a pin's layer up to metal3, with a pad on each metal
proc kutro::rise_to_metal3 {layer x y} {
    variable via
    variable bus
    set steps [dict get {metal1 {via1 via2} metal2 {via2} metal3 {}} $layer]
    foreach cut $steps {
        square $cut $x $y $via
    }
    foreach metal [lrange {metal1 metal2 metal3} [lsearch {metal1 metal2 metal3} $layer] end] {
        square $metal $x $y $bus
    }
}

# children: built cells from bottom to top, with the nets of their ports in order;
# returns the x of each net's trunk, its span of y and the column's top;
# ports: the assembled cell's ports, labelled on their trunks; pairs: nets whose
# trunks are mirrored, the left one first; inner: nets that join children only, with
# trunks and a label at the top of each, which is no port; views: those the assembly
# writes, the schematic's writer keeping the others
proc kutro::assemble {name children ports out {pairs {}} {inner {}} {views {mag gds spice}}} {
    variable bus
    variable via
    variable lane_pitch
    variable lane_gap
    path search [concat [file join $out mag] [path search]]

    # each child's pins, and whether they leave above or below it
    set cells {}
    foreach child $children {
        lassign $child cell nets
        set names [cell_ports $out $cell]
        if {[llength $names] != [llength $nets]} {
            error "kutro::assemble: $cell has [llength $names] ports, given [llength $nets] nets"
        }
        set pins [cell_pins $out $cell $names]
        lassign [dict get $pins {}] x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        set shapes [gds_read [file join $out gds $cell.gds] $cell]
        set vias [expr {[dict exists $shapes 29/0] ? [dict get $shapes 29/0] : {}}]
        set up {}
        set down {}
        foreach port $names net $nets {
            lassign [dict get $pins $port] layer x y
            # a metal2 pin at the end of a bus that a metal3 strap joins (a mirror or
            # pair of two rows) rises at the strap's own via, so the two vias coincide
            if {$layer eq "metal2"} {
                foreach box $vias {
                    lassign $box vx0 vy0 vx1 vy1
                    set vx [expr {($vx0 + $vx1) / 2.0}]
                    if {abs(($vy0 + $vy1) / 2.0 - $y) < 0.01 && abs($vx - $x) < 0.35} {
                        set x $vx
                    }
                }
            }
            set pin [list $net $layer $x $y]
            if {$y >= $middle} {
                lappend up $pin
            } else {
                lappend down $pin
            }
        }
        lappend cells [list $cell [list $x0 $y0 $x1 $y1] [lsort -real -index 2 $up] [lsort -real -index 2 $down]]
    }

    # column: lanes below a cell, the cell centred on the axis, lanes above it
    prepare $out $name $views
    load $name -silent
    set cursor 0.0
    set lanes {}
    set reach 0.0
    foreach item $cells {
        lassign $item cell box up down
        lassign $box x0 y0 x1 y1
        set bottom [expr {$cursor + 2 * $lane_gap + [llength $down] * $lane_pitch}]
        set dy [snap [expr {$bottom - $y0}]]
        set dx [snap [expr {-($x0 + $x1) / 2.0}]]
        set reach [expr {max($reach, -($x0 + $dx), $x1 + $dx)}]
        box values ${dx}um ${dy}um ${dx}um ${dy}um
        getcell $cell child 0 0
        set k 0
        foreach pin $down {
            lassign $pin net layer x y
            set lane [expr {$bottom - $lane_gap - ($k + 0.5) * $lane_pitch}]
            lappend lanes [list $net $layer [expr {$x + $dx}] [expr {$y + $dy}] $lane]
            incr k
        }
        set top [expr {$y1 + $dy}]
        set k 0
        foreach pin $up {
            lassign $pin net layer x y
            set lane [expr {$top + $lane_gap + ($k + 0.5) * $lane_pitch}]
            lappend lanes [list $net $layer [expr {$x + $dx}] [expr {$y + $dy}] $lane]
            incr k
        }
        set cursor [expr {$top + 2 * $lane_gap + [llength $up] * $lane_pitch}]
    }

    # trunks in the channels, one column a net: the pairs first, mirrored, then the
    # other ports on the left, in the order of the ports
    set trunks {}
    set k 0
    foreach {left right} $pairs {
        set x [snap [expr {$reach + 2 * $lane_gap + ($k + 0.5) * $lane_pitch}]]
        dict set trunks $left [expr {-$x}]
        dict set trunks $right $x
        incr k
    }
    foreach port [concat $ports $inner] {
        if {![dict exists $trunks $port]} {
            dict set trunks $port [snap [expr {-$reach - 2 * $lane_gap - ($k + 0.5) * $lane_pitch}]]
            incr k
        }
    }
    set spans {}
    set half [expr {$bus / 2.0}]
    foreach item $lanes {
        lassign $item net layer x y lane
        if {![dict exists $trunks $net]} {
            error "kutro::assemble: net $net of a child is no port of $name"
        }
        set trunk [dict get $trunks $net]
        rise_to_metal3 $layer $x $y
        rect metal3 [expr {$x - $half}] [expr {min($y, $lane) - $half}] [expr {$x + $half}] [expr {max($y, $lane) + $half}]
        rect metal4 [expr {min($x, $trunk) - $half}] [expr {$lane - $half}] [expr {max($x, $trunk) + $half}] [expr {$lane + $half}]
        square via3 $x $lane $via
        square via3 $trunk $lane $via
        span_add spans $net $lane
    }
    set index 1
    foreach port [concat $ports $inner] {
        if {![dict exists $spans $port]} {
            error "kutro::assemble: net $port of $name reaches no child"
        }
        lassign [dict get $spans $port] a b
        set x [dict get $trunks $port]
        rect metal3 [expr {$x - $half}] [expr {$a - $half}] [expr {$x + $half}] [expr {$b + $half}]
        if {$port in $ports} {
            pin $port $index metal3 [expr {$x - 0.1}] [expr {$b - 0.1}] [expr {$x + 0.1}] [expr {$b + 0.1}]
            incr index
        } else {
            box values [snap [expr {$x - 0.1}]]um [snap [expr {$b - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$b + 0.1}]]um
            label $port c metal3
        }
    }
    dict create trunks $trunks spans $spans top $cursor
}
