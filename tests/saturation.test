package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root checks saturation.tcl]

set standin [file join $cases saturation_standin.spice]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# the stand-in block under xdut with each drain on a source of its own, the op bench's
# print lines added by saturation::deck; gates at 0.8 V from their sources
proc standin_run {name drains} {
    global standin models env
    set folder [scratch saturation_$name]
    lassign $drains n1 n2 p1 p2
    set bench [file join $folder bench.sp]
    spit $bench [join [list "saturation stand-in" ".lib [file join $models cornerMOShv.lib] mos_tt" ".include $standin" \
        "vsupply vdd 0 1.5" "vgn gn 0 0.8" "vgp gp 0 0.7" \
        "vdn1 dn1 0 $n1" "vdn2 dn2 0 $n2" "vdp1 dp1 0 $p1" "vdp2 dp2 0 $p2" \
        "xdut dn1 dn2 dp1 dp2 gn gp vdd 0 kc_amp" ".control" "op" ".endc" ".end"] \n]\n
    saturation::deck $bench $standin [file join $folder run.sp]
    spit [file join $folder .spiceinit] "[slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > [file join $folder run.log] 2>@1
    return [file join $folder run.log]
}

test saturation-standin-transistors {the stand-in's transistors with their groups, dummies among them} -body {
    lmap device [saturation::transistors $standin] {lindex $device 0}
} -result {xdut.xcore.xngroup.xd0 xdut.xcore.xngroup.xm1 xdut.xcore.xngroup.xm2 xdut.xcore.xpgroup.xd0 xdut.xcore.xpgroup.xm1 xdut.xcore.xpgroup.xm2}

# 10 mV above and below each vdss, for both types: the first of each group just in
# saturation, the second just out, and the least margin the second's in both groups
test saturation-standin-margins {one device just in and one just out, nmos and pmos} -body {
    set far [saturation::points [standin_run far {0.8 0.8 0.7 0.7}] [saturation::transistors $standin]]
    foreach {key path} {n1 xdut.xcore.xngroup.xm1 n2 xdut.xcore.xngroup.xm2 p1 xdut.xcore.xpgroup.xm1 p2 xdut.xcore.xpgroup.xm2} {
        set vdss($key) [expr {abs([lindex [dict get $far $path] 1])}]
    }
    set log [standin_run edges [list [expr {$vdss(n1) + 0.01}] [expr {$vdss(n2) - 0.01}] \
        [expr {1.5 - $vdss(p1) - 0.01}] [expr {1.5 - $vdss(p2) + 0.01}]]]
    set transistors [saturation::transistors $standin]
    set judged [saturation::judge $transistors [saturation::points $log $transistors]]
    lmap group {kc_grp_n kc_grp_p} {
        lassign [dict get $judged $group] least which on triode
        list [expr {abs($least + 10) < 3}] $which $on $triode
    }
} -result {{1 xdut.xcore.xngroup.xm2 2 1} {1 xdut.xcore.xpgroup.xm2 2 1}}

test saturation-least-order {the least margin of a group whichever device comes first} -body {
    set transistors {{a.x1 sg13_hv_nmos g} {a.x2 sg13_hv_nmos g}}
    set first [saturation::judge $transistors {a.x1 {0.30 0.20 1e-6} a.x2 {0.25 0.20 1e-6}}]
    set second [saturation::judge $transistors {a.x1 {0.25 0.20 1e-6} a.x2 {0.30 0.20 1e-6}}]
    list [format %.1f [lindex [dict get $first g] 0]] [lindex [dict get $first g] 1] \
        [format %.1f [lindex [dict get $second g] 0]] [lindex [dict get $second g] 1]
} -result {50.0 a.x2 50.0 a.x1}

test saturation-off {a device below 1 nA counts for nothing, however low its vds} -body {
    set transistors {{a.x1 sg13_hv_pmos g} {a.x2 sg13_hv_pmos g}}
    lassign [dict get [saturation::judge $transistors {a.x1 {-0.30 -0.20 -1e-6} a.x2 {0.0 -0.20 -5e-10}}] g] least which on triode
    list [format %.1f $least] $which $on $triode
} -result {100.0 a.x1 1 0}

test saturation-report {a group in triode fails, one saturated does not} -body {
    saturation::report run {g {-5.0 a.x1 2 1} h {40.0 b.x1 3 0}}
} -result {{{saturation run g: TRIODE, 1 of 2 conducting, least margin -5.0 mV at a.x1} {saturation run h: saturated, 3 conducting, least margin 40.0 mV at b.x1}} 1}

test saturation-missing {a log without a transistor's quantities fails} -body {
    set path [file join [scratch saturation_missing] run.log]
    spit $path "@n.xdut.xcore.xngroup.xm1.nsg13_hv_nmos\[vds\] = 5e-01\n"
    saturation::points $path [saturation::transistors $standin]
} -returnCodes error -match glob -result {*run.log holds no @n.xdut.xcore.xngroup.xd0.nsg13_hv_nmos\[vds\]}

test saturation-garbled {a value that is no number fails} -body {
    set path [file join [scratch saturation_garbled] run.log]
    set lines {}
    foreach device [saturation::transistors $standin] {
        foreach vector [saturation::vectors {*}[lrange $device 0 1]] {
            lappend lines "$vector = 1.0e-01"
        }
    }
    lset lines 4 "[lindex [split [lindex $lines 4] =] 0]= nan"
    spit $path [join $lines \n]\n
    saturation::points $path [saturation::transistors $standin]
} -returnCodes error -match glob -result {*gives @n.xdut.xcore.xngroup.xm1.nsg13_hv_nmos\[vdss\] as 'nan'}

test saturation-no-log {a missing operating point fails, through the command} -body {
    set rc [catch {exec tclsh [file join $root checks saturation.tcl] $standin [file join [scratch saturation_none] run.log]} output]
    list $rc [lindex [split $output \n] 0]
} -match glob -result {1 {saturation: no operating point at *run.log}}

test saturation-no-core {a netlist without the core fails} -body {
    set path [file join [scratch saturation_nocore] kc_amp.spice]
    spit $path ".subckt kc_amp a b\n.ends\n"
    saturation::transistors $path
} -returnCodes error -match glob -result {*holds no subcircuit kc_amp_core}

cleanupTests
