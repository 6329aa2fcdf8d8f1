# cap_cmim unit array: named capacitors of parallel units in one row about a
# common centroid, inside a ring of dummy units whose plates are tied together

proc kutro::carray {name args} {
    set who kutro::carray
    set p [options $who {device cap_cmim w 3.0 l 6.4 capacitors {c10 10 c1 1} kit ihp-sg13g2 out build} $args]
    check_name $who $name
    check_kit $who [dict get $p kit]
    dict with p {}
    if {$device ne "cap_cmim"} {
        fail $who device "= $device is unknown; allowed: cap_cmim"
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
    if {[catch {mirror_pattern $counts 1} pattern]} {
        fail $who capacitors "= {$capacitors} has $pattern"
    }

    prepare $out $name
    set drawn [carray_draw $name $w $l [lindex $pattern 0] $labels]

    set ports {}
    dict for {capacitor label} $labels {
        lappend ports ${capacitor}p ${capacitor}n
    }
    set index 1
    foreach net $ports {
        lassign [dict get $drawn pins $net] layer x y
        pin $net $index $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        incr index
    }
    lassign [dict get $drawn pins b] layer x y
    pin b $index $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

    set devices {}
    foreach unit [dict get $drawn units] {
        lassign $unit instance top bottom
        lappend devices [list $instance [list $top $bottom] cap_cmim [list w [number $w]u l [number $l]u m 1]]
    }
    write $out $name [subckt $name [concat $ports b] $devices]
    return $name
}

proc kutro::carray_draw {name w l row labels} {
    variable via

    load ${name}_unit -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1 doports 0]]
    lassign [layer_box metal5] mx0 my0 mx1 my1
    lassign [layer_box mimcc] tx0 ty0 tx1 ty1
    set pitch [expr {$mx1 - $mx0 + 1.0}]
    set rise [expr {$my1 - $my0 + 1.0}]

    # a row of dummies below and above, and one at each end of the active row
    set columns [llength $row]
    load ${name}_h -silent
    foreach r {-1 0 1} {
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

    # dummy plates joined into one ring on TopMetal1 and Metal5
    set ring {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend ring [list $k -1] [list $k 1]
    }
    lappend ring {0 0} [list [expr {$columns - 1}] 0]
    foreach cell $ring {
        lassign $cell k r
        foreach {dk dr} {1 0 0 1} {
            set other [list [expr {$k + $dk}] [expr {$r + $dr}]]
            if {$other ni $ring} {
                continue
            }
            set x [expr {$k * $pitch}]
            set y [expr {$r * $rise}]
            set x2 [expr {($k + $dk) * $pitch}]
            set y2 [expr {($r + $dr) * $rise}]
            rect metal5 [expr {$x + $mx0}] [expr {$y + $my0}] [expr {$x2 + $mx1}] [expr {$y2 + $my1}]
            if {$dk} {
                rect metal6 [expr {$x + $tx0}] [expr {$y + $ty0}] [expr {$x2 + $tx1}] [expr {$y2 + $ty1}]
            } else {
                rect metal6 [expr {$x + $tx0}] [expr {$y + $ty0}] [expr {$x2 + $tx1}] [expr {$y2 + $ty1}]
            }
        }
    }
    # top and bottom plates of the ring tied in the gap after the first dummy below
    set x [expr {($mx1 + $pitch + $mx0) / 2.0}]
    set y [expr {-$rise}]
    square via5 $x $y 0.62

    # top plates on TopMetal2 tracks, bottom plates on Metal4 tracks, across the active row
    set nets [dict keys $labels]
    set count [llength $nets]
    set first [expr {$pitch + $mx0}]
    set last [expr {($columns - 2) * $pitch + $mx1}]
    set pins {}
    set units {}
    set j 0
    foreach net $nets {
        set yt [expr {($j - ($count - 1) / 2.0) * 4.0}]
        set yb [expr {($j - ($count - 1) / 2.0) * 0.6}]
        rect metal7 $first [expr {$yt - 1.0}] $last [expr {$yt + 1.0}]
        rect metal4 $first [expr {$yb - 0.15}] $last [expr {$yb + 0.15}]
        dict set pins ${net}p [list metal7 [expr {$first + 0.5}] $yt]
        dict set pins ${net}n [list metal4 [expr {$first + 0.3}] $yb]
        dict set tops [dict get $labels $net] $yt
        dict set bottoms [dict get $labels $net] $yb
        incr j
    }
    set names [dict create {*}[concat {*}[lmap {net label} $labels {list $label $net}]]]
    set k 0
    foreach label $row {
        set x [expr {$k * $pitch}]
        if {$label eq "D"} {
            lappend units [list XCD$k b b]
        } else {
            set net [dict get $names $label]
            square via6 $x [dict get $tops $label] 1.9
            square via4 $x [dict get $bottoms $label] $via
            lappend units [list XC$k ${net}p ${net}n]
        }
        incr k
    }
    for {set k 0} {$k < $columns} {incr k} {
        lappend units [list XCD[expr {$columns + $k}] b b] [list XCD[expr {2 * $columns + $k}] b b]
    }
    dict set pins b [list metal6 [expr {$columns / 2 * $pitch}] $rise]
    dict create pins $pins units $units
}
