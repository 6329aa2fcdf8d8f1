# tclsh sizing/kc_bias.tcl ?-table PATH? ?-dict PATH? ?-report PATH? ?-study DIR?
# writes build/sizing/kc_bias.dict and docs/kc_bias-sizing.md: the constant-gm reference
# sized from its equation and the device table, with the figures of a schematic study
# of the sized circuit on the kit's models beside the predicted ones

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing table.tcl]

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

set defaults [dict create \
    -table [file join $root sizing devices.tbl] \
    -dict [file join $root build sizing kc_bias.dict] \
    -report [file join $root docs kc_bias-sizing.md] \
    -study [file join $root build sizing kc_bias-study]]
if {[catch {sizing::options $defaults $argv} options]} {
    fail $options
}
if {[catch {sizing::read_table [dict get $options -table]} table]} {
    fail [string map {"sizing: " ""} $table]
}

# choices

set vdd 1.5
set k 4
set l_n 4
set finger_n 5.0
set fingers_n 4
set l_p 4
set finger_p 10.0
set fingers_p 4
set rs_w 1.0
set rs_l 15.0
set rs_units 4
set outputs 4
set vout 0.75
# the row's load: one side of the input pair, 4 fingers of 12.38 um by 4 um
set load_w 49.52
set load_l 4
# the start-up: an injector from the PMOS gate line into the NMOS gate line, whose gate
# a detector pulls low once the NMOS gate line rises; a long PMOS pulls it up
set startup {
    injector {device sg13_hv_nmos w 1.0 l 1.0}
    detector {device sg13_hv_nmos w 4.0 l 1.0}
    pullup   {device sg13_hv_pmos w 0.5 l 16.0}
}
# fingers a start-up part: the detector four times the injector, the pull-up four in parallel;
# each part in two rows, so that every net of the cell has a strap of its own
set startup_units {injector 2 detector 8 pullup 4}
set rsh {tt 260.0 ss 286.0 ff 234.0 sf 286.0 fs 234.0}
set res_corner {tt typ ss wcs ff bcs sf wcs fs bcs}
set head 35.0
set corners {tt ss ff sf fs}
set temps {27 0 100}
set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc ut {temp} {
    global boltzmann charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

# Rs at a corner: its units in series, each the body at the sheet resistance over
# w + 0.012 um and its two heads
proc rs {corner} {
    global rsh rs_w rs_l rs_units head
    expr {$rs_units * ([dict get $rsh $corner] * $rs_l / ($rs_w + 0.012) + 2 * $head / $rs_w)}
}

# the gate voltage of an NMOS at a current over a width, from the table at L
proc vgs {corner temp current width} {
    global table l_n
    dict get [sizing::at_density [sizing::curve $table sg13_hv_nmos $corner $temp $l_n] [expr {$current * 1e6 / $width}]] vgs
}

# the reference's current: VGS(M1) - VGS(M2) = n I Rs, M2 K times M1's width, solved
# on the table's curves, so moderate inversion is in it; the table holds the bulk on
# the source, and M2's source I Rs above its bulk raises its threshold by (n - 1) I Rs
proc current {corner temp} {
    global k finger_n fingers_n
    set width [expr {$finger_n * $fingers_n}]
    set resistance [expr {[rs $corner] * [lindex [weak $corner $temp] 1]}]
    set low 0.2e-6
    set high 40e-6
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set excess [expr {[vgs $corner $temp $middle $width] - [vgs $corner $temp $middle [expr {$k * $width}]] - $middle * $resistance}]
        if {$excess > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# the weak-inversion value n UT ln(K) / Rs, n from the table's largest gm/id
proc weak {corner temp} {
    global table l_n k
    set curve [sizing::curve $table sg13_hv_nmos $corner $temp $l_n]
    set gmid [tcl::mathfunc::max {*}[lmap row $curve {lindex $row 2}]]
    set n [expr {1.0 / ($gmid * [ut $temp])}]
    list [expr {$n * [ut $temp] * log($k) / [rs $corner]}] $n
}

# gm of the row's load at a current, and an output's current change per volt
proc load_gm {corner temp current} {
    global table load_w load_l
    set point [sizing::at_density [sizing::curve $table sg13_hv_nmos $corner $temp $load_l] [expr {$current * 1e6 / $load_w}]]
    expr {[dict get $point gmid] * $current}
}

proc conductance {corner temp current} {
    global table l_p finger_p fingers_p
    set point [sizing::at_density [sizing::curve $table sg13_hv_pmos $corner $temp $l_p] [expr {$current * 1e6 / ($finger_p * $fingers_p)}]]
    expr {[dict get $point gmid] / [dict get $point gain]}
}

# the gain round the reference's loop at its current: M2's current per M1's, through
# the shared gate, (gm2 / gm1) / (1 + n gm2 Rs) for equal currents
proc loop {corner temp current n} {
    global table l_n k finger_n fingers_n
    set curve [sizing::curve $table sg13_hv_nmos $corner $temp $l_n]
    set width [expr {$finger_n * $fingers_n * 1.0}]
    set gm1 [expr {[dict get [sizing::at_density $curve [expr {$current * 1e6 / $width}]] gmid] * $current}]
    set gm2 [expr {[dict get [sizing::at_density $curve [expr {$current * 1e6 / ($k * $width)}]] gmid] * $current}]
    expr {($gm2 / $gm1) / (1 + $n * $gm2 * [rs $corner])}
}

# predictions at every corner

set predicted {}
foreach corner $corners {
    foreach temp $temps {
        set current [current $corner $temp]
        lassign [weak $corner $temp] weak_current n
        set gds [conductance $corner $temp $current]
        set loop [loop $corner $temp $current $n]
        dict set predicted ${corner}_$temp [dict create current $current weak $weak_current n $n rs [rs $corner] \
            gm [load_gm $corner $temp $current] loop $loop \
            line [expr {0.3 * $gds * (1 + 1 / (1 - $loop)) * 100}] compliance [expr {0.5 * $gds * 100}]]
    }
}

# the start-up's condition: with the core off (both gate lines at their rails) the
# injector sees all of VDD across its gate and conducts; running, the detector, at
# its width against the pull-up's, holds the injector's gate below its threshold
set typical [dict get $predicted tt_27]
set vgs_run [vgs tt 27 [dict get $typical current] [expr {$finger_n * $fingers_n}]]

# the schematic study: the sized circuit on the kit's models at every corner, each
# output into 0.75 V, one into the row's load, and VDD of 1.35 V and 1.65 V at 27 C

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc deck {corner temp supply} {
    global res_corner k finger_n fingers_n l_n finger_p fingers_p l_p rs_w rs_l outputs vout load_w load_l startup
    set w_n [expr {$finger_n * $fingers_n}]
    set w_p [expr {$finger_p * $fingers_p}]
    set lines [list "kc_bias study at $corner, $temp C, $supply V" \
        ".lib cornerMOShv.lib mos_$corner" ".lib cornerRES.lib res_[dict get $res_corner $corner]" ".temp $temp" "" \
        "vsupply vdd 0 $supply" \
        "* core: M1 diode on ng, M2 of K units with Rs at its source, PMOS mirror on pg" \
        "xm1 ng ng 0 0 sg13_hv_nmos w=${w_n}u l=${l_n}u ng=$fingers_n" \
        "xm2 pg ng rs 0 sg13_hv_nmos w=[expr {$k * $w_n}]u l=${l_n}u ng=[expr {$k * $fingers_n}]" \
        "xrs1 rs rs1 0 rppd w=${rs_w}u l=${rs_l}u" \
        "xrs2 rs1 rs2 0 rppd w=${rs_w}u l=${rs_l}u" \
        "xrs3 rs2 rs3 0 rppd w=${rs_w}u l=${rs_l}u" \
        "xrs4 rs3 0 0 rppd w=${rs_w}u l=${rs_l}u" \
        "xp1 ng pg vdd vdd sg13_hv_pmos w=${w_p}u l=${l_p}u ng=$fingers_p" \
        "xp2 pg pg vdd vdd sg13_hv_pmos w=${w_p}u l=${l_p}u ng=$fingers_p"]
    global startup_units
    set parts {}
    foreach {name nodes} {injector {pg st ng 0} detector {st ng 0 0} pullup {st 0 vdd vdd}} {
        set part [dict get $startup $name]
        set units [dict get $startup_units $name]
        lappend parts "x$name $nodes [dict get $part device] w=[expr {$units * [dict get $part w]}]u l=[dict get $part l]u ng=$units"
    }
    lappend lines "* start-up" {*}$parts
    for {set out 1} {$out <= $outputs} {incr out} {
        lappend lines "xo$out o$out pg vdd vdd sg13_hv_pmos w=${w_p}u l=${l_p}u ng=$fingers_p"
    }
    lappend lines "vo1 o1 0 $vout" "vo2 o2 0 $vout" "vo3 o3 0 $vout" \
        "vsense o4 load 0" "xload load load 0 0 sg13_hv_nmos w=${load_w}u l=${load_l}u ng=4" \
        "iprobe 0 load dc 0 ac 1" ".nodeset v(ng)=0.6 v(pg)=0.9" \
        ".control" "op" "let iout_ua = i(vo1) * 1e6" "let iload_ua = i(vsense) * 1e6" \
        "let iq_ua = -i(vsupply) * 1e6" "ac lin 1 1k 1k" "let gm_us = 1e6 / abs(v(load))" \
        "print op1.iout_ua op1.iload_ua op1.iq_ua gm_us" ".endc" ".end"
    join $lines \n
}

set study [dict get $options -study]
set runs {}
foreach corner $corners {
    foreach temp $temps {
        dict set runs ${corner}_$temp [list $corner $temp $vdd]
    }
}
dict set runs tt_27_1.35 {tt 27 1.35}
dict set runs tt_27_1.65 {tt 27 1.65}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set spiceinit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
set simulated {}
dict for {name run} $runs {
    set folder [file join $study $name]
    file delete -force $folder
    spit [file join $folder run.sp] [deck {*}$run]
    spit [file join $folder .spiceinit] "$spiceinit\nset num_threads=1\n"
    if {[catch {exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output] && ![regexp {iout_ua} $output]} {
        fail "the study at $name failed: [lindex [split $output \n] end]"
    }
    spit [file join $folder run.log] $output
    set figures {}
    foreach name_value {iout_ua iload_ua gm_us iq_ua} {
        if {![regexp -line "^(?:\\w+\\.)*$name_value\\s+=\\s+(\\S+)\$" $output - value] || ![string is double -strict $value]} {
            fail "the study at $name printed no $name_value; see [file join $folder run.log]"
        }
        dict set figures $name_value $value
    }
    dict set simulated $name $figures
}

# dictionary

# group cells, each a primitive's call: the NMOS pair of the core with a source each,
# the PMOS mirror with its outputs, Rs as two matched halves in series, and the
# start-up's parts
set injector [dict get $startup injector]
set pullup [dict get $startup pullup]
set cells [dict create \
    kc_bias_nmos [dict create primitive mirror device sg13_hv_nmos w $finger_n l $l_n ratios [list 1 $k] fingers $fingers_n rows 2 sources own] \
    kc_bias_pmos [dict create primitive mirror device sg13_hv_pmos w $finger_p l $l_p ratios [lrepeat [expr {2 + $outputs}] 1] fingers $fingers_p rows 2] \
    kc_bias_rs [dict create primitive rarray w $rs_w l $rs_l resistors [list ra [expr {$rs_units / 2}] 1 rb [expr {$rs_units / 2}] 1]] \
    kc_bias_start [dict create primitive mirror device [dict get $injector device] w [dict get $injector w] l [dict get $injector l] \
        ratios [list 1 [expr {[dict get $startup_units detector] / [dict get $startup_units injector]}]] \
        fingers [dict get $startup_units injector] rows 2 gates own sources own] \
    kc_bias_pullup [dict create primitive mirror device [dict get $pullup device] w [dict get $pullup w] l [dict get $pullup l] \
        ratios {1 1} fingers [expr {[dict get $startup_units pullup] / 2}] rows 2]]
set design [dict create cells $cells k $k rs_ohm [rs tt] current [dict get $typical current] outputs $outputs]
file mkdir [file dirname [dict get $options -dict]]
set channel [open [dict get $options -dict] w]
puts $channel "# generated by sizing/kc_bias.tcl from sizing/devices.tbl; do not edit"
dict for {key value} $design {
    puts $channel [list $key $value]
}
close $channel
set channel [open [file join [file dirname [dict get $options -dict]] kc_bias.mk] w]
puts $channel "# generated by sizing/kc_bias.tcl; do not edit"
puts $channel "BIAS_CELLS := [dict keys $cells]"
puts $channel "BIAS_MATCHED := [dict keys [dict filter $cells script {name cell} {expr {[dict get $cell primitive] eq "mirror"}}]]"
puts $channel "BIAS_RESISTORS := [dict keys [dict filter $cells script {name cell} {expr {[dict get $cell primitive] eq "rarray"}}]]"
close $channel

# report

proc ua {value} {
    format %.2f [expr {$value * 1e6}]
}

set lines {}
proc line {args} {
    global lines
    lappend lines [join $args]
}

set s [dict get $simulated tt_27]
line "# Bias reference sizing"
line
line "This report is generated by sizing/kc_bias.tcl from the device table sizing/devices.tbl and the choices at the top of the script, and must not be edited; run `tclsh sizing/kc_bias.tcl`. The same run writes build/sizing/kc_bias.dict, and runs the schematic study below with the kit's models."
line
line "kc_bias is a self-biased constant-gm reference. An hv NMOS diode M1 and an NMOS M2 of K units of M1, with Rs at its source, share a gate, and a PMOS mirror holds their currents equal, so VGS(M1) - VGS(M2) = I Rs. In weak inversion that is I = n UT ln(K) / Rs, which rises with temperature as UT does, so that a device that the current biases keeps its gm = I / (n UT) near ln(K) / Rs. Four PMOS outputs of the mirror's unit source the current into the consumers' ibias pins. A start-up injects current from the PMOS gate line into the NMOS gate line while the core is off."
line
line "## Devices"
line
line "| device | kind | size | role |"
line "|---|---|---|---|"
line "| M1 | sg13_hv_nmos | $fingers_n x [format %.2f $finger_n] / $l_n um | diode on the NMOS gate line |"
line "| M2 | sg13_hv_nmos | [expr {$k * $fingers_n}] x [format %.2f $finger_n] / $l_n um | K = $k units of M1, Rs at its source |"
line "| Rs | rppd | $rs_units x [format %.2f $rs_w] / [format %.1f $rs_l] um in series, [format %.2f [expr {[rs tt] / 1e3}]] kOhm at tt | sets the current |"
line "| P1, P2, out1 to out$outputs | sg13_hv_pmos | $fingers_p x [format %.2f $finger_p] / $l_p um each | the mirror and its outputs, 1:1 |"
foreach {name role} {injector "start-up: from the PMOS gate line into the NMOS gate line" detector "start-up: pulls the injector's gate low once the NMOS gate line rises" pullup "start-up: holds the injector's gate high while the core is off"} {
    set part [dict get $startup $name]
    line "| $name | [dict get $part device] | [dict get $startup_units $name] x [format %.2f [dict get $part w]] / [format %.2f [dict get $part l]] um | $role |"
}
line
line "## Current"
line
line "The current solves VGS(M1) - VGS(M2) = n I Rs on the table's gate voltages at M1's and M2's current densities and L = $l_n um, so the moderate-inversion correction is in it, with n from the table's largest gm/id at that length. The table holds the bulk on the source, while M2's source stands I Rs (about [format %.0f [expr {[dict get $typical current] * [rs tt] * 1e3}]] mV at tt_27) above its bulk, which raises its threshold by about (n - 1) I Rs; in weak inversion n then cancels, and I = UT ln(K) / Rs. The column n UT ln(K) / Rs is the weak-inversion value with the bulk on the source. Rs is the body at the corner's sheet resistance over w + 0.012 um and 35 Ohm um at each head."
line
line "| corner | Rs (kOhm) | n | n UT ln(K) / Rs (uA) | predicted (uA) | simulated (uA) | gm of the row's load, predicted (uS) | simulated (uS) |"
line "|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach temp $temps {
        set p [dict get $predicted ${corner}_$temp]
        set m [dict get $simulated ${corner}_$temp]
        line "| ${corner}_$temp | [format %.2f [expr {[dict get $p rs] / 1e3}]] | [format %.2f [dict get $p n]] | [ua [dict get $p weak]] | [ua [dict get $p current]] | [format %.2f [dict get $m iout_ua]] | [format %.1f [expr {[dict get $p gm] * 1e6}]] | [format %.1f [dict get $m gm_us]] |"
    }
}
line
set low [dict get $simulated tt_27_1.35 iout_ua]
set high [dict get $simulated tt_27_1.65 iout_ua]
line "## Supply and output voltage"
line
line "An output's current moves with its own drain voltage through the PMOS output conductance, gds / I = (gm/id) / (gm/gds) at its density, so 0.5 V of output voltage moves it by [format %.2f [dict get $typical compliance]] % (compliance) at tt_27. A change of supply moves the outputs' drain voltage by as much, and that of P1, whose drain M1 holds; M1's gate carries the change to M2, and the loop's gain of [format %.2f [dict get $typical loop]] at tt_27 ((gm2 / gm1) / (1 + n gm2 Rs) from the table) multiplies it by 1 / (1 - loop). So 0.3 V of supply is predicted to move an output by [format %.2f [dict get $typical line]] % (line), from gds at the table's 0.5 V of drain voltage. The study gives [format %.3f $low] uA at 1.35 V and [format %.3f $high] uA at 1.65 V into 0.75 V, [format %.2f [expr {abs($high - $low) / [dict get $s iout_ua] * 100}]] % of the [format %.3f [dict get $s iout_ua]] uA at 1.5 V, about twice the prediction, so this first-order model leaves part of the supply sensitivity out."
line
line "## Start-up"
line
line "While the core is off the NMOS gate line sits at 0 V and the PMOS gate line at VDD, so the pull-up holds the injector's gate at VDD and the injector conducts from the PMOS gate line into the NMOS gate line. Running, the NMOS gate line sits at [format %.3f $vgs_run] V (M1's VGS at tt_27), the detector sinks more than the long pull-up sources and pulls the injector's gate near 0 V, below the NMOS gate line, so the injector is off; the pull-up's own current, which the detector sinks, stays in the supply current. The study starts each run from an operating point near the running state (.nodeset); the start-up bench of the block starts it from 0 V."
line
line "## Study"
line
line "The sized circuit on the kit's models (schematic, no layout), each run one operating point: outputs 1 to 3 into 0.75 V, output 4 into the row's load, a diode-connected NMOS of [format %.2f $load_w] um by $load_l um whose gm the run prints. At tt_27 the supply current is [format %.2f [dict get $s iq_ua]] uA, of which the three outputs into 0.75 V and the load take [format %.2f [expr {3 * [dict get $s iout_ua] + [dict get $s iload_ua]}]] uA. The runs are in build/sizing/kc_bias-study, one folder each."
spit [dict get $options -report] [join $lines \n]\n
puts "sizing: kc_bias at [ua [dict get $typical current]] uA predicted, [format %.2f [dict get $s iout_ua]] uA simulated at tt_27"
