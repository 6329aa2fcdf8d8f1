# guard ring as a cell of its own, around an empty box at the origin

proc kutro::ring {name args} {
    set who kutro::ring
    set p [options $who {type p width 5.0 height 5.0 ring 0.40 kit ihp-sg13g2 out build} $args]
    check_name $who $name
    check_kit $who [dict get $p kit]
    if {![dict exists $kutro::rings [dict get $p type]]} {
        fail $who type "= [dict get $p type] is unknown; allowed: [join [dict keys $kutro::rings] {, }]"
    }
    check_range $who width [dict get $p width] 1.0 500 um
    check_range $who height [dict get $p height] 1.0 500 um
    check_range $who ring [dict get $p ring] 0.40 5.0 um

    set out [dict get $p out]
    prepare $out $name
    load $name -silent
    set ring [ring_draw [dict get $p type] 0 0 [dict get $p width] [dict get $p height] [dict get $p ring]]
    set y [dict get $ring top]
    set x [expr {[dict get $p width] / 2.0}]
    pin b 1 metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    write $out $name [subckt $name b {}]
    return $name
}
