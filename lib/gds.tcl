# boxes added to one structure of a GDS file that Magic wrote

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

proc kutro::gds_boxes {path cell layer datatype boxes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set at 0
    set unit ""
    set inside 0
    set end -1
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            error "$path: broken record at byte $at"
        }
        switch $type {
            3 {set unit [gds_real [string range $data [expr {$at + 12}] [expr {$at + 19}]]]}
            6 {set inside [expr {[string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \0] eq $cell}]}
            7 {
                if {$inside} {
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

    # database units per um
    set scale [expr {1e-6 / $unit}]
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
