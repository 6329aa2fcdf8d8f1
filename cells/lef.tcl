# magic batch: the LEF of each top cell, kc_amp and kc_front, as build/lef/CELL.lef

source [file join [file dirname [file normalize [info script]]] load.tcl]
file mkdir [file join $root build lef]

# every metal but the pins as one obstruction a layer, with the pins cut out
foreach cell {kc_amp kc_front} {
    load_built $cell lef
    lef write [file join $root build lef $cell.lef] -hide
}
quit -noprompt
