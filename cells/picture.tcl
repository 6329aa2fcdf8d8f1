# magic batch under a display: the core's and the top cell's layouts as
# build/picture/kc_amp_core.pnm and build/picture/kc_amp.pnm

source [file join [file dirname [file normalize [info script]]] load.tcl]
file mkdir [file join $root build picture]
foreach cell {kc_amp_core kc_amp} {
    load_built $cell picture
    expand
    plot pnm [file join $root build picture $cell.pnm] 1400
}
quit -noprompt
