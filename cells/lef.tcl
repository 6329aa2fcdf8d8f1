# magic batch: the LEF of the top cell kc_amp as build/lef/kc_amp.lef

source [file join [file dirname [file normalize [info script]]] load.tcl]
load_built kc_amp lef

# every metal but the pins as one obstruction a layer, with the pins cut out
file mkdir [file join $root build lef]
lef write [file join $root build lef kc_amp.lef] -hide
quit -noprompt
