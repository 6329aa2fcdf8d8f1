# cap_cmim unit array: named capacitors of parallel units about a common centroid,
# in one row or more, inside a ring of dummy units whose plates are tied together

proc kutro::carray {name args} {
    set who kutro::carray
    set p [options $who {device cap_cmim w 3.0 l 6.4 capacitors {c10 10 c1 1} rows 1 mirror 0 kit ihp-sg13g2 out build} $args]
    check_name $who $name
    check_kit $who [dict get $p kit]
    dict with p {}
    if {$device ne "cap_cmim"} {
        fail $who device "= $device is unknown; allowed: cap_cmim"
    }
    check_count $who rows $rows 1 8
    if {$mirror ni {0 1}} {
        fail $who mirror "= $mirror is unknown; allowed: 0 or 1"
    }
    if {[llength $capacitors] % 2 || [llength $capacitors] < 4 || [llength $capacitors] > 8} {
        fail $who capacitors "= {$capacitors} must list 2 to 4 capacitors as name and unit count"
    }
    set counts {}
    set labels {}
    set index 1
    foreach {capacitor count} $capacitors {
        if {![regexp {^c[a-z0-9]*$} $capacitor] || [dict exists $labels $capacitor]} {
            fail $who capacitors "= {$capacitors} names $capacitor; allowed distinct names c followed by letters or digits"
        }
        if {![string is integer -strict $count] || $count < 1} {
            fail $who capacitors "= {$capacitors} holds $count units; allowed positive whole numbers"
        }
        dict set counts $index $count
        dict set labels $capacitor $index
        incr index
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total > 64} {
        fail $who capacitors "= {$capacitors} makes $total units; allowed at most 64"
    }

    # every top plate net needs a TopMetal2 track of 2 um at a 4 um pitch across the unit
    set tracks [dict size $labels]
    set lmin [expr {4.0 * $tracks - 1.6}]
    check_size $who w $w 2.30 30
    check_size $who l $l [format %.2f $lmin] 30
    if {[catch {carray_pattern $counts $rows} grid]} {
        fail $who capacitors "= {$capacitors} has $grid"
    }

    prepare $out $name
    set drawn [carray_draw $name $w $l $grid $labels]

    # the mirror image about the cell's vertical middle, for the other side of a pair
    # of arrays placed about an axis
    if {$mirror} {
        lassign [cell_box] x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        select area
        sideways
        select clear
        set pins {}
        dict for {net pin} [dict get $drawn pins] {
            lassign $pin layer x y
            dict set pins $net [list $layer [expr {$x0 + $x1 - $x}] $y]
        }
        dict set drawn pins $pins
    }

    set ports {}
    dict for {capacitor label} $labels {
        lappend ports ${capacitor}p ${capacitor}n
    }
    set index 1
    foreach net [concat $ports b] {
        lassign [dict get $drawn pins $net] layer x y
        pin $net $index $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        incr index
    }

    set devices {}
    foreach unit [dict get $drawn units] {
        lassign $unit instance top bottom
        lappend devices [list $instance [list $top $bottom] cap_cmim [list w [number $w]u l [number $l]u m 1]]
    }
    write $out $name [subckt $name [concat $ports b] $devices]
    return $name
}

# the active rows, bottom up, without the ring. One row is mirrored about its middle
# as a mirror's row is. In two rows or more every unit has a partner of its own
# capacitor turned by 180 degrees about the centre, so each capacitor's centroid is
# the centre in both directions. Single units go in pairs nearest the centre, and
# spare places (D) fill the first and last places of the grid, next to the ring.

proc kutro::carray_pattern {counts rows} {
    if {$rows == 1} {
        return [list [lrange [lindex [mirror_pattern $counts 1] 0] 1 end-1]]
    }
    if {![llength [lmap count [dict values $counts] {expr {$count > 1 ? 1 : [continue]}}]]} {
        error "only single units, so no common centroid to hold them to"
    }
    set singles {}
    set halves {}
    dict for {label count} $counts {
        if {$count == 1} {
            lappend singles $label
        } elseif {$count % 2} {
            error "no common centroid in $rows rows: every unit needs a partner turned about the centre, so odd counts must be single units, an even number of them"
        } else {
            dict set halves $label [expr {$count / 2}]
        }
    }
    if {[llength $singles] % 2} {
        error "no common centroid in $rows rows: every unit needs a partner turned about the centre, so odd counts must be single units, an even number of them"
    }

    # an even number of places, so that no place is its own partner
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$rows * $columns % 2} {
        incr columns
    }
    set places [expr {$rows * $columns}]
    set half [expr {$places / 2}]

    # single units nearest the centre, each with its pair's partner
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set order {}
    for {set i 0} {$i < $half} {incr i} {
        set distance [expr {hypot($i / $columns - $centre_row, $i % $columns - $centre_column)}]
        lappend order [list $i $distance]
    }
    set cell {}
    set nearest [lsort -real -index 1 $order]
    foreach {a b} $singles place [lrange $nearest 0 [expr {[llength $singles] / 2 - 1}]] {
        set i [lindex $place 0]
        dict set cell $i $a
        dict set cell [expr {$places - 1 - $i}] $b
    }

    # the rest of the first half in order: spare places, then the halves interleaved
    set free {}
    for {set i 0} {$i < $half} {incr i} {
        if {![dict exists $cell $i]} {
            lappend free $i
        }
    }
    set spare [expr {($places - $total) / 2}]
    set fill [concat [lrepeat $spare D] [spread $halves]]
    foreach i $free label $fill {
        dict set cell $i $label
        dict set cell [expr {$places - 1 - $i}] $label
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set k 0} {$k < $columns} {incr k} {
            lappend row [dict get $cell [expr {$r * $columns + $k}]]
        }
        lappend grid $row
    }
    return $grid
}

proc kutro::carray_draw {name w l grid labels} {
    variable via

    load ${name}_unit -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1 doports 0]]
    lassign [layer_box metal5] mx0 my0 mx1 my1
    lassign [layer_box mimcc] tx0 ty0 tx1 ty1
    set pitch [expr {$mx1 - $mx0 + 1.0}]
    set rise [expr {$my1 - $my0 + 1.0}]

    # the active rows 0 to rows - 1 in columns 1 to columns, one ring of dummies about them
    set rows [llength $grid]
    set columns [expr {[llength [lindex $grid 0]] + 2}]
    load ${name}_h -silent
    for {set r -1} {$r <= $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            set x [snap [expr {$k * $pitch}]]
            set y [snap [expr {$r * $rise}]]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell ${name}_unit child 0 0
        }
    }
    flatten $name
    load $name
    cellname delete ${name}_h
    cellname delete ${name}_unit

    # dummy plates joined into one ring on TopMetal1 and Metal5, spare places with it
    set ring {}
    for {set r -1} {$r <= $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            if {$r < 0 || $r == $rows || $k == 0 || $k == $columns - 1 || [lindex $grid $r [expr {$k - 1}]] eq "D"} {
                lappend ring [list $k $r]
            }
        }
    }
    foreach cell $ring {
        lassign $cell k r
        foreach {dk dr} {1 0 0 1} {
            if {[list [expr {$k + $dk}] [expr {$r + $dr}]] ni $ring} {
                continue
            }
            set x [expr {$k * $pitch}]
            set y [expr {$r * $rise}]
            set x2 [expr {($k + $dk) * $pitch}]
            set y2 [expr {($r + $dr) * $rise}]
            rect metal5 [expr {$x + $mx0}] [expr {$y + $my0}] [expr {$x2 + $mx1}] [expr {$y2 + $my1}]
            rect metal6 [expr {$x + $tx0}] [expr {$y + $ty0}] [expr {$x2 + $tx1}] [expr {$y2 + $ty1}]
        }
    }
    # top and bottom plates of the ring tied in the gap after the first dummy below
    set x [expr {($mx1 + $pitch + $mx0) / 2.0}]
    set y [expr {-$rise}]
    square via5 $x $y 0.62

    # in each row, top plates on TopMetal2 tracks and bottom plates on Metal4 tracks.
    # One row ends its tracks at the ring. More rows run them out of the ring, top plate
    # tracks to TopMetal1 bars on the left and bottom plate tracks to Metal3 bars on the
    # right, so Metal1 to Metal3 stay free over the array
    set nets [dict keys $labels]
    set count [llength $nets]
    set first [expr {$pitch + $mx0}]
    set last [expr {($columns - 2) * $pitch + $mx1}]
    set left [expr {$mx0 - 3.0}]
    set right [expr {($columns - 1) * $pitch + $mx1 + 1.0}]
    set pins {}
    set tops {}
    set bottoms {}
    set j 0
    foreach net $nets {
        set label [dict get $labels $net]
        set offset_top [expr {($j - ($count - 1) / 2.0) * 4.0}]
        set offset_bottom [expr {($j - ($count - 1) / 2.0) * 0.6}]
        dict set tops $label $offset_top
        dict set bottoms $label $offset_bottom
        set bar_top [expr {$left - 4.0 * $j}]
        set bar_bottom [expr {$right + 0.8 * $j}]
        for {set r 0} {$r < $rows} {incr r} {
            set yt [expr {$r * $rise + $offset_top}]
            set yb [expr {$r * $rise + $offset_bottom}]
            if {$rows == 1} {
                rect metal7 $first [expr {$yt - 1.0}] $last [expr {$yt + 1.0}]
                rect metal4 $first [expr {$yb - 0.15}] $last [expr {$yb + 0.15}]
            } else {
                rect metal7 [expr {$bar_top - 1.0}] [expr {$yt - 1.0}] $last [expr {$yt + 1.0}]
                rect metal4 $first [expr {$yb - 0.15}] [expr {$bar_bottom + 0.15}] [expr {$yb + 0.15}]
                square via6 $bar_top $yt 1.9
                square via3 $bar_bottom $yb $via
            }
        }
        if {$rows == 1} {
            dict set pins ${net}p [list metal7 [expr {$first + 0.5}] $offset_top]
            dict set pins ${net}n [list metal4 [expr {$first + 0.3}] $offset_bottom]
        } else {
            set top_end [expr {($rows - 1) * $rise + $offset_top}]
            set bottom_end [expr {($rows - 1) * $rise + $offset_bottom}]
            rect metal6 [expr {$bar_top - 1.0}] [expr {$offset_top - 1.0}] [expr {$bar_top + 1.0}] [expr {$top_end + 1.0}]
            rect metal3 [expr {$bar_bottom - 0.15}] [expr {$offset_bottom - 0.15}] [expr {$bar_bottom + 0.15}] [expr {$bottom_end + 0.15}]
            dict set pins ${net}p [list metal6 $bar_top [expr {($offset_top + $top_end) / 2.0}]]
            dict set pins ${net}n [list metal3 $bar_bottom [expr {($offset_bottom + $bottom_end) / 2.0}]]
        }
        incr j
    }

    # units by place, the ring's last
    set names [dict create {*}[concat {*}[lmap {net label} $labels {list $label $net}]]]
    set units {}
    set index 0
    for {set r 0} {$r < $rows} {incr r} {
        set k 1
        foreach label [lindex $grid $r] {
            set x [expr {$k * $pitch}]
            set y [expr {$r * $rise}]
            if {$label ne "D"} {
                set net [dict get $names $label]
                square via6 $x [expr {$y + [dict get $tops $label]}] 1.9
                square via4 $x [expr {$y + [dict get $bottoms $label]}] $via
                lappend units [list XC$index ${net}p ${net}n]
                incr index
            }
            incr k
        }
    }
    set index 0
    foreach cell $ring {
        lappend units [list XCD$index b b]
        incr index
    }
    dict set pins b [list metal6 [expr {$columns / 2 * $pitch}] [expr {$rows * $rise}]]
    dict create pins $pins units $units
}
