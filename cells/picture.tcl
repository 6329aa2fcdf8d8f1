# magic batch under a display: the layouts of the core, the amplifier's top cell
# and the second release's top cell as build/picture/CELL.pnm

source [file join [file dirname [file normalize [info script]]] load.tcl]
file mkdir [file join $root build picture]

# layout sampled every 8 internal units, which is still several samples a pixel at
# 1400 pixels; at every unit, make picture took 320 s of one core for the two plots
plot parameter pnmdownsample 3
foreach cell {kc_amp_core kc_amp kc_front} {
    load_built $cell picture
    expand
    plot pnm [file join $root build picture $cell.pnm] 1400
}
quit -noprompt
