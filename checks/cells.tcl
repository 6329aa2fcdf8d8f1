# tclsh checks/cells.tcl centroid|wiring CELL ...
# layouts from build/gds, schematics from build/spice, extractions into build/check

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv mode
set names [lrange $argv 1 end]
if {$mode ni {centroid wiring} || ![llength $names]} {
    puts stderr "usage: tclsh checks/cells.tcl centroid|wiring CELL ..."
    exit 2
}

set failed 0
foreach name $names {
    set verdict fail
    if {[catch {
        set ext [layout::extract [file join $root build gds $name.gds] $name [file join $root build check $mode $name]]
        set extraction [layout::read_ext $ext]
        if {$mode eq "centroid"} {
            lassign [layout::judge_centroids $extraction 0.01] verdict text
        } else {
            lassign [layout::judge_wiring $extraction [file join $root build spice $name.spice]] verdict text
        }
    } message]} {
        set text $message
    }
    puts "$mode $name: [string toupper $verdict] $text"
    if {$verdict ne "pass"} {
        incr failed
    }
}
puts "$mode: [expr {[llength $names] - $failed}] of [llength $names] cells pass"
exit [expr {$failed > 0}]
