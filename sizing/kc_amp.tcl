# tclsh sizing/kc_amp.tcl ?-table PATH? ?-dict PATH? ?-report PATH? ?-simulated PATH? ?-outlines PATH? ?-drop V? ?-set {CHOICE VALUE ...}?
# writes build/sizing/kc_amp.dict and docs/kc_amp-sizing.md

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing table.tcl]

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

set defaults [dict create \
    -table [file join $root sizing devices.tbl] \
    -dict [file join $root build sizing kc_amp.dict] \
    -report [file join $root docs kc_amp-sizing.md] \
    -simulated [file join $root sizing kc_amp-simulated.txt] \
    -outlines [file join $root sizing kc_amp-outlines.txt] \
    -drop 0.40 \
    -set {}]
if {[catch {sizing::options $defaults $argv} options]} {
    fail $options
}
if {![string is double -strict [dict get $options -drop]] || [dict get $options -drop] <= 0} {
    fail "-drop [dict get $options -drop] is not a positive voltage"
}
if {[catch {sizing::read_table [dict get $options -table]} table]} {
    fail [string map {"sizing: " ""} $table]
}

# specification and choices

set vdd 1.5
set vicm 0.75
set vcm 0.75
set ibias 5e-6
set cload 10e-12
set drop [dict get $options -drop]
set gain 10
set r1 20e3
set rsh 260.0
set rsh_corner {tt 260.0 ss 286.0 ff 234.0 sf 286.0 fs 234.0}
set temps {27 0 100}
set corners {tt ss ff sf fs}

# bias array, in units of a tenth of ibias
set unit [expr {$ibias / 10}]
set bias_ratios {10 20 8 1 1 4}
set bias_roles {ibias tail aux_tail aux_trim balance_tail vddp}
set tail [expr {20 * $unit}]
set aux_tail [expr {9 * $unit}]
set balance_tail [expr {1 * $unit}]
set vddp_sink [expr {4 * $unit}]

# first stage: each load has ten fingers, four more fingers copy the load current
# into the diode that biases the nmos outputs, so both output devices follow it
set load_fingers 10
set copy_fingers 4
set output_ratio 3
set output_fingers [expr {$output_ratio * $load_fingers}]

# passives
set small_unit 0.175e-12
set cap_area 1.5e-15
set cap_edge 40e-18
set cc_units 20
set cbat_units 8
set cq_units 24
set cm_units 16
set ccomp_rows 4
set cloop_rows 6
set rcm 500e3
set rlarge 500e3
set rc [expr {2 * 7.5e3}]
set rz 400e3

# the offset trim option (architecture, Second release, Offset trim options): 0 leaves
# the amplifier as the first release drew it; make builds it with 1. The DAC is one
# PMOS mirror fed by two bias units into a diode of trim_diode + 1 units, with
# outputs of 1, 2, 4, 8, 16 and 32 units; bit k's 2^k units split between X and X'
# through a matched pair when off, and go to the sign's side when on
set offset_trim 0
set trim_diode 46
set trim_w 0.5
set trim_l 1.0
set trim_switch_w 1.0
set trim_switch_l 0.5

# choices named in -set take other values, for the tests of the checks below
if {[llength [dict get $options -set]] % 2} {
    fail "-set takes pairs of a choice and a value"
}
dict for {name value} [dict get $options -set] {
    if {![info exists $name] || ![string is double -strict $value]} {
        fail "-set $name $value names no choice or gives no number"
    }
    set $name $value
}

if {$offset_trim ni {0 1}} {
    fail "-set offset_trim $offset_trim is neither 0 nor 1"
}
if {$trim_diode < 2 || $trim_diode % 2 || $trim_diode + 64 > 128} {
    fail "-set trim_diode $trim_diode must be even, at least 2 and at most 64, so the DAC's mirror holds its common centroid in two rows of at most 128 fingers"
}

# the DAC's unit current, and the bias array's two units that feed its diode. The
# DAC sources 63 units into X and X' together at every code, half into each at the
# middle code, which the loads give up, so the tail grows by that share rounded to
# whole bias units a side, and the loads and the PMOS outputs, which share their
# finger, are sized for what is left
set trim_unit [expr {2 * $unit / ($trim_diode + 1)}]
set trim_share [expr {$offset_trim * 63 * $trim_unit / 2}]
if {$offset_trim} {
    set tail_units [expr {[lindex $bias_ratios 1] + 2 * round($trim_share / $unit)}]
    lset bias_ratios 1 $tail_units
    set tail [expr {$tail_units * $unit}]
    lappend bias_ratios 2
    lappend bias_roles trim
}
set load_current [expr {$tail / 2 - $trim_share}]

# operating point

set vddp [expr {$vdd - $drop}]
set r2 [expr {$gain * $r1}]
set rvddp [expr {$drop / $vddp_sink}]
set i1 [expr {($vddp - $vicm) / $r1}]
set i2 [expr {($vddp - $vcm) / $r2}]
set icm [expr {$i1 + $i2}]
set i_q [expr {$icm / 10}]
set i_pb [expr {$i2 / 10}]
set delta_aux [expr {$i_q / ($aux_tail / 2) - 1}]
set delta_balance [expr {$i_pb / ($balance_tail / 2) - 1}]

# supply current by branch

proc branches {rsh_scale} {
    global vdd drop vicm vcm r1 r2 ibias vddp_sink tail unit copy_fingers output_ratio aux_tail balance_tail offset_trim load_current
    set corner_vddp [expr {$vdd - $drop * $rsh_scale}]
    set corner_icm [expr {($corner_vddp - $vicm) / ($r1 * $rsh_scale) + ($corner_vddp - $vcm) / ($r2 * $rsh_scale)}]
    set corner_pb [expr {($corner_vddp - $vcm) / (10 * $r2 * $rsh_scale)}]
    set found [list \
        "bias input" $ibias \
        "vddp divider" $vddp_sink \
        "first stage" $tail \
        "output bias copy" [expr {$copy_fingers * $unit}] \
        "output stages" [expr {2 * $output_ratio * $load_current}] \
        "auxiliary array, 2.2 ICM" [expr {2.2 * $corner_icm}] \
        "auxiliary amplifier, less its diode unit" [expr {$aux_tail - $corner_icm / 10}] \
        "balance ota" $balance_tail \
        "balance units" [expr {2 * $corner_pb}]]
    if {$offset_trim} {
        lappend found "offset trim feeds" [expr {2 * $unit}]
    }
    return $found
}

# every branch carries current at every rppd corner, checked before any table
# look-up, since a negative current has no point on the device curves

set largest_scale [expr {[tcl::mathfunc::max {*}[dict values $rsh_corner]] / $rsh}]
set drop_bound [expr {($vdd - max($vicm, $vcm)) / $largest_scale}]
set choice "-drop $drop[expr {[llength [dict get $options -set]] ? " -set {[dict get $options -set]}" : ""}]"
foreach corner $corners {
    set scale [expr {[dict get $rsh_corner $corner] / $rsh}]
    set corner_vddp [expr {$vdd - $drop * $scale}]
    set currents [list \
        "I1 = (VDDP - VCMinp) / R1" [expr {($corner_vddp - $vicm) / ($r1 * $scale)}] \
        "I2 = (VDDP - VrefCM) / R2" [expr {($corner_vddp - $vcm) / ($r2 * $scale)}] \
        {*}[branches $scale]]
    foreach {branch current} $currents {
        if {$current > 0} {
            continue
        }
        if {$branch eq "auxiliary amplifier, less its diode unit"} {
            set bound [format "aux_tail must stay above ICM / 10, %.3f uA at %s" [expr {($aux_tail - $current) * 1e6}] $corner]
        } elseif {[regexp {I1|I2|ICM|balance units} $branch]} {
            set bound [format "-drop must stay below %.4f V, where VDDP lies above VCMinp and VrefCM at every rppd corner" $drop_bound]
        } else {
            set bound "the choice that sets it must be positive"
        }
        fail [format "%s leaves %s at %.3f uA at %s; a branch current must be positive, so %s" $choice $branch [expr {$current * 1e6}] $corner $bound]
    }
}

# devices: current per finger, length, gm/id aimed at, fingers

set groups {
    inpair      {primitive pair device sg13_hv_nmos l 4 gmid 15 fingers 4 rows 1 current {$tail / 2 / 4}}
    bias        {primitive mirror device sg13_hv_nmos l 4 gmid 10 fingers 1 rows 2 current {$unit}}
    load        {primitive mirror device sg13_hv_pmos l 2 gmid 12 fingers 1 rows 2 current {$load_current / $load_fingers}}
    pout        {primitive pair device sg13_hv_pmos l 2 gmid 12 fingers 30 rows 2 current {$load_current / $load_fingers}}
    nout        {primitive mirror device sg13_hv_nmos l 4 gmid 10 fingers 30 rows 2 current {$unit}}
    auxarray    {primitive mirror device sg13_hv_pmos l 4 gmid 10 fingers 1 rows 1 current {$i_q}}
    auxpair     {primitive pair device sg13_hv_nmos l 4 gmid 12 fingers 4 rows 1 current {$aux_tail / 2 / 4}}
    balpair     {primitive pair device sg13_hv_nmos l 4 gmid 20 fingers 2 rows 1 current {$balance_tail / 2 / 2}}
    balload     {primitive mirror device sg13_hv_pmos l 4 gmid 20 fingers 1 rows 1 current {$balance_tail / 2 / 2}}
    balunit     {primitive mirror device sg13_hv_pmos l 4 gmid 20 fingers 1 rows 1 current {$i_pb / 2}}
    sink        {primitive mirror device sg13_hv_nmos l 8 gmid 10 fingers 1 rows 1 current {$i_pb}}
}

# the nmos outputs and the bias diode of the outputs share the bias unit, and
# the pmos outputs share the load finger, so the mirror ratios hold over corners
set shared {nout bias pout load}

proc grid {value} {
    expr {max(0.30, round($value * 100) / 100.0)}
}

set sized {}
dict for {name group} $groups {
    dict with group {}
    set current [expr $current]
    if {[dict exists $shared $name]} {
        set width [dict get $sized [dict get $shared $name] w]
    } else {
        set point [sizing::at_gmid [sizing::curve $table $device tt 27 $l] $gmid]
        set width [grid [expr {$current * 1e6 / [dict get $point id]}]]
    }
    set point [sizing::at_density [sizing::curve $table $device tt 27 $l] [expr {$current * 1e6 / $width}]]
    dict set sized $name [dict create primitive $primitive device $device w $width l $l fingers $fingers \
        rows $rows current $current point $point]
}

proc size {name key} {
    global sized
    dict get $sized $name $key
}

proc point {name key} {
    global sized
    dict get $sized $name point $key
}

# every device at a corner: gate voltage and saturation voltage at its density

proc operating {name corner temp} {
    global sized table
    set device [size $name device]
    set curve [sizing::curve $table $device [sizing::mos_corner $corner $device] $temp [size $name l]]
    sizing::at_density $curve [expr {[size $name current] * 1e6 / [size $name w]}]
}

# vddp window: tail, pair and replica headroom

proc window {corner temp supply} {
    set pair [operating inpair $corner $temp]
    set tail [operating bias $corner $temp]
    set load [operating load $corner $temp]
    set replica [operating auxarray $corner $temp]
    sizing::window $pair $tail $load $replica $supply
}

set windows {}
foreach corner $corners {
    foreach temp $temps {
        set corner_vddp [expr {$vdd - $drop * [dict get $rsh_corner $corner] / $rsh}]
        lassign [window $corner $temp $vdd] low high bound
        dict set windows ${corner}_$temp [list $vdd $corner_vddp $low $high $bound]
    }
}
foreach where {tt_27 ss_0 ff_100} {
    lassign [split $where _] corner temp
    set corner_vddp [expr {1.2 - $drop * [dict get $rsh_corner $corner] / $rsh}]
    lassign [window $corner $temp 1.2] low high bound
    dict set windows ${where}_1v2 [list 1.2 $corner_vddp $low $high $bound]
}
# the 1.2 V rows are stretch rows, so only the 1.5 V corners stop the sizing
dict for {where values} $windows {
    lassign $values supply corner_vddp low high
    if {$supply != $vdd} {
        continue
    }
    if {[catch {sizing::check_window $low $high $corner_vddp $where} message]} {
        fail $message
    }
}

# passives in arrays of one unit each

# the kit's rppd: 260 ohm a square over w + 0.012 um (the model and its card each
# add 6 nm), and 35 ohm um of head resistance at each end
proc rppd_length {ohms w} {
    expr {round(($ohms - 2 * 35.0 / $w) * ($w + 0.012) / 260.0 * 100) / 100.0}
}

# cap_cmim: area and edge capacitance per um2 and per um, solved for a square unit
proc cap_square {unit} {
    global cap_area cap_edge
    expr {round((-4 * $cap_edge + sqrt(16 * $cap_edge ** 2 + 4 * $cap_area * $unit)) / (2 * $cap_area) * 100) / 100.0}
}
set small_side [cap_square $small_unit]

set rarrays [dict create \
    rfeedback [dict create unit 10e3 w 2.0 resistors [list rinp 2 1 rinn 2 1 rfbp 20 1 rfbn 20 1]] \
    rsense [dict create unit 50e3 w 0.5 resistors [list rsp 8 1 rsn 8 1 rsq 40 1 rsb 40 1]] \
    rcore [dict create unit 25e3 w 0.5 resistors [list rcma 20 1 rcmb 20 1 rlga 20 1 rlgb 20 1 rvddp 8 1 rz 16 1]] \
    rcomp [dict create unit 7.5e3 w 2.0 resistors [list rca 2 1 rcb 2 1]]]
dict for {name array} $rarrays {
    dict set rarrays $name l [rppd_length [dict get $array unit] [dict get $array w]]
}
# each side's Cc and Cbat in an array of its own, the right-hand one the mirror image
# of the left, so that no track or plate of one side runs beside one of the other
set carrays [dict create \
    ccompp [dict create w $small_side l $small_side rows $ccomp_rows capacitors [list cc $cc_units cbat $cbat_units]] \
    ccompn [dict create w $small_side l $small_side rows $ccomp_rows capacitors [list cc $cc_units cbat $cbat_units] mirror 1] \
    cloop [dict create w $small_side l $small_side rows $cloop_rows capacitors [list cq $cq_units cm $cm_units]]]

proc drawn {array resistor} {
    global rarrays
    set resistors [dict get $rarrays $array resistors]
    set series [lindex $resistors [expr {[lsearch -exact $resistors $resistor] + 1}]]
    expr {$series * [dict get $rarrays $array unit]}
}

foreach {name ohms array resistor} [list r1 $r1 rfeedback rinp r2 $r2 rfeedback rfbp r20 [expr {20 * $r1}] rsense rsp \
        r10 [expr {10 * $r2}] rsense rsq rcm $rcm rcore rcma rlarge $rlarge rcore rlga rvddp $rvddp rcore rvddp \
        rz $rz rcore rz rc $rc rcomp rca] {
    if {abs([drawn $array $resistor] - $ohms) > 1e-6 * $ohms} {
        fail "$name of [format %g $ohms] ohm is drawn as [format %g [drawn $array $resistor]] ohm in $array"
    }
}
if {$cc_units % 20} {
    fail "Cc of $cc_units units is not a multiple of twenty units"
}

# small-signal figures at tt_27

proc gm {name} {
    expr {[point $name gmid] * [size $name current] * [size $name fingers]}
}

proc ro {name} {
    expr {[point $name gain] / [gm $name]}
}

proc gate_area {name} {
    expr {[size $name w] * [size $name l] * [size $name fingers]}
}

proc gate_cap {name} {
    expr {[point $name cgg] * 1e-15 * [gate_area $name]}
}

proc parallel {args} {
    expr {1.0 / [tcl::mathop::+ {*}[lmap value $args {expr {1.0 / $value}}]]}
}

proc degrees {ratio} {
    expr {atan($ratio) * 180 / acos(-1)}
}

set pi [expr {acos(-1)}]
set cc [expr {$cc_units * $small_unit}]
set cbat [expr {$cbat_units * $small_unit}]
set cq [expr {$cq_units * $small_unit}]
set cm [expr {$cm_units * $small_unit}]

# main amplifier at unity feedback: the outputs see 21 R1 towards q at low frequency
set gm1 [gm inpair]
set first [expr {$gm1 * [parallel $rcm [ro inpair] [ro load]]}]
set second [expr {[gm pout] * [parallel [ro pout] [ro nout] [expr {21 * $r1}]]}]
set gain_db [expr {20 * log10($first * $second)}]

# open-loop gain in the gain-10 network: taken from z, each output drives R2 into it
set second_loaded [expr {[gm pout] * [parallel [ro pout] [ro nout] $r2]}]
set gain_loaded_db [expr {20 * log10($first * $second_loaded)}]
set coupling [expr {$cbat / ($cbat + [gate_cap nout])}]
set gm2 [expr {[gm pout] + $coupling * [gm nout]}]
set gbw [expr {$gm1 / (2 * $pi * $cc)}]

# x carries the pmos output's gate and, through Cbat, the nmos output's
set cx [expr {[gate_cap pout] + $cbat * [gate_cap nout] / ($cbat + [gate_cap nout])}]
set pole2 [expr {$gm2 * $cc / (2 * $pi * ($cx * $cload + $cc * ($cx + $cload)))}]
set pole3 [expr {1.0 / (2 * $pi * $rc * $cx)}]
set zero [expr {1.0 / (2 * $pi * $cc * ($rc - 1.0 / $gm2))}]
set pm [expr {90 - [degrees [expr {$gbw / $pole2}]] - [degrees [expr {$gbw / $pole3}]] + [degrees [expr {$gbw / $zero}]]}]

# auxiliary loop: q is the only high-impedance node, the gate line is held by the diode unit
set rq [parallel [expr {10 * $r1}] [expr {10 * $r2}]]
set gm_aux [gm auxpair]
set gm_unit [expr {[point auxarray gmid] * $i_q}]
set aux_dc [expr {$gm_aux / 2 * $rq}]
set cq_total [expr {$cq + [gate_cap auxpair] / 2}]
set q_pole [expr {1.0 / (2 * $pi * $rq * $cq_total)}]
set gate_line [expr {22 * [gate_cap auxarray]}]
set aux_pole [expr {$gm_unit / (2 * $pi * $gate_line)}]

# the DC gain is small, so the crossing lies near the q pole, not a decade past it
set aux_ugf [expr {$aux_dc > 1 ? $q_pole * sqrt($aux_dc ** 2 - 1) : 0}]
set aux_pm [expr {180 - [degrees [expr {$aux_ugf / $q_pole}]] - [degrees [expr {$aux_ugf / $aux_pole}]]}]

# balance loop: ota into the gate line, miller across the pb unit with rz against its zero
set rpb [expr {10 * $r2}]
set gm_ota [gm balpair]
set gm_pb [expr {[point balunit gmid] * $i_pb}]
set ota_out [expr {[parallel [ro balpair] [expr {[point balload gain] / ([point balload gmid] * $balance_tail / 2)}]]}]
set balance_dc [expr {$gm_ota * $ota_out * $gm_pb * $rpb}]
set balance_ugf [expr {$gm_ota / (2 * $pi * $cm)}]
set cpb [expr {[gate_cap balpair] / 2 + 0.4e-12}]
set balance_pole [expr {$gm_pb / (2 * $pi * $cpb)}]
set balance_zero [expr {1.0 / (2 * $pi * $cm * ($rz - 1.0 / $gm_pb))}]
set balance_pm [expr {90 - [degrees [expr {$balance_ugf / $balance_pole}]] + [degrees [expr {$balance_ugf / $balance_zero}]]}]

# offset and rejection budget at tt_27, one sigma, input-referred

set avt_n 7.0
set avt_p 4.5
set arsh 1.5
# the kit's coefficients hold for one device, so a difference of two is sqrt(2) wider
set pair_of [expr {sqrt(2)}]
set sigma_pair [expr {$pair_of * $avt_n / sqrt([gate_area inpair])}]
set sigma_load [expr {$pair_of * $avt_p / sqrt([gate_area load] * $load_fingers) * [point load gmid] / [point inpair gmid]}]
set replica_area [expr {10 * [gate_area auxarray]}]
set sigma_d [expr {[point auxarray gmid] * $pair_of * $avt_p * 1e-3 / sqrt($replica_area)}]
set sigma_replica [expr {$sigma_d * $icm * $r1 * 1e3}]
set r1_area [expr {2 * [dict get $rarrays rfeedback w] * [dict get $rarrays rfeedback l]}]
set sigma_e [expr {$pair_of * $arsh * 1e-2 / sqrt($r1_area)}]
set sigma_r1 [expr {$sigma_e * ($vddp - $vicm) * 1e3}]
set sigma_total [expr {sqrt($sigma_pair ** 2 + $sigma_load ** 2 + $sigma_replica ** 2 + $sigma_r1 ** 2)}]
set area_d [expr {(3 * [point auxarray gmid] * $pair_of * $avt_p * 1e-3 / 1e-3) ** 2}]
set area_e [expr {(3 * $pair_of * $arsh * 1e-2 / 1e-3) ** 2}]

# predicted supply current at tt_27
set iq [tcl::mathop::+ {*}[dict values [branches 1.0]]]

# dictionary for the netlist writer and the layout

set cells {}
dict for {name group} $sized {
    dict set cells kc_amp_$name [dict remove $group point current]
}
dict set cells kc_amp_bias ratios $bias_ratios
dict set cells kc_amp_load ratios [list $load_fingers $load_fingers $copy_fingers]
dict set cells kc_amp_auxarray ratios {1 1 10 10}
dict set cells kc_amp_balload ratios {2 2}
dict set cells kc_amp_balunit ratios {2 2}
dict set cells kc_amp_sink ratios {1 10 10}

# the nmos outputs share one array with the bias devices that copy their current,
# each side and the copy on a gate of its own
dict set cells kc_amp_nout ratios [list $output_fingers $output_fingers $copy_fingers]
dict set cells kc_amp_nout gates own
foreach name {bias load balload balunit sink nout} {
    dict set cells kc_amp_$name fingers 1
}

# the offset trim DAC: its mirror, the split pairs of each bit (one device to X in
# kc_amp_tsplita, one to X' in kc_amp_tsplitb, gates on the input pair's tail), each
# with the sign's device into its own node, so that no cell holds both X and X', the
# on switches, and the inverters that give each pin's complement (trim_sign, trim0
# to trim5)
if {$offset_trim} {
    dict set cells kc_amp_tdac [dict create primitive mirror device sg13_hv_pmos w $trim_w l $trim_l \
        fingers 1 rows 2 ratios [list $trim_diode 1 1 2 4 8 16 32]]
    foreach side {a b} {
        dict set cells kc_amp_tsplit$side [dict create primitive mirror device sg13_hv_pmos w $trim_switch_w \
            l $trim_switch_l fingers 2 rows 1 ratios {1 1 1 1 1 1 1} gates own sources own]
    }
    dict set cells kc_amp_tswon [dict create primitive mirror device sg13_hv_pmos w $trim_switch_w \
        l $trim_switch_l fingers 2 rows 1 ratios {1 1 1 1 1 1} gates own sources own]
    dict set cells kc_amp_tinvn [dict create primitive mirror device sg13_hv_nmos w 0.5 l 0.5 fingers 2 rows 1 \
        ratios {1 1 1 1 1 1 1} gates own]
    dict set cells kc_amp_tinvp [dict create primitive mirror device sg13_hv_pmos w 1.0 l 0.5 fingers 2 rows 1 \
        ratios {1 1 1 1 1 1 1} gates own]
}

# the groups whose sources set the output current (the loads against the PMOS
# outputs, the output bias copy against the NMOS outputs) draw a wider source bus,
# so that the drop along a row stays small beside the strap that feeds it
set source_bus 1.0
set wide_sources {load pout nout}
foreach name $wide_sources {
    dict set cells kc_amp_$name source_bus $source_bus
}
# the groups that hold the nets of both sides draw a bus of their bulk between any two
# signal buses, so that no net of one side runs beside one of the other
set shielded {inpair load pout nout auxarray}
foreach name $shielded {
    dict set cells kc_amp_$name shield 1
}

dict for {name array} $rarrays {
    dict set cells kc_amp_$name [dict create primitive rarray w [dict get $array w] l [dict get $array l] \
        resistors [dict get $array resistors]]
}
dict for {name array} $carrays {
    dict set cells kc_amp_$name [dict create primitive carray w [dict get $array w] l [dict get $array l] \
        rows [dict get $array rows] capacitors [dict get $array capacitors]]
    if {[dict exists $array mirror]} {
        dict set cells kc_amp_$name mirror [dict get $array mirror]
    }
}

# the capacitor arrays in rows take at most 70 % of the unit places, ring included,
# that one row would take
proc places {count rows} {
    if {$rows == 1} {
        return [expr {3 * ($count + 2)}]
    }
    set columns [expr {($count + $rows - 1) / $rows}]
    if {$rows * $columns % 2} {
        incr columns
    }
    expr {($rows + 2) * ($columns + 2)}
}
set array_places {}
dict for {name array} $carrays {
    set count [tcl::mathop::+ {*}[lmap {capacitor units} [dict get $array capacitors] {set units}]]
    set drawn [places $count [dict get $array rows]]
    set row [places $count 1]
    dict set array_places $name [list $drawn $row]
    if {$drawn > 0.7 * $row} {
        fail [format "kc_amp_$name in %d rows takes %d unit places, %.1f %% of the %d of one row; at most 70 %% is allowed" \
            [dict get $array rows] $drawn [expr {100.0 * $drawn / $row}] $row]
    }
}

# the core's floorplan: bands from the top, each of lines of groups. The groups that
# hold both sides stand on the core's axis, one a line, with the other groups of the
# line beside them; a channel for the core's wiring lies between groups, lines and bands
set channel_um 10.0
set axis {inpair load pout nout sink rcomp rcore}
set bands [dict create \
    pmos {{balload load balunit} {auxarray pout}} \
    passives {{ccompp ccompn} {rcomp} {cloop rcore}} \
    nmos {{auxpair nout balpair} {sink} {bias inpair}}]

# the offset trim's groups: the DAC in a line of its own, the split pairs of the two
# sides in the line below it, mirrored about the axis, and the on switches and the
# inverters beside the PMOS outputs and the sink
if {$offset_trim} {
    dict set bands pmos [concat [lmap line [dict get $bands pmos] {expr {$line eq "auxarray pout" ? {tswon auxarray pout tinvp} : $line}}] \
        {tdac {tsplita tsplitb}}]
    dict set bands nmos [lmap line [dict get $bands nmos] {expr {$line eq "sink" ? {sink tinvn} : $line}}]
}

# operating points at tt_27 that va/model.tcl reads for the behavioural model
set points {}
foreach {name key} {pout vdsat nout vdsat inpair vgs inpair vdsat bias vgs bias vdsat bias gmid load vgs} {
    dict set points ${name}_$key [format %.4g [point $name $key]]
}

set design [dict create \
    generator sizing/kc_amp.tcl \
    vdd $vdd vddp $vddp drop $drop vicm $vicm vcm $vcm ibias $ibias \
    r1 $r1 r2 $r2 icm $icm rvddp $rvddp rcm $rcm rlarge $rlarge rc $rc rz $rz \
    cc $cc cbat $cbat cq $cq cm $cm \
    channel $channel_um axis $axis bands $bands points $points offset_trim $offset_trim \
    cells $cells]

set path [dict get $options -dict]
file mkdir [file dirname $path]
set channel [open $path w]
puts $channel "# generated by sizing/kc_amp.tcl from sizing/devices.tbl; do not edit"
dict for {key value} $design {
    if {[string is double -strict $value]} {
        set value [format %.6g $value]
    }
    puts $channel [list $key $value]
}
close $channel

set channel [open [file rootname $path].mk w]
puts $channel "# generated by sizing/kc_amp.tcl; do not edit"
puts $channel "AMP_CELLS := [dict keys $cells]"
puts $channel "AMP_MATCHED := [dict keys [dict filter $cells script {name cell} {expr {[dict get $cell primitive] in {pair mirror}}}]]"
puts $channel "AMP_ARRAYS := [dict keys [dict filter $cells script {name cell} {expr {[dict get $cell primitive] in {rarray carray}}}]]"
puts $channel "AMP_RESISTORS := [dict keys [dict filter $cells script {name cell} {expr {[dict get $cell primitive] eq "rarray"}}]]"
close $channel

# figures that a bench also measures, from the last sign-off run at tt_27

proc simulated {path} {
    set figures {}
    foreach line [sizing::records $path "simulated figures" 1 "a name and a number"] {
        dict lappend figures {*}$line
    }
    return $figures
}

if {[catch {simulated [dict get $options -simulated]} measured]} {
    fail $measured
}

# the margin again with the wiring capacitance of X and X' in the last extracted run,
# which lowers the second and third poles
set wired 0.0
if {[dict exists $measured wiring_ff_xcore_x] && [dict exists $measured wiring_ff_xcore_xn]} {
    set wired [expr {0.5e-15 * ([lindex [dict get $measured wiring_ff_xcore_x] 0] + [lindex [dict get $measured wiring_ff_xcore_xn] 0])}]
}
set cx_wired [expr {$cx + $wired}]
set pole2_wired [expr {$gm2 * $cc / (2 * $pi * ($cx_wired * $cload + $cc * ($cx_wired + $cload)))}]
set pole3_wired [expr {1.0 / (2 * $pi * $rc * $cx_wired)}]
set pm_wired [expr {90 - [degrees [expr {$gbw / $pole2_wired}]] - [degrees [expr {$gbw / $pole3_wired}]] + [degrees [expr {$gbw / $zero}]]}]

# outlines of the group cells as last built, copied by sizing/outlines.tcl

proc outlines {path} {
    set found {}
    foreach line [sizing::records $path outlines 2 "a cell, a width and a height"] {
        if {![string match kc_amp_* [lindex $line 0]]} {
            error "$path holds a line that is not a cell, a width and a height: $line"
        }
        dict set found [string range [lindex $line 0] 7 end] [lrange $line 1 2]
    }
    return $found
}

if {[catch {outlines [dict get $options -outlines]} drawn]} {
    fail $drawn
}

proc outline {group} {
    global drawn
    if {![dict exists $drawn $group]} {
        return "not built"
    }
    format "%.1f x %.1f" {*}[dict get $drawn $group]
}

proc measured {name {format %.3g}} {
    global measured
    if {![dict exists $measured $name]} {
        return "not run"
    }
    join [lmap value [dict get $measured $name] {format $format $value}] ", "
}

proc f {format value} {
    format $format $value
}

proc microamps {value} {
    format %.2f [expr {$value * 1e6}]
}

set lines {}
proc line {args} {
    global lines
    lappend lines [join $args]
}

line "# Amplifier sizing"
line
line "This report is generated by sizing/kc_amp.tcl from the device table sizing/devices.tbl (ngspice sweeps of the kit's hv devices, written by sizing/sweep.tcl) and the design choices at the top of the script. The same run writes build/sizing/kc_amp.dict, which the netlist writer reads. Do not edit it; run `make sizing`."
line
line "The amplifier is the level-shifting paper's (Section 2) at 1.5 V. The main amplifier is a two-stage Miller amplifier with an NMOS input pair on NMOS tail, PMOS loads held by RCM, free class-AB outputs and Rc, Cc from each output to X. The auxiliary loop holds Q at VDDP and feeds ICM into Z and Z' from the ten-unit outputs of a 1:1:10:10 PMOS array, whose second unit is the diode that holds the gate line. The balance loop holds PB at Q across a replica of 10 R2 to vcm and sinks ten times the replica current at each output, so each output stage sinks (VDDP - VrefCM) / R2 at every corner."
line
line "## Operating point"
line
line "| quantity | value | set by |"
line "|---|---|---|"
line "| VDD | [f %.2f $vdd] V | supply |"
line "| VDD - VDDP | [f %.3f $drop] V | [microamps $vddp_sink] uA of the bias array across Rvddp |"
line "| VDDP | [f %.3f $vddp] V | |"
line "| R1, R2 | [f %.0f [expr {$r1 / 1e3}]] kOhm, [f %.0f [expr {$r2 / 1e3}]] kOhm | gain of [f %.0f $gain] |"
line "| I1 = (VDDP - VCMinp) / R1 | [microamps $i1] uA | |"
line "| I2 = (VDDP - VrefCM) / R2 | [microamps $i2] uA | |"
line "| ICM = I1 + I2 | [microamps $icm] uA | auxiliary loop |"
line "| Q unit and replica of 10 R2 | [microamps $i_q] uA, [microamps $i_pb] uA | ICM / 10, I2 / 10 |"
line "| tail, auxiliary and balance tails | [microamps $tail] uA, [microamps $aux_tail] uA, [microamps $balance_tail] uA | bias array [join $bias_ratios :] of [microamps $unit] uA units |"
line "| auxiliary pair imbalance | [f %.1f [expr {100 * $delta_aux}]] % | Q unit current against half the tail |"
line "| load current | [microamps $load_current] uA each | half the tail[expr {$offset_trim ? " less the offset trim DAC's share" : ""}] |"
line "| output stages | [microamps [expr {$output_ratio * $load_current}]] uA each | [f %d $output_ratio] times the load current, both devices |"
line "| Rvddp, RCM, Rlarge, Rc, Rz | [f %.0f [expr {$rvddp / 1e3}]] kOhm, [f %.0f [expr {$rcm / 1e3}]] kOhm, [f %.0f [expr {$rlarge / 1e3}]] kOhm, [f %.1f [expr {$rc / 1e3}]] kOhm, [f %.0f [expr {$rz / 1e3}]] kOhm | |"
line "| Cc, Cbat, CQ, Cm | [f %.2f [expr {$cc * 1e12}]] pF, [f %.2f [expr {$cbat * 1e12}]] pF, [f %.2f [expr {$cq * 1e12}]] pF, [f %.2f [expr {$cm * 1e12}]] pF | [f %d $cc_units] and [f %d $cbat_units] units a side, [f %d $cq_units] and [f %d $cm_units] units, each of [f %.3f [expr {$small_unit * 1e12}]] pF |"
line
line "## Devices"
line
line "Each group is sized at tt_27 for its gm/id from the table, at its length, and drawn by the primitive named. The NMOS outputs share the bias unit and the PMOS outputs the load finger, so their current ratios hold over the corners."
line
line "| group | cell | device | fingers x w / l (um) | rows | outline (um) | current per finger (uA) | gm/id (1/V) | vgs (V) | vdsat (V) |"
line "|---|---|---|---|---|---|---|---|---|---|"
dict for {name group} $sized {
    set call [dict get $cells kc_amp_$name]
    set count [expr {[dict exists $call ratios] ? [tcl::mathop::+ {*}[dict get $call ratios]] : 2 * [size $name fingers]}]
    line "| $name | kc_amp_$name ([dict get $group primitive][expr {[dict exists $call ratios] ? " [join [dict get $call ratios] :]" : ""}]) | [size $name device] | $count x [f %.2f [size $name w]] / [size $name l] | [size $name rows] | [outline $name] | [f %.3f [expr {[size $name current] * 1e6}]] | [f %.1f [point $name gmid]] | [f %.3f [point $name vgs]] | [f %.3f [point $name vdsat]] |"
}
line
line "The NMOS outputs and the $copy_fingers bias devices that copy their current (output bias) share kc_amp_nout, each on a gate of its own: outp and outn on ngp and ngn, the copy diode-connected on vbo. The groups whose sources set the output current ([join $wide_sources {, }]) draw their source bus [f %.1f $source_bus] um wide, against 0.4 um for the others (design review, TR6). The groups that hold the nets of both sides ([join $shielded {, }]) draw a bus of their bulk between any two signal buses of a row, so that no net of one side runs beside one of the other (fourth review, FR1)."
line
line "| array | unit | resistors or capacitors (series, parallel units) | rows | outline (um) |"
line "|---|---|---|---|---|"
dict for {name array} $rarrays {
    line "| kc_amp_$name | rppd [dict get $array w] x [dict get $array l] um, [f %.1f [expr {[dict get $array unit] / 1e3}]] kOhm | [dict get $array resistors] | 1 | [outline $name] |"
}
dict for {name array} $carrays {
    line "| kc_amp_$name | cap_cmim [dict get $array w] x [dict get $array l] um, [f %.3f [expr {$small_unit * 1e12}]] pF | [dict get $array capacitors] | [dict get $array rows] | [outline $name] |"
}
line
line "## Floorplan"
line
line "The core is stacked from three bands, PMOS under the vdd rail, the passives, and NMOS over the vss rail. The groups that hold both sides ([join $axis {, }]) stand on the core's vertical axis, one a line, and the other groups of a line stand beside them, in the order listed from left to right. A channel of [f %.0f $channel_um] um for the core's wiring lies between any two groups, lines or bands. The outlines are those of the last build (sizing/kc_amp-outlines.txt, written by sizing/outlines.tcl), and `make check-outlines` holds the stacked core between 1:2 and 2:1, the narrowest band to at least 75 % of the widest, and each capacitor array between 1:3 and 3:1."
line
line "| band | lines of groups, left to right | width x height (um) |"
line "|---|---|---|"
if {[catch {sizing::stack $bands $drawn $channel_um $axis} stacked]} {
    dict for {band band_lines} $bands {
        line "| $band | [join [lmap band_line $band_lines {join $band_line ", "}] "; "] | not built |"
    }
    line
    line "The stacked outline is not known: $stacked."
} else {
    lassign $stacked sizes width height
    dict for {band band_lines} $bands {
        line "| $band | [join [lmap band_line $band_lines {join $band_line ", "}] "; "] | [format "%.1f x %.1f" {*}[dict get $sizes $band]] |"
    }
    line
    line [format "The stacked core is %.1f x %.1f um, a width to height ratio of %.2f, and the narrowest band is %.0f %% of the widest." \
        $width $height [expr {$width / $height}] \
        [expr {100 * [tcl::mathfunc::min {*}[lmap size [dict values $sizes] {lindex $size 0}]] / $width}]]
}
line
if {[dict exists $drawn core]} {
    lassign [dict get $drawn core] core_width core_height
    line [format "The drawn core, kc_amp_core, is %.1f x %.1f um (%.0f um2, a width to height ratio of %.2f), larger than the stacked bands by the lanes of its pins and the trunks in its side channels. The picture is made by `make picture` from the built layout." \
        $core_width $core_height [expr {$core_width * $core_height}] [expr {$core_width / $core_height}]]
    line
    line "!\[kc_amp_core: the PMOS band under the vdd rail at the top, the passives, and the NMOS band over the vss rail at the bottom; the wide straps and the inner trunks of x, cx and ng run down the vertical axis\](kc_amp_core.png)"
} else {
    line "The core is not drawn yet."
}
line
line "| capacitor array | rows | unit places with the ring | in one row | share |"
line "|---|---|---|---|---|"
dict for {name counts} $array_places {
    lassign $counts in_rows in_one
    line "| kc_amp_$name | [dict get $carrays $name rows] | $in_rows | $in_one | [f %.0f [expr {100.0 * $in_rows / $in_one}]] % |"
}
line
line "## VDDP window"
line
line "The input pair needs VDDP - VGS(pair) above the tail's saturation voltage (the lower bound). X = VDD - VSG(load) must stay above VDDP - VGS(pair) + VDSAT(pair), and VDD - VDDP above the replicas' saturation voltage (the upper bound, the lesser of the two). Each device is taken at its current density, at the corner's process and temperature; VDDP moves with the rppd corner of Rvddp. The 1.2 V rows are stretch rows and do not stop the sizing."
line
line "| corner | VDD (V) | VDDP (V) | lower bound (V) | upper bound (V) | set by | margin (mV) |"
line "|---|---|---|---|---|---|---|"
dict for {where values} $windows {
    lassign $values supply corner_vddp low high bound
    set margin [expr {1e3 * min($corner_vddp - $low, $high - $corner_vddp)}]
    line "| $where | [f %.2f $supply] | [f %.3f $corner_vddp] | [f %.3f $low] | [f %.3f $high] | $bound | [f %.0f $margin][expr {$margin < 0 ? ", outside" : ""}] |"
}
line
line "## Supply current"
line
line "Branches at ff_0, where rppd is 10 % low and ICM is greatest, and the sum at tt_27 beside the op bench."
line
line "| branch | ff_0 (uA) | tt_27 (uA) |"
line "|---|---|---|"
foreach {branch low} [branches [expr {234.0 / $rsh}]] {branch typical} [branches 1.0] {
    line "| $branch | [microamps $low] | [microamps $typical] |"
}
set iq_ff [tcl::mathop::+ {*}[dict values [branches [expr {234.0 / $rsh}]]]]
line "| total, against the row's 150 uA | [microamps $iq_ff] | [microamps $iq] |"
line
line "## Output common mode"
line
line "Per side, Vo = VDDP + (R1 / R2)(VDDP - VrefCM) + (R1 + R2) I_o, with I_o the net current that the output stage sources, so Vo equals VrefCM when each output sinks I2. The replica scheme sinks ten times (PB - VrefCM) / (10 R2) with PB held at Q, which tracks VDDP, the rppd corner and vcm. The rejected auxiliary-unit scheme sinks ICM / 11, which leaves Vo at VCMinp whatever vcm is (design review, SR3). The table gives the equation's output common mode less vcm with the inputs at vdd/2; the benches measure what the devices add (R1 + R2 = [f %.0f [expr {($r1 + $r2) / 1e3}]] kOhm per uA of output-stage imbalance)."
line
line "| corner | rppd (Ohm/sq) | VDDP (V) | I2 at vcm 0.65, 0.75, 0.85 V (uA) | replica scheme (mV) | auxiliary-unit scheme (mV) |"
line "|---|---|---|---|---|---|"
foreach corner $corners {
    set scale [expr {[dict get $rsh_corner $corner] / $rsh}]
    set corner_vddp [expr {$vdd - $drop * $scale}]
    set currents [lmap reference {0.65 0.75 0.85} {microamps [expr {($corner_vddp - $reference) / ($r2 * $scale)}]}]
    line "| $corner | [dict get $rsh_corner $corner] | [f %.3f $corner_vddp] | [join $currents {, }] | 0, 0, 0 | +100, 0, -100 |"
}
line
line "## Offset and rejection"
line
line "One sigma, referred to the input, at tt_27, from the mismatch coefficients of the kit's hv models: 7 mV um (NMOS) and 4.5 mV um (PMOS) of threshold and 1.5 % um of rppd sheet for one device, so sqrt(2) times as much for the difference of two."
line
line "| group | area per side (um2) | sigma (mV) |"
line "|---|---|---|"
line "| input pair | [f %.0f [gate_area inpair]] | [f %.2f $sigma_pair] |"
line "| loads, times gm(load) / gm(pair) | [f %.0f [expr {$load_fingers * [gate_area load]}]] | [f %.2f $sigma_load] |"
line "| ten-unit replicas, d (VDDP - VCMinp) | [f %.0f $replica_area] | [f %.2f $sigma_replica] |"
line "| R1, e (VDDP - VCMinp) | [f %.0f [expr {$r1_area / 2}]] | [f %.2f $sigma_r1] |"
line "| sum, and 3 sigma against the row's 10 mV | | [f %.2f $sigma_total], [f %.2f [expr {3 * $sigma_total}]] |"
line
set groups_sigma [list "input pair" $sigma_pair loads $sigma_load "ten-unit replicas" $sigma_replica R1 $sigma_r1]
set largest [lindex [lsort -stride 2 -index 1 -real -decreasing $groups_sigma] 0]
line "The offset bench reads [measured offset_mv %.2f] mV as mean less and plus 3 sigma of 40 samples at tt_27, against [f %.2f [expr {3 * $sigma_total}]] mV for 3 sigma here; the $largest give the largest share."
line
line "The same d and e set the rejection of an input common mode: CMRR is near 1 / d and 1 / e (design review, SR2). At one sigma d is [f %.2f [expr {100 * $sigma_d}]] % and e is [f %.3f [expr {100 * $sigma_e}]] %, so three sigma of d gives [f %.1f [expr {-20 * log10(3 * $sigma_d)}]] dB and of e [f %.1f [expr {-20 * log10(3 * $sigma_e)}]] dB. The cmrr bench reads [measured cmrr_mc_db %.1f] dB as mean less and plus 3 sigma of 40 samples at tt_27, against the 60 dB of the stretch row cmrr_mc_db. Holding d to 0.1 % at three sigma would take [f %.0f $area_d] um2 of gate per replica ([f %.0f [expr {$area_d / $replica_area}]] times the drawn area, with the gate line and CQ growing with it), and e to 0.1 % would take [f %.0f $area_e] um2 of rppd per R1. The replicas dominate, so 60 dB at three sigma is left to a trim of the replicas in the second release."
line
if {$offset_trim} {
    line "## Offset trim"
    line
    line "The DAC is one PMOS mirror, kc_amp_tdac, fed by two bias units of [microamps $unit] uA into a diode of [f %d [expr {$trim_diode + 1}]] units (the mirror's [f %d $trim_diode] diode fingers and one single unit joined to them), so a unit carries [f %.2f [expr {$trim_unit * 1e9}]] nA; bit k has 2^k units. Off (trimk low), a bit's current splits between X and X' through a matched pair of PMOS (one in kc_amp_tsplita, one in kc_amp_tsplitb) whose gates sit on the input pair's tail, which keeps the pair in saturation above X and X', so the two nodes get equal halves and stay apart; on, a PMOS switch in kc_amp_tswon takes it to the node tm, which the sign's device in kc_amp_tsplita (trim_sign low) or kc_amp_tsplitb (high) steers into X or X', so the difference of the currents into X and X' moves by 2^k units. The DAC sources [microamps [expr {63 * $trim_unit}]] uA into X and X' together at every code, [microamps $trim_share] uA into each at the middle code, a fixed share that the loads' current gives up; every output is steered, never off (fourth review, FR5). The tail grows by that share, rounded to whole bias units a side, to [f %d [lindex $bias_ratios 1]] units, so each load carries [microamps $load_current] uA against the first release's 5.00 uA, and the loads and PMOS outputs are sized for it. The step is the least significant bit's current over the input pair's gm, which is the offset at the pair's gates, Z and Z', times (R1 + R2) / R2, since the block's offset is referred to its inputs through the gain R2 / R1 while an offset at Z reaches the outputs through 1 + R2 / R1. It is predicted at the pair's operating point on the device table at 27 C with the ideal 5 uA; the range is 63 steps."
    line
    line "| corner | input pair gm (uS) | step (mV) | range each way (mV) | DAC share into each of X and X' at the middle code (uA) |"
    line "|---|---|---|---|---|"
    foreach corner $corners {
        set trim_gm [expr {[dict get [operating inpair $corner 27] gmid] * $tail / 2}]
        set trim_step [expr {$trim_unit / $trim_gm * ($r1 + $r2) / $r2 * 1e3}]
        line "| ${corner}_27 | [f %.1f [expr {$trim_gm * 1e6}]] | [f %.3f $trim_step] | [f %.1f [expr {63 * $trim_step}]] | [microamps $trim_share] |"
    }
    line
    line "The rows hold the step between 0.19 mV and 0.5 mV and the range at 12 mV or more at every 27 C corner (fourth review, FR6). The switches are hv PMOS of [f %.2f $trim_switch_w]/[f %.2f $trim_switch_l] um, two fingers each, and kc_amp_tinvn and kc_amp_tinvp make each pin's complement."
    line
}

line "## Loops"
line
line "| loop | DC loop gain (dB) | unity-gain frequency (MHz) | second pole (MHz) | predicted margin (deg) |"
line "|---|---|---|---|---|"
line "| main, unity feedback, 10 pF | [f %.1f $gain_db] | [f %.2f [expr {$gbw / 1e6}]] | [f %.2f [expr {$pole2 / 1e6}]] | [f %.0f $pm] |"
line "| auxiliary, Q dominant with CQ | [f %.1f [expr {20 * log10($aux_dc)}]] | [f %.2f [expr {$aux_ugf / 1e6}]] | [f %.2f [expr {$aux_pole / 1e6}]] | [f %.0f $aux_pm] |"
line "| balance, Miller Cm and Rz | [f %.1f [expr {20 * log10($balance_dc)}]] | [f %.2f [expr {$balance_ugf / 1e6}]] | [f %.2f [expr {$balance_pole / 1e6}]] | [f %.0f $balance_pm] |"
line
line "Each local loop has one high-impedance node. In the auxiliary loop the gate line is held by the diode unit, so Q is the only slow node and CQ sets the unity-gain frequency. Its DC gain is only about half the auxiliary pair's gm times the resistance at Q (10 R1 in parallel with 10 R2), so Q carries the pair's imbalance of [f %.1f [expr {100 * $delta_aux}]] % as an offset of about [f %.0f [expr {-1e3 * $delta_aux / [point auxpair gmid]}]] mV above VDDP, which PB follows. In the balance loop an OTA drives the gate line of the replica units and Cm with Rz across the PB unit splits the poles, so PB follows Q to well under a millivolt when vcm moves."
line
line "## Prediction and simulation at tt_27"
line
line "The simulated figures come from sizing/kc_amp-simulated.txt, which sizing/simulated.tcl copies from the last `signoff run signoff/kc_amp.toml` (spec/values.csv, and the logs of the op, aux and stb benches at tt_27 for VDDP, ICM, the local loops' DC gains and the loop gain at unity feedback, which are kept for the record). The gain row is the open-loop gain as in use, from z to the outputs in the gain-10 network, where each output drives R2 in place of the 21 R1 it sees at unity feedback (design review, TR1), so the output devices' own resistance makes it lower than the loop gain at unity feedback. The phase margin is predicted with the wiring capacitance of X and X' in the last extracted run ([f %.0f [expr {$wired * 1e15}]] fF, their mean) added to the gate capacitance at X ([f %.0f [expr {$cx * 1e15}]] fF), which lowers the second and third poles; without it the model gives [f %.0f $pm] deg."
line
line "| figure | predicted | simulated |"
line "|---|---|---|"
line "| supply current (uA) | [microamps $iq] | [measured iq_ua] |"
line "| output common mode less vcm (mV) | 0 | [measured vocm_err_mv] |"
line "| VDDP (V) | [f %.3f $vddp] | [measured vddp_v %.4g] |"
line "| ICM (uA) | [microamps $icm] | [measured icm_ua] |"
line "| open-loop gain in the gain-10 network (dB) | [f %.1f $gain_loaded_db] | [measured gain_db] |"
line "| DC loop gain at unity feedback (dB) | [f %.1f $gain_db] | [measured gain_unloaded_db] |"
line "| phase margin (deg) | [f %.0f $pm_wired] | [measured pm_deg] |"
line "| unity-gain frequency (MHz) | [f %.2f [expr {$gbw / 1e6}]] | [measured gbw_mhz] |"
line "| local loop DC gains, auxiliary and balance (dB) | [f %.1f [expr {20 * log10($aux_dc)}]], [f %.1f [expr {20 * log10($balance_dc)}]] | [measured aux_dc_db], [measured balance_dc_db] |"
line "| local loop margins, auxiliary and balance (deg) | [f %.0f $aux_pm], [f %.0f $balance_pm] | [measured aux_pm_deg] |"
line
line "## Layout against schematic at tt_27"
line
line "Without mismatch the schematic is symmetric, so its common-mode and supply rejection read a numerical floor and its offset is that of the topology alone. On the extracted block they read the layout's own imbalance. The schematic column comes from `make figures` (the same benches at tt_27 with --schematic), the extracted one from the sign-off run, and the extracted nominal offset from `make figures` too, since the sign-off run draws only mismatch samples. The extraction holds wiring capacitance only, which changes nothing at DC, so the nominal offset stays at the numerical floor on both netlists, and the rejection figures read the capacitive imbalance alone."
line
line "| figure | schematic | extracted |"
line "|---|---|---|"
line "| CMRR at 1 kHz (dB) | [measured cmrr_db_schematic %.1f] | [measured cmrr_db %.1f] |"
line "| common-mode rejection of the three-input run (dB) | [measured cm_rejection_db_schematic %.1f] | [measured cm_rejection_db %.1f] |"
line "| PSRR from vdd (dB) | [measured psrr_vdd_db_schematic %.1f] | [measured psrr_vdd_db %.1f] |"
line "| PSRR from vss (dB) | [measured psrr_vss_db_schematic %.1f] | [measured psrr_vss_db %.1f] |"
line "| offset of the nominal sample (mV) | [measured vos_mv_schematic %.1e] | [measured vos_mv %.1e] |"
line
line "Wiring capacitance of the pairs' nets in the extracted block, each net's capacitors to every other net summed, and that which the stb, aux and slew benches leave out (the block's less the core's and the network's, that is the top-level wires and the coupling between the two cells):"
line
line "| net pair | capacitance (fF) |"
line "|---|---|"
line "| X, X' | [measured wiring_ff_xcore_x %.1f], [measured wiring_ff_xcore_xn %.1f] |"
line "| outp, outn | [measured wiring_ff_outp %.1f], [measured wiring_ff_outn %.1f] |"
line "| Z, Z' | [measured wiring_ff_zp %.1f], [measured wiring_ff_zn %.1f] |"
line "| left out by the loop benches | [measured wiring_ff_top %.1f] of [measured wiring_ff_block %.1f] |"
line
line "Capacitance between each pair of opposite nets, in the extracted core and in the extracted block, as `make check-coupling` reads it and holds it to at most 20 fF (fourth review, FR1). Each side's Cc and Cbat stand in an array of their own, the two arrays mirror images about the axis with a vss track between them that rises to metal4 over their line, and the groups that hold both sides draw a bus of their bulk between any two signal buses."
line
line "| nets | core (fF) | block (fF) |"
line "|---|---|---|"
foreach pair {{x xn} {x cxn} {xn cxp} {cxp cxn} {x ngn} {xn ngp} {ngp ngn} {zp zn}} {
    set key [join $pair _]
    line "| [join $pair {, }] | [measured coupling_ff_kc_amp_core_$key %.2f] | [measured coupling_ff_kc_amp_$key %.2f] |"
}
line
line "With wire resistance (an extraction with rc parasitics, from `make figures`) the layout's IR drops reach DC, which the sign-off's extraction with capacitance only cannot show (fourth review, FR2):"
line
line "| figure at tt_27 | extraction with c | extraction with rc |"
line "|---|---|---|"
line "| output common mode less vcm (mV) | [measured vocm_err_mv %.2f] | [measured vocm_err_mv_rc %.2f] |"
line "| offset of the nominal sample (mV) | [measured vos_mv %.1e] | [measured vos_mv_rc %.3f] |"
line
line "## On its own reference"
line
line "The second release's kc_front feeds the amplifier from out1 of the bias reference kc_bias in place of the ideal 5 uA (architecture, Second release, Amplifier with its reference). The kc_amp columns come from the last `signoff run signoff/kc_amp.toml`, the kc_front columns from the last `signoff run signoff/kc_front.toml`: gain and phase margin from its stb bench (the extracted kc_bias into the extracted core), VDDP and the supply current from its op bench on the extracted kc_front, reference included. The reference's current is read by the iref bench of `make figures`, the extracted kc_bias into the extracted kc_amp through an ammeter."
line
line "| figure | kc_amp, tt_27 | kc_front, tt_27 | kc_amp, ss_0 | kc_front, ss_0 | kc_amp, ff_100 | kc_front, ff_100 |"
line "|---|---|---|---|---|---|---|"
proc beside {name format} {
    set cells {}
    foreach corner {tt_27 ss_0 ff_100} {
        lappend cells [measured side_amp_${name}_$corner $format] [measured side_front_${name}_$corner $format]
    }
    join $cells " | "
}
line "| bias current (uA) | 5 (ideal) | [measured side_front_iref_ua_tt_27 %.2f] | 5 (ideal) | [measured side_front_iref_ua_ss_0 %.2f] | 5 (ideal) | [measured side_front_iref_ua_ff_100 %.2f] |"
line "| open-loop gain in the gain-10 network (dB) | [beside gain_db %.2f] |"
line "| phase margin (deg) | [beside pm_deg %.1f] |"
line "| VDDP (V) | [beside vddp_v %.4f] |"
line "| supply current (uA) | [beside iq_ua %.1f] |"
line

line "## Figures of merit"
line
line "Small- and large-signal figures of merit of the schematic at tt_27, FOMSS = GBW CL / P and FOMLS = SR CL / P with P = VDD times the supply current, beside the values that the level-shifting paper gives in its Table 2 (180 nm, 0.6 V in all). The comparison study recomputes the paper's figures from its Tables 2 and 3."
line
proc merit {figure} {
    global measured vdd cload
    foreach name {iq_ua gbw_mhz slew_v_us} {
        if {![dict exists $measured $name]} {
            return "not run"
        }
    }
    set power [expr {$vdd * [lindex [dict get $measured iq_ua] 0]}]
    set value [lindex [dict get $measured [expr {$figure eq "small" ? "gbw_mhz" : "slew_v_us"}]] 0]
    format %.2f [expr {$value * $cload * 1e12 / $power}]
}
line "| figure | kc_amp | level-shifting paper, Table 2 |"
line "|---|---|---|"
line "| power (uW) | [expr {[dict exists $measured iq_ua] ? [format %.1f [expr {$vdd * [lindex [dict get $measured iq_ua] 0]}]] : "not run"}] | 24.8 |"
line "| GBW (MHz) | [measured gbw_mhz] | 16.1 |"
line "| slew rate (V/us) | [measured slew_v_us] | 8.4 |"
line "| load (pF) | [f %.0f [expr {$cload * 1e12}]] | 10 |"
line "| FOMSS (MHz pF / uW) | [merit small] | 6.49 |"
line "| FOMLS (V/us pF / uW) | [merit large] | 3.39 |"

set path [dict get $options -report]
file mkdir [file dirname $path]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
