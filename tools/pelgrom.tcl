# tclsh tools/pelgrom.tcl: the sigma of each matching figure of the primitives worked analytically,
# from the kit's mismatch coefficients, each cell's drawn sizes (its schematic as the
# generator writes it) and the bench's operating point (gm/id from sizing/devices.tbl)
#
# the kit draws every mismatch quantity once per device instance, and the extracted
# and drawn netlists hold one instance per finger or unit:
#   threshold     sigma A_VT / sqrt(m W L), W the instance's whole width
#   mobility      sigma A_beta / sqrt(m W L), relative
#   W and L       sigma of 3 nm each per instance, whatever its size
#   rppd sheet    sigma smm_rsh / sqrt(W L) in %, W and L in um, and W and L each
#                 smm / sqrt(of the other dimension) in um
#   cap_cmim      sigma 1 % / sqrt(W L), W and L in um
# so a group of N equal fingers or units averages N draws

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing table.tcl]

namespace eval pelgrom {
    variable root $::root
    variable netlists [file join $::root build spice]

    # each row: its cell, the figure's kind and what it compares
    variable rows {
        pair_s_vos_sigma_mv        {kc_pair_s pair {da db}}
        pair_m_vos_sigma_mv        {kc_pair_m pair {da db}}
        pair_l_vos_sigma_mv        {kc_pair_l pair {da db}}
        ppair_m_vos_sigma_mv       {kc_ppair_m pair {da db}}
        mirror_s_out2_sigma_pct    {kc_mirror_s mirror {d2 d1}}
        mirror_s_out3_sigma_pct    {kc_mirror_s mirror {d3 d1}}
        mirror_s_out4_sigma_pct    {kc_mirror_s mirror {d4 d1}}
        mirror_m_out2_sigma_pct    {kc_mirror_m mirror {d2 d1}}
        mirror_m_out3_sigma_pct    {kc_mirror_m mirror {d3 d1}}
        mirror_m_out4_sigma_pct    {kc_mirror_m mirror {d4 d1}}
        mirror_l_out2_sigma_pct    {kc_mirror_l mirror {d2 d1}}
        mirror_l_out3_sigma_pct    {kc_mirror_l mirror {d3 d1}}
        mirror_l_out4_sigma_pct    {kc_mirror_l mirror {d4 d1}}
        rarray_s_r2r1_sigma_pct    {kc_rarray_s rarray {r2 r1}}
        rarray_s_r10r20_sigma_pct  {kc_rarray_s rarray {r100 r20}}
        rarray_m_r2r1_sigma_pct    {kc_rarray_m rarray {r2 r1}}
        rarray_m_r10r20_sigma_pct  {kc_rarray_m rarray {r100 r20}}
        rarray_l_r2r1_sigma_pct    {kc_rarray_l rarray {r2 r1}}
        rarray_l_r10r20_sigma_pct  {kc_rarray_l rarray {r100 r20}}
        carray_s_c1_sigma_pct      {kc_carray_s carray {c1 c10}}
        carray_m_c2_sigma_pct      {kc_carray_m carray {c2 c20}}
        carray_l_c4_sigma_pct      {kc_carray_l carray {c4 c10}}
        carray_l_c2_sigma_pct      {kc_carray_l carray {c2 c10}}
        carray_r2_c2_sigma_pct     {kc_carray_r2 carray {c2 c20}}
        carray_r4_c4_sigma_pct     {kc_carray_r4 carray {c4 c10}}
        carray_r4_c2_sigma_pct     {kc_carray_r4 carray {c2 c10}}
    }
}

proc pelgrom::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a number that a pattern of the text holds, or an error naming what is missing
proc pelgrom::find {text pattern what path} {
    if {![regexp -- $pattern $text - value] || ![string is double -strict $value]} {
        error "$path gives no $what"
    }
    return $value
}

# the kit's coefficients, after checking that each is scaled as this tool assumes
proc pelgrom::coefficients {models} {
    set found {}
    set parameters [file join $models sg13g2_moshv_mismatch.lib]
    set text [slurp $parameters]
    set devices [slurp [file join $models sg13g2_moshv_mod_mismatch.lib]]
    foreach device {nmos pmos} {
        set prefix sg13g2_hv_${device}
        foreach {key name} {avt delvto abeta factuo dw dw dl dl} {
            dict set found $device $key [find $text "\\.param\\s+${prefix}_${name}_mm\\s*=\\s*(\\S+)" "${prefix}_${name}_mm" $parameters]
        }
        foreach form [list \
            "delvto='agauss(0, ${prefix}_delvto_mm/sqrt(m*l*w*1e12)" \
            "factuo='agauss(1, ${prefix}_factuo_mm/sqrt(m*l*w*1e12)" \
            "w='agauss(w, ${prefix}_dw_mm," \
            "l='agauss(l, ${prefix}_dl_mm,"] {
            if {[string first $form $devices] < 0} {
                error "sg13g2_moshv_mod_mismatch.lib no longer draws $form...; the analytic model must be revised"
            }
        }
    }

    set path [file join $models resistors_mod_mismatch.lib]
    set text [slurp $path]
    if {![regexp {\.subckt rppd .*?\.ends rppd} $text section]} {
        error "$path holds no subcircuit rppd"
    }
    foreach form {sw_mman=1 "nsmm_rsh='gauss(1, 1," "nsmm_w='gauss(1, 1," "nsmm_l='gauss(1, 1," "leff=(b+1)*l+"} {
        if {[string first $form $section] < 0} {
            error "the kit's rppd no longer holds $form; the analytic model must be revised"
        }
    }
    foreach key {rsh w l} {
        dict set found rppd smm_$key [find $section "\\+smm_$key=(\\S+)" "smm_$key of rppd" $path]
    }
    dict set found rppd model_xw [find $section {\+xw=(\S+)} "xw of rppd" $path]
    dict set found rppd subckt_xw [expr {[find $section {(?m)^\+weff=w\+(\S+)\s*$} "weff of rppd" $path] * 1e6}]

    set path [file join $models capacitors_mod_mismatch.lib]
    set text [slurp $path]
    if {![regexp {\.subckt cap_cmim .*?\.ends cap_cmim} $text section]} {
        error "$path holds no subcircuit cap_cmim"
    }
    if {[string first {scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'} $section] < 0} {
        error "the kit's cap_cmim no longer scales cap_carea_mm over sqrt(l*w); the analytic model must be revised"
    }
    dict set found cmim area [find $section {cap_carea_mm='agauss\(1,\s*([^,]+),} "cap_carea_mm of cap_cmim" $path]
    return $found
}

# the drawn netlist's instances, dummies left out: {device nets w_um l_um}
proc pelgrom::instances {path} {
    set text [slurp $path]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line - name rest] || [string match D* $name] || [string match RD* $name]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        set nets {}
        set device ""
        set values {}
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set values $key $value
            } elseif {$device eq "" && [regexp {^(sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim)$} $word]} {
                set device $word
            } elseif {$device eq ""} {
                lappend nets $word
            }
        }
        if {$device eq "" || ![dict exists $values w] || ![dict exists $values l]} {
            error "$path: no device with w and l in: $line"
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "$path: an instance with m = [dict get $values m]; the analytic model takes one instance a finger or unit"
        }
        lappend found [list $device $nets [microns [dict get $values w]] [microns [dict get $values l]]]
    }
    return $found
}

proc pelgrom::microns {word} {
    if {[regexp {^([0-9.eE+-]+)u$} $word - number] && [string is double -strict $number]} {
        return $number
    }
    error "$word is no length in um"
}

# the fingers or units whose first net is the one named: {device count w l}
proc pelgrom::group {instances net} {
    set picked [lsearch -all -inline -index {1 0} $instances $net]
    if {![llength $picked]} {
        error "no device on the net $net"
    }
    lassign [lindex $picked 0] device - w l
    foreach instance $picked {
        if {[lindex $instance 0] ne $device || [lindex $instance 2] != $w || [lindex $instance 3] != $l} {
            error "the devices on $net differ in kind or size"
        }
    }
    list $device [llength $picked] $w $l
}

# gm/id at a current a finger, from the device table at tt and 27 C
proc pelgrom::gm_id {table device w l current_ua} {
    set curve [sizing::curve $table $device tt 27 $l]
    dict get [sizing::at_density $curve [expr {double($current_ua) / $w}]] gmid
}

# a finger's threshold sigma in V and its relative current-factor sigma
proc pelgrom::finger {coefficients device w l} {
    set kind [expr {$device eq "sg13_hv_nmos" ? "nmos" : "pmos"}]
    dict with coefficients $kind {}
    set vt [expr {$avt / sqrt($w * $l)}]
    set beta [expr {sqrt(($abeta / sqrt($w * $l))**2 + ($dw * 1e6 / $w)**2 + ($dl * 1e6 / $l)**2)}]
    list $vt $beta
}

# an rppd unit's relative sigma: the kit hands r3_cmc W + subckt_xw, and the model's own
# width is that plus model_xw; the heads' resistance, which no term varies, is left out
proc pelgrom::resistor {coefficients w l} {
    dict with coefficients rppd {}
    set width [expr {$w + $subckt_xw}]
    set sheet [expr {$smm_rsh / 100 / sqrt($l * $width)}]
    set across [expr {$smm_w / sqrt($l) / ($width + $model_xw)}]
    set along [expr {$smm_l / sqrt($width) / $l}]
    expr {sqrt($sheet**2 + $across**2 + $along**2)}
}

# a row's analytic sigma, in its unit (mV or %), and the working behind it; scale multiplies
# each finger's or unit's area, W and L alike, at the drawn size's gm/id
proc pelgrom::row {coefficients table cell kind nets operating {scale 1.0}} {
    variable netlists
    set stretch [expr {sqrt($scale)}]
    set instances [instances [file join $netlists $cell.spice]]
    switch -- $kind {
        pair {
            lassign [group $instances [lindex $nets 0]] device count w l
            lassign [group $instances [lindex $nets 1]] other others
            if {$other ne $device || $others != $count} {
                error "$cell: its two sides differ"
            }
            set gmid [gm_id $table $device $w $l [expr {[dict get $operating itail] / 2.0 / $count}]]
            lassign [finger $coefficients $device [expr {$w * $stretch}] [expr {$l * $stretch}]] vt beta
            set sigma [expr {sqrt(2.0 / $count) * sqrt($vt**2 + ($beta / $gmid)**2) * 1e3}]
            return [list $sigma [dict create device $device fingers $count w $w l $l gm_id $gmid vt_mv [expr {$vt * 1e3}] beta_pct [expr {$beta * 100}]]]
        }
        mirror {
            lassign [group $instances [lindex $nets 0]] device count w l
            lassign [group $instances [lindex $nets 1]] other reference
            if {$other ne $device} {
                error "$cell: the output and the reference differ"
            }
            set gmid [gm_id $table $device $w $l [dict get $operating iunit]]
            lassign [finger $coefficients $device [expr {$w * $stretch}] [expr {$l * $stretch}]] vt beta
            set sigma [expr {sqrt(1.0 / $count + 1.0 / $reference) * sqrt(($gmid * $vt)**2 + $beta**2) * 100}]
            return [list $sigma [dict create device $device fingers $count reference $reference w $w l $l gm_id $gmid vt_mv [expr {$vt * 1e3}] beta_pct [expr {$beta * 100}]]]
        }
        rarray {
            set shapes [resistors $cell]
            set units {}
            foreach name $nets {
                if {![dict exists $shapes $name]} {
                    error "$cell holds no resistor $name"
                }
                lassign [dict get $shapes $name] series parallel
                lappend units [expr {$series * $parallel}]
            }
            set picked [lsearch -all -inline -index 0 $instances rppd]
            set total 0
            dict for {name shape} $shapes {
                incr total [expr {[lindex $shape 0] * [lindex $shape 1]}]
            }
            if {[llength $picked] != $total} {
                error "$cell: [llength $picked] rppd units drawn, $total listed"
            }
            lassign [lindex $picked 0] - - w l
            set unit [resistor $coefficients [expr {$w * $stretch}] [expr {$l * $stretch}]]
            set sigma [expr {$unit * sqrt(1.0 / [lindex $units 0] + 1.0 / [lindex $units 1]) * 100}]
            return [list $sigma [dict create units $units w $w l $l unit_pct [expr {$unit * 100}]]]
        }
        carray {
            lassign [group $instances [lindex $nets 0]p] device count w l
            lassign [group $instances [lindex $nets 1]p] other largest
            set unit [expr {[dict get $coefficients cmim area] / sqrt($w * $l) / $scale ** 0.5}]
            set sigma [expr {$unit * sqrt(1.0 / $count + 1.0 / $largest) * 100}]
            return [list $sigma [dict create units [list $count $largest] w $w l $l unit_pct [expr {$unit * 100}]]]
        }
    }
    error "no analytic model of the kind $kind"
}

# the area factor of a finger or unit that halves a row's analytic sigma, by bisection
proc pelgrom::halving {coefficients table cell kind nets operating} {
    set target [expr {[lindex [row $coefficients $table $cell $kind $nets $operating] 0] / 2.0}]
    set low 1.0
    set high 64.0
    if {[lindex [row $coefficients $table $cell $kind $nets $operating $high] 0] > $target} {
        error "$cell: even 64 times the area does not halve its sigma"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [row $coefficients $table $cell $kind $nets $operating $middle] 0] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# the series and parallel counts of each resistor of an rppd array, from the cell table
proc pelgrom::resistors {cell} {
    global root
    set cells {}
    source [file join $root cells prims.tcl]
    if {![dict exists $cells $cell]} {
        error "cells/prims.tcl has no cell $cell"
    }
    set options [lrange [dict get $cells $cell] 1 end]
    if {![dict exists $options -resistors]} {
        error "$cell lists no resistors"
    }
    set shapes {}
    foreach {name series parallel} [dict get $options -resistors] {
        dict set shapes $name [list $series $parallel]
    }
    return $shapes
}

# the bench currents: the pair's tail and the mirror's current a unit finger
proc pelgrom::operating {} {
    variable root
    set pair [file join $root benches pair.sp]
    set mirror [file join $root benches mirror.sp]
    set itail [find [slurp $pair] {(?m)^\.param\s+itail=([0-9.]+)u\s*$} "tail current (.param itail=...u)" $pair]
    set iunit [find [slurp $mirror] {(?m)^\.param\s+iunit=([0-9.]+)u\s*$} "unit current (.param iunit=...u)" $mirror]
    dict create itail $itail iunit $iunit
}

# every row's analytic sigma: {row sigma working}; coefficients names a variable that
# takes the kit's coefficients
proc pelgrom::all {{coefficients_name ""}} {
    global env
    variable root
    variable rows
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set coefficients [coefficients [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]]
    if {$coefficients_name ne ""} {
        upvar 1 $coefficients_name kit
        set kit $coefficients
    }
    set table [sizing::read_table [file join $root sizing devices.tbl]]
    set operating [operating]
    set found {}
    dict for {name entry} $rows {
        lassign $entry cell kind nets
        if {[catch {row $coefficients $table $cell $kind $nets $operating} result]} {
            error "$name: $result"
        }
        if {[catch {halving $coefficients $table $cell $kind $nets $operating} factor]} {
            error "$name: $factor"
        }
        lassign $result sigma working
        dict set working cell $cell
        dict set working kind $kind
        dict set working halving $factor
        lappend found [list $name $sigma $working]
    }
    return $found
}

if {[info exists argv0] && [file tail $argv0] eq "pelgrom.tcl"} {
    if {[catch {pelgrom::all} found]} {
        puts "pelgrom: $found"
        exit 1
    }
    foreach entry $found {
        lassign $entry name sigma working
        puts [format "%-28s %8.4f  %s" $name $sigma $working]
    }
}
