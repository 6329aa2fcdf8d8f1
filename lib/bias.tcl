# bias reference netlist writer: kc_bias from its group cells

# the group cells from the bottom of the layout up, each with its instance and the
# nets of its ports in order
proc kutro::bias_children {design} {
    set outs [bias_outputs $design]
    list \
        {xnmos kc_bias_nmos {ng pg ng vss rs vss}} \
        {xrs kc_bias_rs {rs mid mid vss vss}} \
        {xstart kc_bias_start {pg st st ng ng vss vss}} \
        {xpullup kc_bias_pullup {st st vss vdd vdd}} \
        [list xpmos kc_bias_pmos [concat ng pg $outs pg vdd vdd]]
}

proc kutro::bias_outputs {design} {
    lmap k [lrange {1 2 3 4 5 6 7 8} 0 [dict get $design outputs]-1] {string cat out $k}
}

proc kutro::bias_ports {design} {
    concat [bias_outputs $design] vdd vss
}

# nets that join the group cells only
proc kutro::bias_inner {} {
    list ng pg rs mid st
}

# instance lines of kc_bias: the group cells by their port order
proc kutro::bias_subckt {design} {
    set lines [list ".subckt kc_bias [join [bias_ports $design]]"]
    foreach child [bias_children $design] {
        lassign $child instance cell nets
        lappend lines "$instance [join $nets] $cell"
    }
    lappend lines ".ends kc_bias"
    join $lines \n
}

# the block drawn: its group cells stacked in a column and joined on metal3 and
# metal4 trunks, the schematic's writer keeping build/spice/kc_bias.spice
proc kutro::bias_top {out} {
    set design [read_design [file join $out sizing kc_bias.dict]]
    set children [lmap child [bias_children $design] {lrange $child 1 2}]
    assemble kc_bias $children [bias_ports $design] $out {} [bias_inner] {mag gds}
    write $out kc_bias ""
    copy_extblock $out kc_bias {kc_bias_rs}
    return kc_bias
}
