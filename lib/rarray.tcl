# rppd unit array: named resistors of series and parallel units, interleaved
# about a common centroid in one row, a dummy unit at each end, p+ ring around

proc kutro::rarray {name args} {
    set who kutro::rarray
    set p [options $who {device rppd w 0.5 l 1.0 resistors {r1 1 2 r2 10 2} ring 0.40 kit ihp-sg13g2 out build} $args]
    check_name $who $name
    check_kit $who [dict get $p kit]
    dict with p {}
    if {$device ne "rppd"} {
        fail $who device "= $device is unknown; allowed: rppd"
    }
    check_size $who w $w 0.50 20
    check_size $who l $l 0.50 100
    check_range $who ring $ring 0.40 5.0 um
    if {[llength $resistors] % 3 || [llength $resistors] < 6 || [llength $resistors] > 24} {
        fail $who resistors "= {$resistors} must list 2 to 8 resistors as name series parallel"
    }
    set counts {}
    set shapes {}
    set index 1
    foreach {resistor series parallel} $resistors {
        if {![regexp {^r[a-z0-9]*$} $resistor] || [dict exists $shapes $resistor]} {
            fail $who resistors "= {$resistors} names $resistor; allowed distinct names r followed by letters or digits"
        }
        foreach count [list $series $parallel] {
            if {![string is integer -strict $count] || $count < 1} {
                fail $who resistors "= {$resistors} holds $count units; allowed positive whole numbers"
            }
        }
        dict set counts $index [expr {$series * $parallel}]
        dict set shapes $resistor [list $index $series $parallel]
        incr index
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total > 256} {
        fail $who resistors "= {$resistors} makes $total units; allowed at most 256"
    }
    if {[catch {rarray_pattern $counts} row]} {
        fail $who resistors "= {$resistors} has $row"
    }

    prepare $out $name
    set drawn [rarray_draw $name $w $l $row $shapes $ring]

    set ports {}
    foreach resistor [dict keys $shapes] {
        lappend ports ${resistor}p ${resistor}n
    }
    set index 1
    foreach net $ports {
        lassign [dict get $drawn tracks $net] y x
        pin $net $index metal2 [expr {$x + 0.05}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.1}]
        incr index
    }
    pin_ring [dict get $drawn ring] $index

    set devices {}
    foreach unit [dict get $drawn units] {
        lassign $unit instance top bottom
        lappend devices [list $instance [list $top $bottom b] rppd [list w [number $w]u l [number $l]u m 1 b 0]]
    }
    write $out $name [subckt $name [concat $ports b] $devices]

    # Magic writes no EXTBlock over rppd bodies, which the kit's LVS needs
    gds_boxes [file join $out gds $name.gds] $name 111 0 [dict get $drawn bodies]
    return $name
}

# one row mirrored about its middle, as for the mirror, but a resistor of two
# units keeps them beside the middle, so its port wiring stays short

proc kutro::rarray_pattern {counts} {
    mirror_pattern $counts 1
    set halves {}
    set inner {}
    set odd {}
    dict for {label count} $counts {
        if {$count / 2 == 1} {
            lappend inner $label
        } else {
            dict set halves $label [expr {$count / 2}]
        }
        if {$count % 2} {
            lappend odd $label
        }
    }
    set half [concat [spread $halves] $inner]
    list D {*}$half {*}$odd {*}[lreverse $half] D
}

# the row, its units' series links and terminals on tracks above and below

proc kutro::rarray_draw {name w l row shapes ringwidth} {
    variable stub
    variable bus
    variable bus_pitch
    variable via

    load ${name}_unit -silent
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx 1 m 1 guard 0 bar 0 \
        doports 0 full_metal 1 vias 0]]
    lassign [layer_box pres] rx0 ry0 rx1 ry1
    lassign [layer_box pc] cx0 cy0 cx1 cy1
    lassign [layer_box poly] px0 py0 px1 py1
    set pad [expr {$cy1 - 0.08}]
    set pitch [expr {max($px1 - $px0, 0.46) + 0.80}]

    load ${name}_h -silent
    set k 0
    foreach label $row {
        set x [snap [expr {$k * $pitch}]]
        box values ${x}um 0um ${x}um 0um
        getcell ${name}_unit child 0 0
        incr k
    }
    flatten $name
    load $name
    cellname delete ${name}_h
    cellname delete ${name}_unit

    # each unit's top and bottom net: strings take every p-th unit of a resistor
    set places {}
    set k 0
    foreach label $row {
        dict lappend places $label $k
        incr k
    }
    set ends {}
    set units {}
    dict for {resistor shape} $shapes {
        lassign $shape label series parallel
        set mine [dict get $places $label]
        for {set j 0} {$j < $parallel} {incr j} {
            set string {}
            for {set i $j} {$i < [llength $mine]} {incr i $parallel} {
                lappend string [lindex $mine $i]
            }
            set entry ${resistor}p
            set side top
            for {set i 0} {$i < $series} {incr i} {
                set exit [expr {$i == $series - 1 ? "${resistor}n" : "${resistor}_${j}_$i"}]
                set unit [lindex $string $i]
                if {$side eq "top"} {
                    dict set ends $unit [list $entry $exit]
                    set side bottom
                } else {
                    dict set ends $unit [list $exit $entry]
                    set side top
                }
                set entry $exit
            }
        }
    }
    set k 0
    foreach label $row {
        if {$label eq "D"} {
            dict set ends $k {b b}
            lappend units [list XRD$k b b]
        } else {
            lappend units [list XR$k {*}[dict get $ends $k]]
        }
        incr k
    }

    # tracks over each net's span, ports labelled at its middle, bulk over the row
    set last [expr {([llength $row] - 1) * $pitch}]
    set left [expr {-$pitch / 2.0}]
    set right [expr {$last + $pitch / 2.0}]
    set spans {}
    foreach side {0 1} {
        dict for {k pair} $ends {
            set net [lindex $pair $side]
            set x [expr {$k * $pitch}]
            if {[dict exists $spans $side $net]} {
                lassign [dict get $spans $side $net] a b
                dict set spans $side $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $side $net [list $x $x]
            }
        }
    }
    set tracks {}
    set lines {}
    foreach side {0 1} {
        set order {}
        dict for {net span} [dict get $spans $side] {
            lassign $span a b
            if {$net eq "b"} {
                set span [list $left $right]
                set rank 0
            } elseif {[regexp {[pn]$} $net]} {
                set span [list [expr {$a - $stub}] [expr {$b + $stub}]]
                set rank 1
            } else {
                set span [list [expr {$a - $stub}] [expr {$b + $stub}]]
                set rank 2
            }
            lappend order [list $rank $net {*}$span]
        }
        set used {}
        foreach item [lsort -index 0 -integer $order] {
            lassign $item rank net a b
            set t 0
            while {[dict exists $used $t] && [llength [lmap s [dict get $used $t] {
                expr {$a < [lindex $s 1] + 0.5 && $b > [lindex $s 0] - 0.5 ? 1 : [continue]}}]]} {
                incr t
            }
            dict lappend used $t [list $a $b]
            if {$side == 0} {
                set y [expr {$cy1 + 0.50 + $bus / 2.0 + $t * $bus_pitch}]
            } else {
                set y [expr {$cy0 - 0.50 - $bus / 2.0 - $t * $bus_pitch}]
            }
            dict set lines $side $net [list $y $a $b]
            rect metal2 $a [expr {$y - $bus / 2.0}] $b [expr {$y + $bus / 2.0}]
            if {$side == 0 || ![dict exists $tracks $net]} {
                dict set tracks $net [list $y [expr {($a + $b) / 2.0 - 0.15}]]
            }
        }
    }

    # stubs from every pad to its track
    set half [expr {$stub / 2.0}]
    dict for {k pair} $ends {
        set x [expr {$k * $pitch}]
        foreach side {0 1} net $pair {
            lassign [dict get $lines $side $net] y
            if {$side == 0} {
                rect metal1 [expr {$x - $half}] [expr {$pad - 0.08}] [expr {$x + $half}] [expr {$y + $bus / 2.0}]
            } else {
                rect metal1 [expr {$x - $half}] [expr {$y - $bus / 2.0}] [expr {$x + $half}] [expr {-$pad + 0.08}]
            }
            square via1 $x $y $via
        }
    }

    # guard ring, with the bulk tracks landed on its sides
    lassign [cell_box] bx0 by0 bx1 by1
    set ring [ring_draw p [expr {$bx0 - 0.60}] [expr {$by0 - 0.60}] [expr {$bx1 + 0.60}] [expr {$by1 + 0.60}] $ringwidth]
    foreach side {0 1} {
        set y [lindex [dict get $lines $side b] 0]
        rect metal2 [expr {[dict get $ring left] - $half}] [expr {$y - $bus / 2.0}] \
            [expr {[dict get $ring right] + $half}] [expr {$y + $bus / 2.0}]
        square via1 [dict get $ring left] $y $via
        square via1 [dict get $ring right] $y $via
    }

    set bodies {}
    for {set k 0} {$k < [llength $row]} {incr k} {
        set x [expr {$k * $pitch}]
        lappend bodies [list [snap [expr {$x + $rx0 - 0.20}]] [snap $ry0] [snap [expr {$x + $rx1 + 0.20}]] [snap $ry1]]
    }
    dict create tracks $tracks units $units ring $ring bodies $bodies
}
