# magic batch under a display: the core's and the top cell's layouts as
# build/picture/kc_amp_core.pnm and build/picture/kc_amp.pnm

source [file join [file dirname [file normalize [info script]]] load.tcl]
file mkdir [file join $root build picture]

# layout sampled every 8 internal units, which is still several samples a pixel at
# 1400 pixels; at every unit, make picture took 320 s of one core for the two plots
plot parameter pnmdownsample 3
foreach cell {kc_amp_core kc_amp} {
    load_built $cell picture
    expand
    plot pnm [file join $root build picture $cell.pnm] 1400
}
quit -noprompt
