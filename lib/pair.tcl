# matched pair: A and B in common-centroid rows, dummies at the row ends

proc kutro::pair {name args} {
    set who kutro::pair
    set p [options $who {device sg13_hv_nmos w 1.0 l 0.45 fingers 2 rows 1 ring 0.40 source_bus 0.40 shield 0 kit ihp-sg13g2 out build} $args]
    check_mos $who $name $p
    dict with p {}
    check_count $who fingers $fingers 2 32 1
    if {$shield ni {0 1}} {
        fail $who shield "= $shield is unknown; allowed: 0 or 1"
    }

    set pattern [pair_pattern $fingers $rows]
    prepare $out $name
    set drawn [array_draw $name $device $w $l $pattern {A ga B gb} {A da B db} s b $ring $source_bus $shield]

    pin_buses $drawn {da db ga gb s}

    set devices {}
    set count [dict create A 0 B 0 D 0]
    foreach row $pattern {
        foreach label $row {
            set n [dict get $count $label]
            dict incr count $label
            switch $label {
                A {set nodes {da ga s b}}
                B {set nodes {db gb s b}}
                D {set nodes {b b b b}}
            }
            lappend devices [mos_line X$label$n $nodes $device $w $l]
        }
    }
    write $out $name [subckt $name {da db ga gb s b} $devices]
    return $name
}
