# tclsh sizing/outlines.tcl ?OUT? ?DICT? ?GDS?: the outline of each of the amplifier's
# group cells and of the drawn core from the built GDS into OUT
# (sizing/kc_amp-outlines.txt), and the floorplan's checks on them: the stacked bands
# and the drawn core between 1:2 and 2:1, bands of similar width, and each capacitor
# array between 1:3 and 3:1

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing table.tcl]
lappend auto_path [file join $root lib]
package require kutro

set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root sizing kc_amp-outlines.txt]}]
set path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build sizing kc_amp.dict]}]
set folder [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root build gds]}]

proc fail {message} {
    puts "outlines: FAIL $message"
    exit 1
}

if {[catch {kutro::read_design $path} design]} {
    fail $design
}
foreach key {bands channel axis} {
    if {![dict exists $design $key]} {
        fail "$path has no $key"
    }
}

# the core's own rails and trunks enclose the cells that it places
set outlines {}
foreach cell [concat [dict keys [dict get $design cells]] kc_amp_core] {
    set gds [file join $folder $cell.gds]
    if {![file readable $gds]} {
        fail "no layout $gds; run make"
    }
    if {[catch {kutro::gds_read $gds $cell [expr {$cell eq "kc_amp_core"}]} shapes] || ![dict size $shapes]} {
        fail "$gds can't be read: $shapes"
    }
    set boxes [concat {*}[dict values $shapes]]
    set x0 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    dict set outlines [string range $cell 7 end] [list [format %.2f [expr {$x1 - $x0}]] [format %.2f [expr {$y1 - $y0}]]]
}

set channel [open $out w]
puts $channel "# outlines in um of the amplifier's group cells, written by sizing/outlines.tcl from build/gds; do not edit"
dict for {group size} $outlines {
    puts $channel "kc_amp_$group [join $size]"
}
close $channel

set problems {}
if {[catch {sizing::stack [dict get $design bands] [dict remove $outlines core] [dict get $design channel] [dict get $design axis]} stacked]} {
    fail $stacked
}
lassign $stacked sizes width height
foreach {what check} [list \
    core [list sizing::check_ratio "the stacked core" $width $height 0.5 2.0] \
    drawn [list sizing::check_ratio kc_amp_core {*}[dict get $outlines core] 0.5 2.0] \
    bands [list sizing::check_similar [dict map {band size} $sizes {lindex $size 0}] 0.75] \
    ccompp [list sizing::check_ratio kc_amp_ccompp {*}[dict get $outlines ccompp] [expr {1 / 3.0}] 3.0] \
    ccompn [list sizing::check_ratio kc_amp_ccompn {*}[dict get $outlines ccompn] [expr {1 / 3.0}] 3.0] \
    cloop [list sizing::check_ratio kc_amp_cloop {*}[dict get $outlines cloop] [expr {1 / 3.0}] 3.0]] {
    if {[catch $check message]} {
        lappend problems $message
    }
}
foreach problem $problems {
    puts "outlines: FAIL $problem"
}
puts [format "outlines: drawn core %.1f x %.1f um, stacked bands %.1f x %.1f um, bands %s, %s" {*}[dict get $outlines core] $width $height \
    [join [dict values [dict map {band size} $sizes {format "%s %.1f um wide" $band [lindex $size 0]}]] ", "] \
    [expr {[llength $problems] ? "[llength $problems] checks fail" : "every check passes"}]]
exit [expr {[llength $problems] > 0}]
