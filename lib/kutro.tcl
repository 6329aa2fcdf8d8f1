package provide kutro 0.1

namespace eval kutro {
    variable kit ihp-sg13g2
    variable grid 0.005

    # the kit's generators centre each device, so its sizes keep to twice the grid
    variable size_grid 0.01

    # device kinds that the primitives accept
    variable devices {
        sg13_hv_nmos {lmin 0.45 wmin 0.30 diff hvndiff contact hvndc ring p}
        sg13_hv_pmos {lmin 0.40 wmin 0.30 diff hvpdiff contact hvpdc ring n}
    }
    variable rings {
        p {diff hvpsd contact hvpsc well {}}
        n {diff hvnsd contact hvnsc well nwell}
    }

    # routing sizes in um
    variable stub 0.30
    variable bus 0.40
    variable bus_pitch 0.70
    variable via 0.20
    variable strap 0.40
    variable strap_pitch 0.80
}

# parameter checks

proc kutro::fail {who parameter text} {
    return -code error -errorcode [list KUTRO PARAMETER $parameter] "$who: $parameter $text"
}

proc kutro::options {who defaults arguments} {
    if {[llength $arguments] % 2} {
        fail $who options "must be given as -name value pairs"
    }
    set values $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            fail $who $key "is unknown; allowed: -[join [dict keys $defaults] { -}]"
        }
        dict set values $name $value
    }
    return $values
}

proc kutro::check_kit {who kit} {
    if {$kit ne $kutro::kit} {
        fail $who kit "= $kit is unknown; allowed: $kutro::kit"
    }
}

proc kutro::check_device {who device} {
    if {![dict exists $kutro::devices $device]} {
        fail $who device "= $device is unknown; allowed: [join [dict keys $kutro::devices] {, }]"
    }
    return [dict get $kutro::devices $device]
}

proc kutro::check_range {who parameter value low high unit {grid ""}} {
    if {$grid eq ""} {
        set grid $kutro::grid
    }
    if {![string is double -strict $value]} {
        fail $who $parameter "= $value is not a number; allowed $low to $high $unit"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail $who $parameter "= $value is out of range; allowed $low to $high $unit"
    }
    if {abs(round($value / $grid) * $grid - $value) > 1e-9} {
        fail $who $parameter "= $value is off the $grid um grid; allowed $low to $high $unit in steps of $grid"
    }
}

# a device size, on the grid that the kit's generators draw on

proc kutro::check_size {who parameter value low high} {
    check_range $who $parameter $value $low $high um $kutro::size_grid
}

proc kutro::check_count {who parameter value low high {even 0}} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        fail $who $parameter "= $value is out of range; allowed whole numbers $low to $high"
    }
    if {$even && $value % 2} {
        fail $who $parameter "= $value is odd; the pattern needs an even count from $low to $high"
    }
}

proc kutro::check_name {who name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail $who name "= '$name' is not a cell name; allowed lower-case letters, digits and _"
    }
}

# checks shared by the transistor arrays

proc kutro::check_mos {who name p} {
    check_name $who $name
    check_kit $who [dict get $p kit]
    set kind [check_device $who [dict get $p device]]
    check_size $who w [dict get $p w] [dict get $kind wmin] 50
    check_size $who l [dict get $p l] [dict get $kind lmin] 20
    check_count $who rows [dict get $p rows] 1 2
    check_range $who ring [dict get $p ring] 0.40 5.0 um
    check_range $who source_bus [dict get $p source_bus] 0.40 5.0 um
}

# finger patterns

proc kutro::pair_pattern {fingers rows} {
    set pattern {}
    if {$rows == 1} {
        set row {}
        for {set i 0} {$i < $fingers / 2} {incr i} {
            lappend row A B B A
        }
        lappend pattern [list D {*}$row D]
    } else {
        set top {}
        set bottom {}
        for {set i 0} {$i < $fingers / 2} {incr i} {
            lappend top A B
            lappend bottom B A
        }
        lappend pattern [list D {*}$top D] [list D {*}$bottom D]
    }
    return $pattern
}

# units of integer ratios about a common centre: one row mirrored about its
# middle, or two rows each the other turned by 180 degrees. Odd counts leave
# single units, which go to the middle in symmetric pairs.

proc kutro::spread {counts} {
    set places {}
    dict for {label count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend places [list [expr {($i + 0.5) / $count}] $label]
        }
    }
    lmap place [lsort -real -index 0 $places] {lindex $place 1}
}

proc kutro::mirror_pattern {counts rows} {
    set halves {}
    set odd {}
    set big {}
    dict for {label count} $counts {
        dict set halves $label [expr {$count / 2}]
        if {$count % 2} {
            lappend odd $label
            if {$count > 1} {
                lappend big $label
            }
        }
    }

    if {![llength [lmap count [dict values $counts] {expr {$count > 1 ? 1 : [continue]}}]]} {
        error "only single units, so no common centroid to hold them to"
    }

    # an odd count above one has its centre on a finger only at the middle of an odd row
    if {$rows == 1 && ([llength $odd] > 2 || ([llength $odd] == 2 && [llength $big]))} {
        error "no common centroid in one row: only one odd count, or two odd counts of one unit, can share the middle"
    }
    if {$rows == 2 && ([llength $odd] % 2 || [llength $big])} {
        error "no common centroid in two rows: odd counts must be single units, an even number of them"
    }
    set half [spread $halves]
    if {$rows == 1} {
        return [list [list D {*}$half {*}$odd {*}[lreverse $half] D]]
    }
    set middle [expr {[llength $half] / 2}]
    set top [linsert $half $middle {*}[lmap {a b} $odd {set a}]]
    set bottom [lreverse $top]
    set last [expr {[llength $top] - 1 - $middle}]
    set i 0
    foreach {a b} $odd {
        lset bottom [expr {$last - $i}] $b
        incr i
    }
    list [list D {*}$top D] [list D {*}$bottom D]
}

# netlist writer

proc kutro::number {value} {
    string trimright [string trimright [format %.4f $value] 0] .
}

proc kutro::subckt {name ports devices} {
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance nodes model parameters
        set words [list $instance {*}$nodes $model]
        foreach {key value} $parameters {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc kutro::mos_line {instance nodes model w l} {
    list $instance $nodes $model [list w [number $w]u l [number $l]u ng 1 m 1]
}

# geometry in um

# halves round upwards on both sides of zero, so a shape of whole grid steps keeps its size
proc kutro::snap {value} {
    format %.3f [expr {floor($value / $kutro::grid + 0.5 + 1e-6) * $kutro::grid}]
}

proc kutro::rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# a via or cut at its full size about its snapped centre; snapping each edge on
# its own can leave it a grid step short, and Magic then writes no cut for it

proc kutro::square {layer x y size} {
    set half [expr {$size / 2.0}]
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc kutro::layer_box {layer} {
    box values -5000um -5000um 5000um 5000um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc kutro::cell_box {} {
    select top cell
    set found [box values]
    select clear
    set result {}
    foreach value $found {
        lappend result [snap $value]
    }
    return $result
}

proc kutro::pin {net index layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c $layer
    select area label
    port make $index
    select clear
}

# widen the span of y that a net's trunk covers, in the dictionary named, to reach y

proc kutro::span_add {name net y} {
    upvar 1 $name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# labels on the first bus of each net at its left end, then b on the ring's top side

proc kutro::pin_buses {drawn nets} {
    set index 1
    foreach net $nets {
        set y [lindex [dict get $drawn buses $net] 0]
        set x [lindex [dict get $drawn ends $net] 0]
        pin $net $index metal2 [expr {$x + 0.05}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.1}]
        incr index
    }
    pin_ring [dict get $drawn ring] $index
}

proc kutro::pin_ring {ring index} {
    set y [dict get $ring top]
    set x [expr {([lindex [dict get $ring outer] 0] + [lindex [dict get $ring outer] 2]) / 2.0}]
    pin b $index metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# guard ring whose inner edge is the given box

proc kutro::ring_draw {type x0 y0 x1 y1 width} {
    set layers [dict get $kutro::rings $type]
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1

    # diffusion, contact strip and metal, each as four sides
    foreach {layer inset} [list [dict get $layers diff] 0 [dict get $layers contact] 0.12 metal1 0.05] {
        set a [expr {$ox0 + $inset}]
        set b [expr {$oy0 + $inset}]
        set c [expr {$ox1 - $inset}]
        set d [expr {$oy1 - $inset}]
        set e [expr {$width - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $e}]
        rect $layer $a [expr {$d - $e}] $c $d
        rect $layer $a $b [expr {$a + $e}] $d
        rect $layer [expr {$c - $e}] $b $c $d
    }
    if {[dict get $layers well] ne ""} {
        rect [dict get $layers well] {*}[lmap v {-0.7 -0.7 0.7 0.7} o $outer {expr {$o + $v}}]
    }
    set half [expr {$width / 2.0}]
    return [dict create outer $outer left [expr {$x0 - $half}] right [expr {$x1 + $half}] \
        top [expr {$y1 + $half}] bottom [expr {$y0 - $half}]]
}

# one finger of the kit's device, measured in a scratch cell

proc kutro::unit_draw {cell device w l} {
    set kind [dict get $kutro::devices $device]
    load $cell -silent
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${device}_defaults] [list w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    sg13g2::${device}_draw $parameters
    set diff [layer_box [dict get $kind diff]]
    set contact [layer_box [dict get $kind contact]]
    set gate [layer_box pc]
    set poly [layer_box poly]
    set whole [cell_box]
    return [dict create diff $diff contact $contact gate $gate poly $poly whole $whole \
        stripe [expr {[lindex $contact 2] - 0.08}]]
}

# rows of fingers with their buses, dummies tied to bulk, a guard ring around

# a row's bus nets with a shield (an empty name) between each two signal nets
proc kutro::shielded {nets source bulk} {
    set slots {}
    set last ""
    foreach net $nets {
        if {$last ni [list "" $source $bulk] && $net ni [list $source $bulk]} {
            lappend slots ""
        }
        lappend slots $net
        set last $net
    }
    return $slots
}

proc kutro::array_draw {name device w l pattern gates drains source bulk ringwidth {source_bus ""} {shield 0} {sources {}}} {
    variable stub
    variable bus
    variable bus_pitch
    variable via
    variable strap
    variable strap_pitch
    set kind [dict get $kutro::devices $device]

    set unit [unit_draw ${name}_unit $device $w $l]
    lassign [dict get $unit diff] dx0 dy0 dx1 dy1
    lassign [dict get $unit contact] cx0 cy0 cx1 cy1
    lassign [dict get $unit gate] gx0 gy0 gx1 gy1
    lassign [dict get $unit poly] px0 py0 px1 py1
    set xc [dict get $unit stripe]
    set pitch [expr {$dx1 - $dx0 + 0.70}]

    # bus nets of a row, nearest first
    set top_nets {}
    foreach net [dict values $gates] {
        if {$net ni $top_nets} {lappend top_nets $net}
    }
    lappend top_nets $bulk
    set bottom_nets [list $source]
    foreach net [dict values $sources] {
        if {$net ni $bottom_nets} {lappend bottom_nets $net}
    }
    foreach net [dict values $drains] {
        if {$net ni $bottom_nets} {lappend bottom_nets $net}
    }
    lappend bottom_nets $bulk

    # the source bus may be wider than the others, to hold its drop along the row;
    # the buses below it move down by the difference
    if {$source_bus eq ""} {
        set source_bus $bus
    }
    set widths [dict create $source $source_bus]
    set wide [expr {$source_bus - $bus}]
    set top0 [expr {$gy1 + 0.50 + $bus / 2.0}]
    set bottom0 [expr {min($cy0, $py0) - 0.50 - $bus / 2.0}]
    # shields: a bus of the bulk net between two signal buses, so that the nets of
    # the two sides of a pair never run side by side
    set top_slots [expr {$shield ? [shielded $top_nets $source $bulk] : $top_nets}]
    set bottom_slots [expr {$shield ? [shielded $bottom_nets $source $bulk] : $bottom_nets}]
    set row_top [expr {$top0 + ([llength $top_slots] - 1) * $bus_pitch + $bus / 2.0}]
    set row_bottom [expr {$bottom0 - $wide - ([llength $bottom_slots] - 1) * $bus_pitch - $bus / 2.0}]
    set row_pitch [expr {$row_top - $row_bottom + 0.60}]

    # place the fingers, then flatten
    load ${name}_h -silent
    set r 0
    foreach row $pattern {
        set k 0
        foreach label $row {
            set x [snap [expr {$k * $pitch}]]
            set y [snap [expr {-$r * $row_pitch}]]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell ${name}_unit child 0 0
            incr k
        }
        incr r
    }
    flatten $name
    load $name
    cellname delete ${name}_h
    cellname delete ${name}_unit

    # where each net's buses lie, row by row, above and below the fingers
    set above {}
    set below {}
    set buses {}
    set shields {}
    set r 0
    foreach row $pattern {
        set yr [expr {-$r * $row_pitch}]
        set j 0
        foreach net $top_slots {
            set y [expr {$yr + $top0 + $j * $bus_pitch}]
            if {$net eq ""} {
                lappend shields $y
            } else {
                dict lappend above $net $y
                dict lappend buses $net $y
            }
            incr j
        }
        set j 0
        foreach net $bottom_slots {
            set y [expr {$yr + $bottom0 - $j * $bus_pitch - ($j > 0 ? $wide : $wide / 2.0)}]
            if {$net eq ""} {
                lappend shields $y
            } else {
                dict lappend below $net $y
                dict lappend buses $net $y
            }
            incr j
        }
        incr r
    }
    foreach y $shields {
        dict lappend buses $bulk $y
    }

    # stubs and vias from every stripe and gate to its bus
    set half [expr {$stub / 2.0}]
    set r 0
    foreach row $pattern {
        set yr [expr {-$r * $row_pitch}]
        set k 0
        foreach label $row {
            set x [expr {$k * $pitch}]
            if {$label eq "D"} {
                set gate $bulk
                set left $bulk
                set right $bulk
            } else {
                set gate [dict get $gates $label]
                set left [expr {[dict exists $sources $label] ? [dict get $sources $label] : $source}]
                set right [dict get $drains $label]
            }
            set yb [lindex [dict get $above $gate] $r]
            rect metal1 [expr {$x - $half}] [expr {$yr + $gy0}] [expr {$x + $half}] [expr {$yb + $bus / 2.0}]
            square via1 $x $yb $via
            foreach net [list $left $right] xs [list [expr {$x - $xc}] [expr {$x + $xc}]] {
                set yb [lindex [dict get $below $net] $r]
                rect metal1 [expr {$xs - $half}] [expr {$yb - $bus / 2.0}] [expr {$xs + $half}] [expr {$yr + $cy1}]
                square via1 $xs $yb $via
            }
            incr k
        }
        incr r
    }

    # buses, and straps joining the rows
    set last [expr {([llength [lindex $pattern 0]] - 1) * $pitch}]
    set x0 [expr {-$xc - $half}]
    set x1 [expr {$last + $xc + $half}]
    set ends {}
    set j 0
    foreach net [dict keys $buses] {
        if {[llength $pattern] > 1 && $net ne $bulk} {
            set left [expr {$dx0 - 0.60 - $strap / 2.0 - $j * $strap_pitch}]
            set right [expr {$last + $dx1 + 0.60 + $strap / 2.0 + $j * $strap_pitch}]
            set ys [dict get $buses $net]
            foreach xs [list $left $right] {
                rect metal3 [expr {$xs - $strap / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $bus / 2.0}] \
                    [expr {$xs + $strap / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $bus / 2.0}]
                foreach y $ys {
                    square via2 $xs $y $via
                }
            }
            dict set ends $net [list [expr {$left - $strap / 2.0}] [expr {$right + $strap / 2.0}]]
            incr j
        } else {
            dict set ends $net [list $x0 $x1]
        }
    }
    dict for {net ys} $buses {
        lassign [dict get $ends $net] a b
        set half_width [expr {([dict exists $widths $net] ? [dict get $widths $net] : $bus) / 2.0}]
        foreach y $ys {
            rect metal2 $a [expr {$y - $half_width}] $b [expr {$y + $half_width}]
        }
    }

    # guard ring, with the bulk buses landed on its sides
    lassign [cell_box] bx0 by0 bx1 by1
    set ring [ring_draw [dict get $kind ring] [expr {$bx0 - 0.60}] [expr {$by0 - 0.60}] \
        [expr {$bx1 + 0.60}] [expr {$by1 + 0.60}] $ringwidth]
    foreach y [dict get $buses $bulk] {
        rect metal2 [expr {[dict get $ring left] - $half}] [expr {$y - $bus / 2.0}] \
            [expr {[dict get $ring right] + $half}] [expr {$y + $bus / 2.0}]
        square via1 [dict get $ring left] $y $via
        square via1 [dict get $ring right] $y $via
    }
    return [dict create buses $buses ends $ends ring $ring]
}

# files

# the views a generator writes, emptied first; a cell whose schematic another
# script writes (kc_amp) keeps it
proc kutro::prepare {out name {views {mag gds spice}}} {
    foreach view $views {
        file mkdir [file join $out $view]
        file delete -force [file join $out $view $name.$view]
    }
}

proc kutro::write {out name netlist} {
    set here [pwd]
    cd [file join $out mag]
    save $name
    cd $here

    # Magic writes no cut where a via has no room for one, and says so only in its feedback
    feedback clear
    gds write [file join $out gds $name.gds]
    set problems [feedback count]
    if {$problems} {
        for {set i 1} {$i <= $problems} {incr i} {
            feedback find $i
        }
        file delete [file join $out gds $name.gds]
        error "$name: Magic reported $problems problems while writing the GDS, such as a via with no room for its cut"
    }
    if {$netlist ne ""} {
        set channel [open [file join $out spice $name.spice] w]
        puts -nonewline $channel $netlist
        close $channel
    }
}

# a block's schematic, build/spice/NAME.spice under root: a header naming its
# writer, the subcircuit files given in order, then tail (the block's own lines)
proc kutro::schematic_file {root name writer sources tail} {
    set text "* $name schematic, generated by $writer; do not edit\n\n"
    foreach path $sources {
        if {![file readable $path]} {
            error "$name: no subcircuit file $path; run make"
        }
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    append text $tail
    set channel [open [file join $root build spice $name.spice] w]
    puts -nonewline $channel $text
    close $channel
}

# the schematic of a top cell that its layout's drawer reads, which must exist
proc kutro::built_schematic {out name who} {
    set path [file join $out spice $name.spice]
    if {![file readable $path]} {
        error "$who: no schematic $path; run make"
    }
    return $path
}

source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pair.tcl]
source [file join [file dirname [info script]] mirror.tcl]
source [file join [file dirname [info script]] rarray.tcl]
source [file join [file dirname [info script]] carray.tcl]
source [file join [file dirname [info script]] gds.tcl]
source [file join [file dirname [info script]] assemble.tcl]
source [file join [file dirname [info script]] amp.tcl]
source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] front.tcl]
