# magic batch: one generator call from KUTRO_CALL into KUTRO_OUT

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require kutro
set call $env(KUTRO_CALL)
if {[catch {kutro::[lindex $call 0] {*}[lrange $call 1 end] -out $env(KUTRO_OUT)} message]} {
    puts "GENERATOR ERROR: $message"
    exit 1
}
puts "GENERATOR OK: $message"
quit -noprompt
