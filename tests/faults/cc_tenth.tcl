# Deliberate test bug: Cc is cut to a tenth of its units in the sizing dictionary,
# and every layout that holds the capacitor array, and the schematic, are rebuilt from it

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set path [file join $root build sizing kc_amp.dict]
set channel [open $path]
set text [read $channel]
close $channel

set lines {}
foreach line [split [string trimright $text \n] \n] {
    if {[lindex $line 0] eq "cells"} {
        set cells [lindex $line 1]
        foreach cell {kc_amp_ccompp kc_amp_ccompn} {
            set capacitors [dict get $cells $cell capacitors]
            dict set capacitors cc [expr {[dict get $capacitors cc] / 10}]
            dict set cells $cell capacitors $capacitors
        }
        set line [list cells $cells]
    } elseif {[lindex $line 0] eq "cc"} {
        set line [list cc [expr {[lindex $line 1] / 10.0}]]
    }
    lappend lines $line
}
set channel [open $path w]
puts $channel [join $lines \n]
close $channel

exec make -C $root all >@ stdout 2>@ stderr
