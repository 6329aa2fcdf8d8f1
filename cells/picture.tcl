# magic batch under a display: the core's layout as build/picture/kc_amp_core.pnm

source [file join [file dirname [file normalize [info script]]] load.tcl]
load_built kc_amp_core picture
expand
file mkdir [file join $root build picture]
plot pnm [file join $root build picture kc_amp_core.pnm] 1400
quit -noprompt
