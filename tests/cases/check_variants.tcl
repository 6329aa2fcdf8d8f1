# magic batch: into KUTRO_OUT, a pair whose first A finger is turned about its own
# centre, and a via too small for its cut sent through the generators' writer

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require kutro
set out [file normalize $env(KUTRO_OUT)]

# at l = 0.5 um the fingers lie 1.88 um apart, the first A at one pitch
kutro::pair t_flip -device sg13_hv_nmos -w 1.0 -l 0.5 -fingers 2 -rows 1 -out $out
set pitch 1.88
box values [expr {$pitch / 2.0}]um -3um [expr {1.5 * $pitch}]um 3um
select area
sideways
select clear
kutro::write $out t_flip ""

kutro::prepare $out t_small_via
load t_small_via -silent
kutro::rect metal1 -0.1 -0.1 0.25 0.25
kutro::rect metal2 -0.1 -0.1 0.25 0.25
kutro::rect via1 0 0 0.15 0.15
if {[catch {kutro::write $out t_small_via ""} message]} {
    puts "WRITE ERROR: $message"
}
quit -noprompt
