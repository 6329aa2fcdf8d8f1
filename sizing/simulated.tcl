# tclsh sizing/simulated.tcl ?FOLDER? ?OUT?: the tt_27 figures of a signoff run of
# signoff/kc_amp.toml, for the sizing report

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff kc_amp]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root sizing kc_amp-simulated.txt]}]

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

foreach {bench names} {op {vddp_v icm_ua} aux {aux_dc_db balance_dc_db} stb gain_unloaded_db} {
    set log [slurp [file join $folder spec $bench tt_27 run.log]]
    foreach name $names {
        if {![regexp -line "^$name\\s+= +(\\S+)\$" $log - value] || ![string is double -strict $value]} {
            fail "the $bench log at tt_27 prints no number for $name"
        }
        lappend figures [list $name $value]
    }
}
foreach row $rows {
    if {[lsearch -index 0 $figures $row] < 0} {
        fail "spec/values.csv has no value of $row at tt_27"
    }
}

set channel [open $out w]
puts $channel "# tt_27 figures of the last signoff run of signoff/kc_amp.toml, copied by sizing/simulated.tcl; do not edit"
foreach figure $figures {
    puts $channel [join $figure]
}
close $channel
