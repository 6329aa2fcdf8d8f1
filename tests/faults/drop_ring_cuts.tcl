# Deliberate test bug: removes the Via1 cuts on the right side of the guard ring of
# kc_pair_grid from its built GDS, as Magic does without a message when a via has no
# room for its cut; the .mag keeps the vias. Planted by the fault drop_ring_cuts on a
# copy of the build, never run on the product.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib gds.tcl]
set path [file join $root build gds kc_pair_grid.gds]

set structure [kutro::gds_structure $path kc_pair_grid]
set data [dict get $structure data]

# byte ranges and centres of the Via1 boundaries
set cuts {}
set at [dict get $structure start]
while {$at < [dict get $structure end]} {
    binary scan $data @${at}Sucu length type
    switch $type {
        8 {
            set begin $at
            set layer ""
        }
        13 {binary scan $data @[expr {$at + 4}]S layer}
        16 {binary scan $data @[expr {$at + 4}]I[expr {($length - 4) / 4}] xy}
        17 {
            if {[info exists begin] && $layer == 19} {
                set xs [lmap {x y} $xy {set x}]
                lappend cuts [list $begin [expr {$at + $length}] [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
            }
            unset -nocomplain begin
        }
    }
    incr at $length
}
set right [tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 2}]]

set kept ""
set from 0
foreach cut [lsort -integer -index 0 $cuts] {
    lassign $cut begin end x
    if {$x == $right} {
        append kept [string range $data $from [expr {$begin - 1}]]
        set from $end
    }
}
append kept [string range $data $from end]
set channel [open $path wb]
puts -nonewline $channel $kept
close $channel
puts "drop_ring_cuts: [expr {[llength $cuts] - [llength [lmap cut $cuts {expr {[lindex $cut 2] == $right ? [continue] : 1}}]]}] Via1 cuts removed at x = $right"
