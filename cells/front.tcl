# tclsh cells/front.tcl: the second release's top cell's schematic,
# build/spice/kc_front.spice, from the schematics of kc_amp and kc_bias that make
# wrote and the instance lines of lib/front.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kutro

if {[catch {
    set design [kutro::read_design [file join $root build sizing kc_bias.dict]]
    set amp [kutro::read_design [file join $root build sizing kc_amp.dict]]
    set sources [lmap block {kc_amp kc_bias} {file join $root build spice $block.spice}]
    kutro::schematic_file $root kc_front "cells/front.tcl from build/spice/kc_amp.spice and build/spice/kc_bias.spice" $sources "[kutro::front_subckt $design $amp]\n"
} message]} {
    puts stderr $message
    exit 1
}
