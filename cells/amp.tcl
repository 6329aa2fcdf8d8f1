# tclsh cells/amp.tcl: the amplifier's schematic, build/spice/kc_amp.spice, from the
# sizing dictionary and the subcircuits that the primitives wrote for its groups

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kutro

if {[catch {
    set design [kutro::read_design [file join $root build sizing kc_amp.dict]]
    set sources [lmap name [dict keys [dict get $design cells]] {file join $root build spice $name.spice}]
    kutro::schematic_file $root kc_amp "cells/amp.tcl from build/sizing/kc_amp.dict" $sources [kutro::amp_netlist $design]
} message]} {
    puts stderr $message
    exit 1
}
