# magic batch under a display: the core's layout as build/picture/kc_amp_core.pnm

set root [file dirname [file dirname [file normalize [info script]]]]
path search [concat [file join $root build mag] [path search]]
if {[catch {load kc_amp_core -silent} message] || [lsearch [cellname list allcells] kc_amp_core] < 0} {
    puts stderr "picture: no layout of kc_amp_core in build/mag; run make"
    exit 1
}
select top cell
expand
file mkdir [file join $root build picture]
plot pnm [file join $root build picture kc_amp_core.pnm] 1400
quit -noprompt
