# tclsh sizing/simulated.tcl ?FOLDER? ?OUT? ?FIGURES? ?FRONT?: the tt_27 figures of a
# signoff run of signoff/kc_amp.toml, those of the runs of make figures (benches on
# the schematic, and the nominal offset of the extraction), the wiring capacitance
# of the extracted block, and kc_amp beside kc_front (a run of signoff/kc_front.toml)
# at tt_27, ss_0 and ff_100, for the sizing report

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff kc_amp]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root sizing kc_amp-simulated.txt]}]
set extra [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root build figures]}]
set front [expr {[llength $argv] > 3 ? [lindex $argv 3] : [file join $root build signoff kc_front]}]

proc fail {message} {
    puts stderr "simulated: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no file $path; run signoff run signoff/kc_amp.toml first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# rows judged at tt_27, and the Monte Carlo rows' bounds there, from the table of values

package require csv
set rows {iq_ua vocm_err_mv gain_db pm_deg gbw_mhz aux_pm_deg thd_db slew_v_us noise_nv offset_mv cmrr_mc_db}
set figures {}
set lines [split [string trim [slurp [file join $folder spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "spec/values.csv has an unknown header: [lindex $lines 0]"
}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    if {($where ne "tt_27" && ![string match "tt_27, 3sigma of *" $where]) || $row ni $rows} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "spec/values.csv gives $row the value $value"
    }
    lappend figures [list $row $value]
}

# figures kept for the record, from the benches' logs at tt_27

proc logged {path bench names suffix} {
    set log [slurp $path]
    set found {}
    foreach name $names {
        if {![regexp -line "^$name\\s+= +(\\S+)\$" $log - value] || ![string is double -strict $value]} {
            fail "the $bench log at tt_27 prints no number for $name"
        }
        lappend found [list $name$suffix $value]
    }
    return $found
}

foreach {bench names} {op {vddp_v icm_ua} aux {aux_dc_db balance_dc_db} stb gain_unloaded_db} {
    lappend figures {*}[logged [file join $folder spec $bench tt_27 run.log] $bench $names ""]
}

# the rows that only the layout's imbalance sets, from the run (the offset's nominal
# sample from make figures, since the run draws only mismatch samples) and from the
# schematic runs of make figures (a symmetric schematic reads a numerical floor)

set imbalance {cmrr cmrr_db threein cm_rejection_db psrr {psrr_vdd_db psrr_vss_db}}
foreach {bench names} $imbalance {
    lappend figures {*}[logged [file join $folder spec $bench tt_27 run.log] $bench $names ""]
}
lappend figures {*}[logged [file join $extra extracted offset spec offset tt_27 run.log] offset vos_mv ""]

# the output common mode and the nominal offset on an extraction with wire
# resistance, from make figures
lappend figures {*}[logged [file join $extra rc op spec op_sparse tt_27 run.log] op vocm_err_mv _rc]
lappend figures {*}[logged [file join $extra rc offset spec offset_sparse tt_27 run.log] offset vos_mv _rc]
foreach {bench names} [concat $imbalance {offset vos_mv}] {
    lappend figures {*}[logged [file join $extra schematic $bench spec $bench tt_27 run.log] $bench $names _schematic]
}

# wiring capacitance in fF of each net of the amplifier's pairs in the extracted
# block, and the block's less its core's and network's (the top-level wires and
# the coupling between the cells, which the stb, aux and slew benches leave out)

# a capacitor's value, read as the coupling check reads it
source [file join $root checks coupling.tcl]
proc farads {word} {
    if {[catch {coupling::farads $word} value]} {
        fail "a capacitor has the value $word"
    }
    return $value
}

proc wiring {path} {
    set total 0.0
    set nets {}
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            fail "[file tail $path] holds a capacitor line that is cut: $line"
        }
        lassign $words - a b value
        set value [farads $value]
        set total [expr {$total + $value}]
        foreach net [lsort -unique [list $a $b]] {
            set before [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
            dict set nets $net [expr {$before + $value}]
        }
    }
    if {$total == 0.0} {
        fail "[file tail $path] holds no capacitor"
    }
    dict create total $total nets $nets
}

# each cell's total against the run's own figure CELL.wiring_fF in report.json
package require json
if {[catch {json::json2dict [slurp [file join $folder report.json]]} report] || ![dict exists $report figures]} {
    fail "report.json of the run cannot be read or has no figures"
}
proc checked {folder report cell} {
    set found [wiring [file join $folder netlists $cell.spice]]
    if {![dict exists $report figures $cell.wiring_fF]} {
        fail "report.json has no figure $cell.wiring_fF"
    }
    set figure [dict get $report figures $cell.wiring_fF]
    set total [expr {1e15 * [dict get $found total]}]
    if {abs($total - $figure) > 1e-3 * abs($figure)} {
        fail "netlists/$cell.spice sums to [format %.1f $total] fF, the run's $cell.wiring_fF is [format %.1f $figure] fF"
    }
    return $found
}

set block [checked $folder $report kc_amp]
foreach net {xcore_x xcore_xn outp outn zp zn} {
    if {![dict exists $block nets $net]} {
        fail "netlists/kc_amp.spice has no capacitor on $net"
    }
    lappend figures [list wiring_ff_$net [format %.2f [expr {1e15 * [dict get $block nets $net]}]]]
}
set children 0.0
foreach cell {kc_amp_core kc_amp_rnet} {
    set children [expr {$children + [dict get [checked $folder $report $cell] total]}]
}
lappend figures [list wiring_ff_top [format %.1f [expr {1e15 * ([dict get $block total] - $children)}]]]

# capacitance between opposite nets, in the core and in the block, as make
# check-coupling reads it
foreach {cell prefix} {kc_amp_core "" kc_amp xcore_} {
    if {[catch {coupling::measure [coupling::capacitors [file join $folder netlists $cell.spice]] $prefix} sums]} {
        fail $sums
    }
    dict for {pair ff} $sums {
        lappend figures [list coupling_ff_${cell}_[join $pair _] [format %.2f $ff]]
    }
}
lappend figures [list wiring_ff_block [format %.1f [expr {1e15 * [dict get $block total]}]]]
foreach row $rows {
    if {[lsearch -index 0 $figures $row] < 0} {
        fail "spec/values.csv has no value of $row at tt_27"
    }
}

# one figure of a bench's log at a corner
proc logged_at {path bench name corner} {
    set log [slurp $path]
    if {![regexp -line "^$name\\s+= +(\\S+)\$" $log - value] || ![string is double -strict $value]} {
        fail "the $bench log at $corner prints no number for $name"
    }
    return $value
}

# kc_amp on the ideal 5 uA beside kc_front on its reference, at three corners: the
# rows from each run's values, VDDP from each op bench's log, and the reference's
# current from the iref bench of make figures (kc_bias into kc_amp through an ammeter)
proc corner_values {path rows corners} {
    set found {}
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "[file tail $path] has an unknown header: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {$row in $rows && $where in $corners} {
            if {![string is double -strict $value]} {
                fail "$path gives $row the value $value at $where"
            }
            dict set found $row $where $value
        }
    }
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $found $row $corner]} {
                fail "$path has no value of $row at $corner"
            }
        }
    }
    return $found
}

set corners {tt_27 ss_0 ff_100}
foreach {block run} [list amp $folder front $front] {
    set values [corner_values [file join $run spec values.csv] {gain_db pm_deg iq_ua} $corners]
    foreach corner $corners {
        foreach row {gain_db pm_deg iq_ua} {
            lappend figures [list side_${block}_${row}_$corner [dict get $values $row $corner]]
        }
        lappend figures [list side_${block}_vddp_v_$corner [logged_at [file join $run spec op $corner run.log] op vddp_v $corner]]
    }
}
foreach corner $corners {
    lappend figures [list side_front_iref_ua_$corner [logged_at [file join $extra front iref spec iref $corner run.log] iref iref_ua $corner]]
}

set channel [open $out w]
puts $channel "# tt_27 figures of the last signoff run of signoff/kc_amp.toml, and kc_amp beside kc_front at three corners, copied by sizing/simulated.tcl; do not edit"
foreach figure $figures {
    puts $channel [join $figure]
}
close $channel
