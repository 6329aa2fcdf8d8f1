# device table reader and look-ups for the sizing scripts

namespace eval sizing {
    variable columns {device corner temp l_um vgs_v id_ua_um gm_id vth_v vdsat_v gm_gds cgg_ff_um2}
    variable fields {vgs id gmid vth vdsat gain cgg}
}

# -name value pairs over their defaults
proc sizing::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come as -name value pairs: [dict keys $defaults]"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name; known: [dict keys $defaults]"
        }
        dict set defaults $name $value
    }
    return $defaults
}

proc sizing::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "sizing: no device table at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first "# [join $columns]" $text] < 0} {
        error "sizing: $path has no column header \"# [join $columns]\""
    }

    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            error "sizing: $path line $number has [llength $words] fields, not [llength $columns]"
        }
        set values [lassign $words device corner temp l]
        foreach value [concat $temp $l $values] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "sizing: $path line $number holds $value, which is not a finite number"
            }
        }
        lassign $values vgs id gmid
        if {$id <= 0 || $gmid <= 0} {
            error "sizing: $path line $number has a current or gm/id that is not positive"
        }
        dict lappend table [key $device $corner $temp $l] $values
    }
    if {![dict size $table]} {
        error "sizing: $path holds no operating point"
    }
    dict map {key rows} $table {lsort -real -index 0 $rows}
}

proc sizing::key {device corner temp l} {
    list $device $corner [format %g $temp] [format %g $l]
}

proc sizing::curve {table device corner temp l} {
    set key [key $device $corner $temp $l]
    if {![dict exists $table $key]} {
        error "sizing: the device table has no curve for $key"
    }
    dict get $table $key
}

# a row between two points, as a dict of the named fields

proc sizing::blend {low high fraction} {
    variable fields
    set row {}
    foreach name $fields a $low b $high {
        dict set row $name [expr {$a + $fraction * ($b - $a)}]
    }
    return $row
}

# the point at a gm/id, which falls as vgs rises

proc sizing::at_gmid {curve gmid} {
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        set a [lindex $low 2]
        set b [lindex $high 2]
        if {$gmid <= $a && $gmid >= $b} {
            return [blend $low $high [expr {($a - $gmid) / ($a - $b)}]]
        }
    }
    error "sizing: gm/id $gmid lies outside the swept range [lindex $curve end 2] to [lindex $curve 0 2]"
}

# the point at a current density in uA/um, on a log scale

proc sizing::at_density {curve density} {
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
        set a [lindex $low 1]
        set b [lindex $high 1]
        if {$density >= $a && $density <= $b} {
            return [blend $low $high [expr {log($density / $a) / log($b / $a)}]]
        }
    }
    error "sizing: current density $density uA/um lies outside the swept range [lindex $curve 0 1] to [lindex $curve end 1]"
}

proc sizing::mos_corner {corner device} {
    if {$corner ni {tt ss ff sf fs}} {
        error "sizing: unknown corner $corner"
    }
    return $corner
}

# vddp window from the input pair, the tail, the loads and the replicas at their
# operating points: {lower upper binding}
proc sizing::window {pair tail load replica supply} {
    set low [expr {[dict get $pair vgs] + [dict get $tail vdsat]}]
    set pair_high [expr {$supply - [dict get $load vgs] + [dict get $pair vgs] - [dict get $pair vdsat]}]
    set replica_high [expr {$supply - [dict get $replica vdsat]}]
    list $low [expr {min($pair_high, $replica_high)}] [expr {$pair_high < $replica_high ? "pair" : "replica"}]
}

proc sizing::check_window {low high vddp where} {
    if {$vddp < $low || $vddp > $high} {
        error [format "vddp of %.3f V lies outside its window of %.3f to %.3f V at %s" $vddp $low $high $where]
    }
}

# the core's bands stacked from the outlines of their groups (name -> {width height}).
# A line's group that holds both sides (one of axis) stands on the core's axis, the
# groups listed before it to its left and those after it to its right; a line with
# none is centred as a whole. A band's lines and the bands stack, and a channel lies
# between any two groups, lines or bands. {{band {width height} ...} width height}
proc sizing::stack {bands outlines channel axis} {
    set sizes {}
    set width 0.0
    set height 0.0
    dict for {band lines} $bands {
        set band_width 0.0
        set band_height 0.0
        foreach line $lines {
            set centres [lmap group $line {expr {$group in $axis ? $group : [continue]}}]
            if {[llength $centres] > 1} {
                error "line {$line} holds [join $centres { and }], which both belong on the axis"
            }
            set widths {}
            set line_height 0.0
            foreach group $line {
                if {![dict exists $outlines $group]} {
                    error "no outline of $group"
                }
                lassign [dict get $outlines $group] w h
                lappend widths $w
                set line_height [expr {max($line_height, $h)}]
            }
            set whole [expr {[tcl::mathop::+ {*}$widths] + $channel * ([llength $line] - 1)}]
            if {[llength $centres]} {
                set k [lsearch -exact $line [lindex $centres 0]]
                set half [expr {[lindex $widths $k] / 2.0}]
                set left [expr {$half + [tcl::mathop::+ 0 {*}[lrange $widths 0 $k-1]] + $channel * $k}]
                set right [expr {$whole - $left}]
                set whole [expr {2 * max($left, $right)}]
            }
            set band_width [expr {max($band_width, $whole)}]
            set band_height [expr {$band_height + $line_height}]
        }
        set band_height [expr {$band_height + $channel * ([llength $lines] - 1)}]
        dict set sizes $band [list $band_width $band_height]
        set width [expr {max($width, $band_width)}]
        set height [expr {$height + $band_height}]
    }
    set height [expr {$height + $channel * ([dict size $bands] - 1)}]
    list $sizes $width $height
}

proc sizing::check_ratio {what width height low high} {
    set ratio [expr {double($width) / $height}]
    if {$ratio < $low || $ratio > $high} {
        error [format "%s of %.1f x %.1f um has a width to height ratio of %.2f, outside %.2f to %.2f" $what $width $height $ratio $low $high]
    }
}

# bands of similar width: the narrowest at least the fraction given of the widest
proc sizing::check_similar {widths fraction} {
    set sorted [lsort -real -stride 2 -index 1 $widths]
    lassign [lrange $sorted 0 1] narrow low
    lassign [lrange $sorted end-1 end] wide high
    if {$low < $fraction * $high} {
        error [format "band %s is %.1f um wide, %.1f %% of band %s at %.1f um; the narrowest must be at least %g %% of the widest" \
            $narrow $low [expr {100.0 * $low / $high}] $wide $high [expr {100 * $fraction}]]
    }
}

# lines of a name and count numbers, comments and blank lines left out
proc sizing::records {path what count shape} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set records {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} words] || $words != $count + 1 ||
                [llength [lmap value [lrange $line 1 end] {expr {[string is double -strict $value] ? [continue] : $value}}]]} {
            error "$path holds a line that is not $shape: $line"
        }
        lappend records $line
    }
    return $records
}
