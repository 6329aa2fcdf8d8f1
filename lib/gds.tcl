# reading one structure of a GDS file that Magic wrote, and adding boxes to it

namespace eval kutro {}

proc kutro::gds_real {bytes} {
    binary scan $bytes cu1cu7 head mantissa
    set value 0.0
    foreach byte [lreverse $mantissa] {
        set value [expr {($value + $byte) / 256.0}]
    }
    set exponent [expr {($head & 0x7f) - 64}]
    set value [expr {$value * pow(16, $exponent)}]
    expr {$head & 0x80 ? -$value : $value}
}

# the file's bytes, its database unit in um, and the byte ranges of the named structure

proc kutro::gds_structure {path cell} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set at 0
    set unit ""
    set start -1
    set end -1
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            error "$path: broken record at byte $at"
        }
        switch $type {
            3 {set unit [expr {[gds_real [string range $data [expr {$at + 12}] [expr {$at + 19}]]] * 1e6}]}
            6 {
                if {[string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \0] eq $cell} {
                    set start $at
                }
            }
            7 {
                if {$start >= 0} {
                    set end $at
                    break
                }
            }
        }
        incr at $length
    }
    if {$unit eq "" || $end < 0} {
        error "$path: no structure $cell"
    }
    dict create data $data unit $unit start $start end $end
}

# bounding boxes in um of the boundaries and boxes of a flat structure, by layer/datatype;
# with own, those of the structure itself where it places others

proc kutro::gds_read {path cell {own 0}} {
    set structure [gds_structure $path $cell]
    set data [dict get $structure data]
    set unit [dict get $structure unit]
    set shapes {}
    set at [dict get $structure start]
    set element ""
    while {$at < [dict get $structure end]} {
        binary scan $data @${at}Sucu length type
        switch $type {
            8 - 45 {
                set element shape
                set layer ""
                set datatype ""
            }
            12 {set element text}
            17 {set element ""}
            9 {error "$path: $cell holds a path, which is not read here"}
            10 - 11 {
                if {!$own} {
                    error "$path: $cell is not flat"
                }
                set element ""
            }
            13 {binary scan $data @[expr {$at + 4}]S layer}
            14 - 46 {binary scan $data @[expr {$at + 4}]S datatype}
            16 {
                if {$element ne "shape"} {
                    incr at $length
                    continue
                }
                binary scan $data @[expr {$at + 4}]I[expr {($length - 4) / 4}] xy
                if {$layer eq "" || $datatype eq "" || [llength $xy] < 6} {
                    error "$path: a shape of $cell at byte $at can't be read"
                }
                set xs [lmap {x y} $xy {set x}]
                set ys [lmap {x y} $xy {set y}]
                dict lappend shapes $layer/$datatype [lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$v * $unit}}]
            }
        }
        incr at $length
    }
    return $shapes
}

proc kutro::gds_boxes {path cell layer datatype boxes} {
    set structure [gds_structure $path $cell]
    set data [dict get $structure data]
    set end [dict get $structure end]

    # database units per um
    set scale [expr {1.0 / [dict get $structure unit]}]
    set records ""
    foreach box $boxes {
        lassign [lmap v $box {expr {round($v * $scale)}}] x0 y0 x1 y1
        append records [binary format SuSu 4 0x0800] [binary format SuSuS 6 0x0d02 $layer] \
            [binary format SuSuS 6 0x0e02 $datatype] \
            [binary format SuSuI10 44 0x1003 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]] \
            [binary format SuSu 4 0x1100]
    }
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$end - 1}]]$records[string range $data $end end]
    close $channel
}

# Magic writes the structures of rppd arrays without their EXTBlock boxes: each
# array's boxes copied from its own GDS into its structure in a cell that places it
proc kutro::copy_extblock {out name cells} {
    foreach cell $cells {
        set shapes [gds_read [file join $out gds $cell.gds] $cell]
        if {![dict exists $shapes 111/0]} {
            error "kutro::copy_extblock: $cell.gds has no EXTBlock box"
        }
        gds_boxes [file join $out gds $name.gds] $cell 111 0 [dict get $shapes 111/0]
    }
}
