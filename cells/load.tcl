# sourced by the magic batch scripts that read a built cell: the project's root,
# build/mag on the search path, and load_built, which stops with one line where
# the cell was never built

set root [file dirname [file dirname [file normalize [info script]]]]
path search [concat [file join $root build mag] [path search]]

proc load_built {cell who} {
    if {[catch {load $cell -silent} message] || [lsearch [cellname list allcells] $cell] < 0} {
        puts stderr "$who: no layout of $cell in build/mag; run make"
        exit 1
    }
    select top cell
}
