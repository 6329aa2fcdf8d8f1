# tclsh cells/bias.tcl: the bias reference's schematic, build/spice/kc_bias.spice, from
# its sizing dictionary and the subcircuits that the primitives wrote for its groups

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kutro

if {[catch {
    set design [kutro::read_design [file join $root build sizing kc_bias.dict]]
    set sources [lmap name [dict keys [dict get $design cells]] {file join $root build spice $name.spice}]
    kutro::schematic_file $root kc_bias "cells/bias.tcl from build/sizing/kc_bias.dict" $sources "[kutro::bias_subckt $design]\n"
} message]} {
    puts stderr $message
    exit 1
}
