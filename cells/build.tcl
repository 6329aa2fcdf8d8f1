# magic batch entry: builds the cell named in KUTRO_CELL into build/

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kutro
source [file join $root cells prims.tcl]

set name $env(KUTRO_CELL)
if {![dict exists $cells $name]} {
    puts stderr "build: no cell $name in cells/prims.tcl"
    exit 1
}
set call [dict get $cells $name]
if {[catch {kutro::[lindex $call 0] $name {*}[lrange $call 1 end] -out [file join $root build]} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
