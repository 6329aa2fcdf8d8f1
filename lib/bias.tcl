# bias reference netlist writer: kc_bias from its group cells

# instance lines of kc_bias: the group cells by their port order
proc kutro::bias_subckt {design} {
    set outputs [dict get $design outputs]
    set outs [lmap k [lrange {1 2 3 4 5 6 7 8} 0 $outputs-1] {string cat out $k}]
    set lines [list ".subckt kc_bias [join $outs] vdd vss"]
    lappend lines "xnmos ng pg ng vss rs vss kc_bias_nmos"
    lappend lines "xpmos ng pg [join $outs] pg vdd vdd kc_bias_pmos"
    lappend lines "xrs rs mid mid vss vss kc_bias_rs"
    lappend lines "xstart pg st st ng ng vss vss kc_bias_start"
    lappend lines "xpullup st st vss vdd vdd kc_bias_pullup"
    lappend lines ".ends kc_bias"
    join $lines \n
}
