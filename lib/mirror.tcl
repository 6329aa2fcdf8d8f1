# mirror array: devices of integer unit ratios on one gate line, or each on a gate
# of its own, on a common source or each on a source of its own

proc kutro::mirror {name args} {
    set who kutro::mirror
    set p [options $who {device sg13_hv_nmos w 1.0 l 1.0 ratios {1 1 10 10} fingers 1 rows 1 gates common sources common ring 0.40 source_bus 0.40 shield 0 kit ihp-sg13g2 out build} $args]
    check_mos $who $name $p
    dict with p {}
    check_count $who fingers $fingers 1 8
    if {$shield ni {0 1}} {
        fail $who shield "= $shield is unknown; allowed: 0 or 1"
    }
    if {$gates ni {common own}} {
        fail $who gates "= $gates is unknown; allowed: common, own"
    }
    if {$sources ni {common own}} {
        fail $who sources "= $sources is unknown; allowed: common, own"
    }
    if {[llength $ratios] < 2 || [llength $ratios] > 8} {
        fail $who ratios "= {$ratios} must list 2 to 8 devices"
    }
    set counts {}
    set index 1
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            fail $who ratios "= {$ratios} holds $ratio; allowed positive whole numbers"
        }
        set count [expr {$ratio * $fingers}]
        dict set counts $index $count
        incr index
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total > 128} {
        fail $who ratios "= {$ratios} at $fingers fingers a unit makes $total fingers; allowed at most 128"
    }
    if {[catch {mirror_pattern $counts $rows} pattern]} {
        fail $who ratios "= {$ratios} at $fingers fingers a unit in $rows rows has $pattern"
    }
    set drains {}
    set lines {}
    set feeds {}
    dict for {label count} $counts {
        dict set drains $label d$label
        dict set lines $label [expr {$gates eq "own" ? "g$label" : "g"}]
        dict set feeds $label [expr {$sources eq "own" ? "s$label" : "s"}]
    }
    prepare $out $name
    set drawn [array_draw $name $device $w $l $pattern $lines $drains [lindex [dict values $feeds] 0] b $ring $source_bus $shield \
        [expr {$sources eq "own" ? $feeds : {}}]]

    set ports [concat [dict values $drains] [lsort -unique [dict values $lines]] [lsort -unique [dict values $feeds]]]
    pin_buses $drawn $ports

    set devices {}
    set seen {}
    foreach row $pattern {
        foreach label $row {
            set n [expr {[dict exists $seen $label] ? [dict get $seen $label] : 0}]
            dict set seen $label [expr {$n + 1}]
            if {$label eq "D"} {
                lappend devices [mos_line XD$n {b b b b} $device $w $l]
            } else {
                lappend devices [mos_line XM${label}_$n [list d$label [dict get $lines $label] [dict get $feeds $label] b] $device $w $l]
            }
        }
    }
    write $out $name [subckt $name [concat $ports b] $devices]
    return $name
}
