package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set folder [file join $root xschem]

# a symbol's pin names in the order xschem netlists them
proc symbol_pins {path} {
    set pins [lmap {- name} [regexp -all -inline -line {^B 5 .*\{name=(\w+) dir=\w+\}$} [slurp $path]] {set name}]
    if {![llength $pins]} {
        error "$path has no pins"
    }
    return $pins
}

# the nets of one instance line of a netlist
proc instance_nets {path instance} {
    if {![regexp -line "^$instance\\s+(.*)\\s+(\\S+)\$" [slurp $path] - nets cell]} {
        error "$path has no instance $instance"
    }
    list $cell [regexp -all -inline {\S+} $nets]
}

# the ports of kc_amp as the netlist writer gives them
proc subckt_ports {} {
    global root
    if {![regexp -line {^\.subckt kc_amp (.*)$} [slurp [file join $root build spice kc_amp.spice]] - ports]} {
        error "build/spice/kc_amp.spice has no subcircuit kc_amp"
    }
    regexp -all -inline {\S+} $ports
}

# the testbench netlisted by xschem into a scratch folder
proc netlist {schematic name} {
    global folder
    set out [scratch xschem_$name]
    file mkdir $out
    file mkdir [file join $::env(HOME) .xschem]
    exec xschem -n -s -q -x --rcfile [file join $folder xschemrc] --tcl {set undo_type memory} \
        -o $out -N $name.spice $schematic 2>@1
    file join $out $name.spice
}

test xschem-symbol-order {the symbol's pins are the subcircuit's ports in order} -body {
    expr {[symbol_pins [file join $folder kc_amp.sym]] eq [subckt_ports]}
} -result 1

test xschem-netlist-order {xschem's instance line carries the testbench's nets in the subcircuit's order} -body {
    instance_nets [netlist [file join $folder kc_amp_tb.sch] kc_amp_tb] xdut
} -result {kc_amp {inp inn outp outn vcm ibias vdd 0 0 0 0 0 0 0 0}}

test xschem-symbol-swapped {a symbol with outp and outn swapped is caught} -body {
    set text [slurp [file join $folder kc_amp.sym]]
    set swapped [string map {name=outp name=outn name=outn name=outp} $text]
    set path [file join [scratch xschem_swapped] kc_amp.sym]
    spit $path $swapped
    expr {[symbol_pins $path] eq [subckt_ports]}
} -result 0

test xschem-symbol-garbled {a symbol with no pins fails} -body {
    set path [file join [scratch xschem_garbled] kc_amp.sym]
    spit $path "v {xschem version=3.4.5 file_version=1.2}\nK {type=primitive}\n"
    symbol_pins $path
} -returnCodes error -match glob -result {* has no pins}

test xschem-no-instance {a testbench without the block has no instance line} -body {
    set text [slurp [file join $folder kc_amp_tb.sch]]
    set cut [regsub -line {^C \{kc_amp.sym\}.*$} $text {}]
    set path [file join [scratch xschem_cut_source] kc_amp_tb.sch]
    spit $path $cut
    instance_nets [netlist $path kc_amp_cut] xdut
} -returnCodes error -match glob -result {* has no instance xdut}

# by hand: a loaded open-loop gain A of gain_db from the last sign-off run, with
# b = R1 / (R1 + R2) = 1/11, gives 10 A b / (1 + A b); the output common mode is that
# run's vocm_err_mv
test xschem-run {the netlisted testbench runs on the extracted block with the hand-calculated gain} -body {
    if {[catch {exec env -C $root signoff sim signoff/kc_amp.toml tb --corner tt_27 2>@1} output]} {
        error "signoff sim tb failed: [lindex [split $output \n] end]"
    }
    set log [slurp [file join $root build signoff kc_amp.sim.tb spec tb tt_27 run.log]]
    regexp -line {^tb_gain_vv\s+=\s+(\S+)} $log - gain
    regexp -line {^tb_vocm_mv\s+=\s+(\S+)} $log - vocm
    set simulated [slurp [file join $root sizing kc_amp-simulated.txt]]
    regexp -line {^gain_db (\S+)} $simulated - gain_db
    regexp -line {^vocm_err_mv (\S+)} $simulated - vocm_err
    set loop [expr {pow(10, $gain_db / 20) / 11}]
    set hand [expr {10 * $loop / (1 + $loop)}]
    list [expr {abs($gain - $hand) < 0.005}] [expr {abs($vocm - $vocm_err) < 0.01}]
} -result {1 1}

cleanupTests
