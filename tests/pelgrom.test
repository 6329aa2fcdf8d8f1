package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools pelgrom.tcl]

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set table [sizing::read_table [file join $root sizing devices.tbl]]
set operating {itail 10 iunit 2}

# a copy of the kit's three mismatch files, one edited by a string map
proc kit_copy {name file edits} {
    global models
    set folder [scratch pelgrom_kit_$name]
    foreach part {sg13g2_moshv_mismatch.lib sg13g2_moshv_mod_mismatch.lib resistors_mod_mismatch.lib capacitors_mod_mismatch.lib} {
        set text [slurp [file join $models $part]]
        if {$part eq $file} {
            set edited [string map $edits $text]
            if {$edited eq $text} {
                error "$part holds none of [dict keys $edits]"
            }
            set text $edited
        }
        spit [file join $folder $part] $text
    }
    return $folder
}

# coefficients with one term alone, the others zero
proc alone {key value} {
    set device [dict create avt 0 abeta 0 dw 0 dl 0]
    dict set device $key $value
    dict create nmos $device pmos $device rppd {smm_rsh 0 smm_w 0 smm_l 0 subckt_xw 0 model_xw 0} cmim {area 0}
}

# a pair of n fingers a side, w by l, in a netlist folder of its own
proc pair_netlist {name count w l} {
    set folder [scratch pelgrom_net_$name]
    set lines [list ".subckt kc_pair_t da db ga gb s b" "XD0 b b b b sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1"]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "XA$i da ga s b sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1" "XB$i db gb s b sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1"
    }
    spit [file join $folder kc_pair_t.spice] "[join $lines \n]\n.ends\n"
    return $folder
}

test pelgrom-kit-read {the kit's coefficients as its files give them} -body {
    set found [pelgrom::coefficients $models]
    list [dict get $found nmos avt] [dict get $found pmos avt] [dict get $found nmos abeta] [dict get $found nmos dw] \
        [dict get $found rppd smm_rsh] [dict get $found rppd smm_w] [dict get $found cmim area]
} -result {0.007 0.0045 0.005 3e-9 1.5 0.01 0.01}

test pelgrom-kit-changed {a changed coefficient changes the analytic value} -body {
    set folder [kit_copy changed sg13g2_moshv_mismatch.lib {{sg13g2_hv_nmos_delvto_mm  = 0.007} {sg13g2_hv_nmos_delvto_mm  = 0.014}}]
    dict get [pelgrom::coefficients $folder] nmos avt
} -result 0.014

test pelgrom-kit-scaling {a kit that scales the threshold otherwise stops the tool} -body {
    set folder [kit_copy scaling sg13g2_moshv_mod_mismatch.lib {{sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)} {sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12)}}]
    pelgrom::coefficients $folder
} -returnCodes error -match glob -result {*no longer draws delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)...*}

test pelgrom-kit-garbled {a coefficient that is no number fails} -body {
    set folder [kit_copy garbled sg13g2_moshv_mismatch.lib {{sg13g2_hv_pmos_factuo_mm  = 0.004} {sg13g2_hv_pmos_factuo_mm  = four}}]
    pelgrom::coefficients $folder
} -returnCodes error -match glob -result {*gives no sg13g2_hv_pmos_factuo_mm}

test pelgrom-kit-missing {a missing kit file fails} -body {
    pelgrom::coefficients [scratch pelgrom_kit_none]
} -returnCodes error -match glob -result {no file *sg13g2_moshv_mismatch.lib}

# A_VT 7 mV um over four fingers of 2 um by 1 um a side: 7 / sqrt(2) mV a finger,
# sqrt(2 / 4) of that for the pair, 3.5 mV; with eight fingers, sqrt(2 / 8) of it
test pelgrom-pair-threshold {the threshold term over the fingers of a side, worked apart} -body {
    set pelgrom::netlists [pair_netlist four 4 2 1]
    set four [lindex [pelgrom::row [alone avt 0.007] $table kc_pair_t pair {da db} $operating] 0]
    set pelgrom::netlists [pair_netlist eight 8 2 1]
    set eight [lindex [pelgrom::row [alone avt 0.007] $table kc_pair_t pair {da db} $operating] 0]
    list [format %.4f $four] [format %.4f $eight]
} -result {3.5000 2.4749} -cleanup {
    set pelgrom::netlists [file join $root build spice]
}

# 3 nm of width on 2 um fingers is 0.15 % a finger, sqrt(2 / 4) of it for the pair,
# over the side's gm/id at 10 uA / 2 / 8 um of width
test pelgrom-pair-width {the width term over gm/id, worked apart} -body {
    set pelgrom::netlists [pair_netlist width 4 2 1]
    lassign [pelgrom::row [alone dw 3e-9] $table kc_pair_t pair {da db} $operating] sigma working
    set gmid [dict get [sizing::at_density [sizing::curve $table sg13_hv_nmos tt 27 1] 0.625] gmid]
    expr {abs($sigma - sqrt(0.5) * 0.0015 / $gmid * 1e3) < 1e-9}
} -result 1 -cleanup {
    set pelgrom::netlists [file join $root build spice]
}

test pelgrom-halving {four times the area halves a threshold-only sigma} -body {
    set pelgrom::netlists [pair_netlist halving 4 2 1]
    format %.4f [pelgrom::halving [alone avt 0.007] $table kc_pair_t pair {da db} $operating]
} -result 4.0000 -cleanup {
    set pelgrom::netlists [file join $root build spice]
}

test pelgrom-netlist-multiplier {an instance of m = 2 fails} -body {
    set path [file join [scratch pelgrom_m2] kc_pair_t.spice]
    spit $path ".subckt kc_pair_t da db ga gb s b\nXA0 da ga s b sg13_hv_nmos w=2u l=1u ng=1 m=2\n.ends\n"
    pelgrom::instances $path
} -returnCodes error -match glob -result {*an instance with m = 2*}

test pelgrom-netlist-unequal {fingers of one side that differ fail} -body {
    set path [file join [scratch pelgrom_unequal] kc_pair_t.spice]
    spit $path ".subckt kc_pair_t da db ga gb s b\nXA0 da ga s b sg13_hv_nmos w=2u l=1u\nXA1 da ga s b sg13_hv_nmos w=2.5u l=1u\n.ends\n"
    pelgrom::group [pelgrom::instances $path] da
} -returnCodes error -result {the devices on da differ in kind or size}

test pelgrom-netlist-garbled {a device line without its length fails} -body {
    set path [file join [scratch pelgrom_garbled] kc_pair_t.spice]
    spit $path ".subckt kc_pair_t da db ga gb s b\nXA0 da ga s b sg13_hv_nmos w=2u\n.ends\n"
    pelgrom::instances $path
} -returnCodes error -match glob -result {*no device with w and l in: XA0 da ga s b sg13_hv_nmos w=2u}

test pelgrom-netlist-missing {a missing netlist fails} -body {
    pelgrom::instances [file join [scratch pelgrom_none] kc_pair_t.spice]
} -returnCodes error -match glob -result {no file *kc_pair_t.spice}

test pelgrom-all {every row of the primitives gets a positive analytic sigma} -body {
    set found [pelgrom::all]
    list [llength $found] [llength [lsearch -all -inline -index 1 -real -not $found 0.0]]
} -result {26 26}

cleanupTests
