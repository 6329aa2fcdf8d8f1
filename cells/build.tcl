# magic batch entry: builds the cell named in KUTRO_CELL into build/

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kutro
source [file join $root cells prims.tcl]

# the amplifier's network is assembled from its arrays, and the matched groups of
# the amplifier and of the bias reference come from their sizing dictionaries
set name $env(KUTRO_CELL)
set drawn {kc_amp_rnet amp_rnet kc_amp_core amp_core kc_amp amp_top kc_bias bias_top kc_front front_top}
set designs {kc_amp kc_amp.dict kc_bias kc_bias.dict}
if {[dict exists $drawn $name]} {
    if {[catch {kutro::[dict get $drawn $name] [file join $root build]} message]} {
        puts stderr $message
        exit 1
    }
    quit -noprompt
} elseif {[regexp {^(kc_amp|kc_bias)_} $name - block]} {
    if {[catch {kutro::amp_calls [kutro::read_design [file join $root build sizing [dict get $designs $block]]]} cells]} {
        puts stderr $cells
        exit 1
    }
}
if {![dict exists $cells $name]} {
    puts stderr "build: no cell $name in cells/prims.tcl or the sizing dictionary"
    exit 1
}
set call [dict get $cells $name]
if {[catch {kutro::[lindex $call 0] $name {*}[lrange $call 1 end] -out [file join $root build]} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
