# amplifier netlist writer: kc_amp_core, kc_amp_rnet and kc_amp from the sizing dictionary

proc kutro::read_design {path} {
    if {![file readable $path]} {
        error "kutro::read_design: no sizing dictionary at $path; run make sizing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set design {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "kutro::read_design: $path holds a line that is not a key and a value: $line"
        }
        dict set design {*}$line
    }
    if {![dict exists $design cells]} {
        error "kutro::read_design: $path has no cells"
    }
    return $design
}

# generator calls of the amplifier's matched groups, as cells/prims.tcl lists them

proc kutro::amp_calls {design} {
    set calls {}
    dict for {name cell} [dict get $design cells] {
        set primitive [dict get $cell primitive]
        set call [list $primitive]
        dict for {key value} [dict remove $cell primitive] {
            lappend call -$key $value
        }
        dict set calls $name $call
    }
    return $calls
}

# the offset trim's pins when the sizing option is on (architecture, Second release,
# Offset trim options): the sign and six magnitude bits, static levels of 0 V or vdd
proc kutro::trim_pins {design} {
    if {[dict exists $design offset_trim] && [dict get $design offset_trim]} {
        return {trim_sign trim0 trim1 trim2 trim3 trim4 trim5}
    }
    return {}
}

# instance lines of the offset trim: the DAC (a diode fed by two bias units, one
# single unit joined to it, outputs of 1 to 32 units), each bit's split pair from
# its output to X and to X' with gates on the input pair's tail, beside the sign's
# device from tm to X (trim_sign low) or X' (high), each bit's on switch into tm,
# and the inverters
proc kutro::trim_subckt {} {
    set bits {0 1 2 3 4 5}
    set pins [lmap k $bits {string cat trim $k}]
    set complements [lmap k $bits {string cat trimb $k}]
    set outputs [lmap k $bits {string cat th $k}]
    set lines {}
    lappend lines "xtdac tref tref [join $outputs] tref vdd vdd kc_amp_tdac"
    foreach side {a b} node {x xn} sign {trim_sign trim_signb} {
        lappend lines "xtsplit$side [join [lrepeat 7 $node]] [join [lrepeat 6 tail]] $sign [join $outputs] tm vdd kc_amp_tsplit$side"
    }
    lappend lines "xtswon [join [lrepeat 6 tm]] [join $complements] [join $outputs] vdd kc_amp_tswon"
    foreach type {n p} rail {vss vdd} {
        lappend lines "xtinv$type [join $complements] trim_signb [join $pins] trim_sign $rail $rail kc_amp_tinv$type"
    }
    return $lines
}

# instance lines of the core: primitive subcircuits by their port order

proc kutro::amp_core_subckt {design} {
    set b {}
    set lines {}
    set trim [llength [trim_pins $design]]
    lappend lines "xbias ibias tail atail atail btail vddp[expr {$trim ? " tref" : ""}] ibias vss vss kc_amp_bias"
    lappend lines "xinpair x xn zp zn tail vss kc_amp_inpair"
    lappend lines "xload x xn vbo cm vdd vdd kc_amp_load"
    lappend lines "xpout outp outn x xn vdd vdd kc_amp_pout"
    lappend lines "xnout outp outn vbo ngp ngn vbo vss vss kc_amp_nout"
    lappend lines "xauxarray qd gla zp zn gla vdd vdd kc_amp_auxarray"
    lappend lines "xauxpair gla vdd vddp q atail vss kc_amp_auxpair"
    lappend lines "xbalpair bld glb pb q btail vss kc_amp_balpair"
    lappend lines "xbalload bld glb bld vdd vdd kc_amp_balload"
    lappend lines "xbalunit pbd sk glb vdd vdd kc_amp_balunit"
    lappend lines "xsink sk outp outn sk vss vss kc_amp_sink"
    lappend lines "xrcore x cm xn cm vbo ngp vbo ngn vdd vddp glb mz vss kc_amp_rcore"
    lappend lines "xrcomp outp cxp outn cxn vss kc_amp_rcomp"
    lappend lines "xccompp x cxp ngp x vss kc_amp_ccompp"
    lappend lines "xccompn xn cxn ngn xn vss kc_amp_ccompn"
    lappend lines "xcloop qd vss mz pbd vss kc_amp_cloop"
    if {$trim} {
        lappend lines {*}[trim_subckt]
    }
    return $lines
}

# the network's arrays from the bottom of its layout up, with the nets of their ports
proc kutro::amp_rnet_children {} {
    list \
        {xsense kc_amp_rsense {inp q inn q vcm q vcm pb vss}} \
        {xfeedback kc_amp_rfeedback {inp zp inn zn zp outn zn outp vss}}
}

proc kutro::amp_rnet_ports {} {
    list inp inn zp zn q outp outn vcm pb vss
}

proc kutro::amp_rnet_subckt {} {
    set lines [list ".subckt kc_amp_rnet [join [amp_rnet_ports]]"]
    foreach child [amp_rnet_children] {
        lassign $child instance cell nets
        lappend lines "$instance [join $nets] $cell"
    }
    lappend lines ".ends kc_amp_rnet"
    join $lines \n
}

# the network drawn from its arrays, and the EXTBlock marks of their rppd bodies
# added to the arrays' structures in its GDS, which Magic writes without them
proc kutro::amp_rnet {out} {
    set name kc_amp_rnet
    set children [lmap child [amp_rnet_children] {lrange $child 1 2}]
    assemble $name $children [amp_rnet_ports] $out {inp inn zp zn outp outn}
    set netlist ""
    foreach child $children {
        set channel [open [file join $out spice [lindex $child 0].spice]]
        append netlist [read $channel] \n
        close $channel
    }
    write $out $name "$netlist[amp_rnet_subckt]\n"
    copy_extblock $out $name [lmap child $children {lindex $child 0}]
    return $name
}

proc kutro::amp_netlist {design} {
    set trim [trim_pins $design]
    set core [list [string trimright ".subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss $trim"] {*}[amp_core_subckt $design] ".ends kc_amp_core"]
    set rnet [split [amp_rnet_subckt] \n]

    # each local loop is joined here, so a bench can break it at the core's pins
    set top [list [string trimright ".subckt kc_amp inp inn outp outn vcm ibias vdd vss $trim"] \
        [string map {"  " " "} "xcore zp zn q q outp outn vcm pb pb ibias vdd vss $trim kc_amp_core"] \
        "xrnet inp inn zp zn q outp outn vcm pb vss kc_amp_rnet" \
        ".ends kc_amp"]
    return "[join $core \n]\n\n[join $rnet \n]\n\n[join $top \n]\n"
}
