package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root checks coupling.tcl]

proc netlist_file {name lines} {
    set path [file join [scratch coupling_$name] $name.spice]
    spit $path "* $name\n.subckt kc_amp_core zp zn x xn\n[join $lines \n]\n.ends\n"
    return $path
}

# the check's verdict on a netlist: its exit code and last line
proc check_run {args} {
    global root
    set rc [catch {exec tclsh [file join $root checks coupling.tcl] {*}$args} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $rc [lindex $lines end]
}

test coupling-inside {19.99 fF between x and xn, in two capacitors of either order, passes} -body {
    check_run [netlist_file inside {{Cw0 x xn 9.99e-15} {Cw1 xn x 1e-14} {Cw2 x vss 1e-12}}] ""
} -result {0 {coupling: 1 of 1 netlists pass, at most 20.0 fF between opposite nets}}

test coupling-past {20.01 fF between x and xn fails} -body {
    check_run [netlist_file past {{Cw0 x xn 1.001e-14} {Cw1 xn x 1e-14}}] ""
} -result {1 {coupling: 0 of 1 netlists pass, at most 20.0 fF between opposite nets}}

test coupling-sums {each pair summed in either order, other nets left out} -body {
    set sums [coupling::measure [coupling::capacitors [netlist_file sums {
        {Cw0 ngn ngp 3e-15} {Cw1 ngp ngn 4e-15} {Cw2 cxp x 5e-15} {Cw3 cxn x 6e-15} {Cw4 zp zn 1e-15}
    }]] ""]
    lmap pair {{x cxn} {ngp ngn} {zp zn} {x xn}} {format %.2f [dict get $sums $pair]}
} -result {6.00 7.00 1.00 0.00}

test coupling-prefix {the top cell's core nets by their prefix, zp and zn by their own names} -body {
    set sums [coupling::measure [coupling::capacitors [netlist_file prefix {
        {Cw0 xcore_x xcore_xn 2.5e-14} {Cw1 x xn 1e-12} {Cw2 zp zn 2e-15} {Cw3 xcore_zp xcore_zn 1e-12}
    }]] xcore_]
    list [format %.2f [dict get $sums {x xn}]] [format %.2f [dict get $sums {zp zn}]]
} -result {25.00 2.00}

test coupling-missing {a missing netlist fails} -body {
    check_run [file join [scratch coupling_none] none.spice] ""
} -match glob -result {1 {coupling: no extracted netlist at *none.spice}}

test coupling-garbled {a capacitor line that is no two nets and a value fails} -body {
    check_run [netlist_file garbled {{Cw0 x xn 2.5e-14x}}] ""
} -match glob -result {1 {coupling: * line 3 is not a capacitor of two nets and a value: Cw0 x xn 2.5e-14x}}

test coupling-no-subckt {a file with no subcircuit fails} -body {
    set path [file join [scratch coupling_empty] empty.spice]
    spit $path "* nothing\n"
    check_run $path ""
} -match glob -result {1 {coupling: * holds no subcircuit}}

test coupling-usage {a netlist without its prefix fails} -body {
    check_run [netlist_file usage {{Cw0 x xn 1e-15}}]
} -result {1 {coupling: usage: tclsh checks/coupling.tcl NETLIST PREFIX ?NETLIST PREFIX ...?}}

cleanupTests
