# tclsh checks/cells.tcl centroid|wiring|protection|cuts CELL ...
# layouts from build/gds and build/mag, schematics from build/spice, extractions into build/check

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv mode
set names [lrange $argv 1 end]
if {$mode ni {centroid wiring protection cuts} || ![llength $names]} {
    puts stderr "usage: tclsh checks/cells.tcl centroid|wiring|protection|cuts CELL ..."
    exit 2
}

set failed 0
foreach name $names {
    set results {}
    if {[catch {
        set folder [file join $root build check $mode $name]
        set mag [file join $root build mag $name.mag]
        set gds [file join $root build gds $name.gds]
        switch $mode {
            protection {set results [layout::protection $mag $name $folder]}
            cuts {set results [layout::cuts $mag $gds $name]}
            default {
                set extraction [layout::read_ext [layout::extract $gds $name $folder]]
                if {$mode eq "centroid"} {
                    lappend results [layout::judge_centroids $extraction 0.01]
                } else {
                    lappend results [layout::judge_wiring $extraction [file join $root build spice $name.spice]]
                }
            }
        }
    } message]} {
        set results [list [list error $message]]
    }
    set good 1
    foreach result $results {
        lassign $result verdict text
        puts "$mode $name: [string toupper $verdict] $text"
        if {$verdict ne "pass"} {
            set good 0
        }
    }
    if {!$good} {
        incr failed
    }
}
puts "$mode: [expr {[llength $names] - $failed}] of [llength $names] cells pass"
exit [expr {$failed > 0}]
