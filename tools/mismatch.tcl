# tclsh tools/mismatch.tcl ?-run DIR? ?-stamp FILE? ?-pending FILE? ?-out DIR? ?-against DIR?
# writes OUT/kc_prims-mismatch.md from the sigma rows of the last signoff run of
# signoff/kc_prims.toml beside tools/pelgrom.tcl's hand values, and judges each row's
# simulated over hand sigma against 0.7 to 1.4; with -against, the committed datasheet
# must equal the one just made. A row outside the band fails unless signoff/pending
# lists it as kutro:mismatch:ROW, and a listed row inside the band fails too.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pelgrom.tcl]
package require csv
package require json

namespace eval mismatch {
    variable low 0.7
    variable high 1.4
}

proc mismatch::slurp {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# each sigma row's value in a values.csv
proc mismatch::simulated {path} {
    set lines [split [string trimright [slurp $path "values of the sign-off run"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        lassign $fields row where value
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "$path line $number is not a row, a place, a number, a unit and a netlist: $line"
        }
        if {![string match "*sigma of *" $where]} {
            continue
        }
        if {[dict exists $found $row]} {
            error "$path holds two sigmas of the row $row"
        }
        dict set found $row $value
    }
    return $found
}

# the rows that signoff/pending lists as kutro:mismatch:ROW, with their reasons
proc mismatch::listed {path} {
    set found {}
    foreach line [split [slurp $path "pending list"] \n] {
        if {[regexp {^kutro:mismatch:(\S+)\s+(.*)$} $line - row reason]} {
            dict set found $row $reason
        }
    }
    return $found
}

# each row's ratio and verdict, and the row farthest from its hand value (by the size of
# the ratio's logarithm): {lines failures farthest}
proc mismatch::judge {rows listed} {
    variable low
    variable high
    set lines {}
    set failures {}
    set farthest ""
    set distance -1
    foreach entry $rows {
        lassign $entry name simulated hand
        if {$hand <= 0 || $simulated <= 0} {
            lappend failures "$name: a sigma that is not positive ($simulated simulated, $hand by hand)"
            continue
        }
        set ratio [expr {$simulated / $hand}]
        if {abs(log($ratio)) > $distance} {
            set distance [expr {abs(log($ratio))}]
            set farthest [list $name $ratio]
        }
        set inside [expr {$ratio >= $low && $ratio <= $high}]
        if {$inside && [dict exists $listed $name]} {
            lappend failures [format "%s: %.3f lies within %g to %g, but signoff/pending lists it" $name $ratio $low $high]
        } elseif {!$inside && [dict exists $listed $name]} {
            lappend lines [format "mismatch %s: listed miss, %.3f outside %g to %g: %s" $name $ratio $low $high [dict get $listed $name]]
        } elseif {!$inside} {
            lappend failures [format "%s: simulated over hand sigma %.3f lies outside %g to %g" $name $ratio $low $high]
        }
    }
    foreach name [dict keys $listed] {
        if {[lsearch -index 0 $rows $name] < 0} {
            lappend failures "$name: signoff/pending lists it, but no such row was judged"
        }
    }
    list $lines $failures $farthest
}

proc mismatch::stamp {path} {
    set stamp {}
    foreach line [split [slurp $path "record of the sign-off run"] \n] {
        if {[regexp {^(commit|date)\s+(.+)$} $line - key value]} {
            dict set stamp $key $value
        }
    }
    foreach key {commit date} {
        if {![dict exists $stamp $key]} {
            error "$path names no $key"
        }
    }
    return $stamp
}

proc mismatch::number {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    format %.${digits}f $value
}

# the datasheet's text and the rows judged: {text rows}
proc mismatch::write {run stamp_path} {
    set simulated [simulated [file join $run spec values.csv]]
    set report [json::json2dict [slurp [file join $run report.json] "sign-off report"]]
    set stamp [stamp $stamp_path]
    set hands [pelgrom::all kit]

    set rows {}
    foreach entry $hands {
        lassign $entry name hand working
        if {![dict exists $simulated $name]} {
            error "[file join $run spec values.csv] holds no sigma of the row $name"
        }
        lappend rows [list $name [dict get $simulated $name] $hand $working]
    }
    foreach name [dict keys $simulated] {
        if {[lsearch -index 0 $rows $name] < 0} {
            error "[file join $run spec values.csv] holds a sigma of the row $name, which tools/pelgrom.tcl has no hand value of"
        }
    }

    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]
    set rppd [dict get $kit rppd]
    set text {}
    lappend text "# Mismatch datasheet of the primitives" ""
    lappend text "This datasheet is generated by tools/mismatch.tcl (`make datasheet`) from the last `signoff run signoff/kc_prims.toml` and the hand values of tools/pelgrom.tcl, and must not be edited; `make check-datasheet` fails when it differs from one made from the run just done, or when a row's simulated sigma lies outside 0.7 to 1.4 times its hand value without a listed reason."
    lappend text ""
    lappend text "Simulated: signoff [dict get $report version], the sign-off run of commit [dict get $stamp commit] on [dict get $stamp date], the stretch rows of statistic sigma over 40 fixed-seed Monte Carlo samples at tt_27, on each cell extracted with rc parasitics. By hand: tools/pelgrom.tcl, from the kit's mismatch model files, each cell's drawn netlist and the gm/id of sizing/devices.tbl at tt and 27 C at the bench's current."
    lappend text ""
    lappend text "## How the kit draws mismatch" ""
    lappend text "The kit draws each quantity once for each device instance, and both the drawn and the extracted netlists hold one instance for each finger or unit. A group of N equal fingers or units therefore averages N draws, so its threshold term is that of its whole area, but its width and length terms, which do not scale with area, fall only as the square root of N."
    lappend text ""
    lappend text "| quantity | sg13_hv_nmos | sg13_hv_pmos | scaled over |"
    lappend text "|---|---|---|---|"
    lappend text [format "| threshold, A_VT | %s mV um | %s mV um | the square root of the instance's m W L |" [number [expr {[dict get $nmos avt] * 1e3}]] [number [expr {[dict get $pmos avt] * 1e3}]]]
    lappend text [format "| mobility factor, A_beta | %s %% um | %s %% um | the square root of the instance's m W L |" [number [expr {[dict get $nmos abeta] * 100}]] [number [expr {[dict get $pmos abeta] * 100}]]]
    lappend text [format "| width | %s nm | %s nm | nothing: one draw an instance |" [number [expr {[dict get $nmos dw] * 1e9}]] [number [expr {[dict get $pmos dw] * 1e9}]]]
    lappend text [format "| length | %s nm | %s nm | nothing: one draw an instance |" [number [expr {[dict get $nmos dl] * 1e9}]] [number [expr {[dict get $pmos dl] * 1e9}]]]
    lappend text ""
    lappend text [format "rppd (r3_cmc, one draw an instance): sheet resistance %s %% um over the square root of the unit's W L, width %s um over the square root of its L, and length %s um over the square root of its W, with W taken as drawn plus %s um (the kit's subcircuit) and the width term's W plus %s um more (the model's xw). cap_cmim: %s %% um of capacitance over the square root of the unit's W L." \
        [number [dict get $rppd smm_rsh]] [number [dict get $rppd smm_w]] [number [dict get $rppd smm_l]] [number [dict get $rppd subckt_xw]] [number [dict get $rppd model_xw]] [number [expr {[dict get $kit cmim area] * 100}]]]
    lappend text ""
    lappend text "A pair's offset is sqrt(2 / N) sqrt(sigma_VT^2 + (sigma_beta / (gm/id))^2) for N fingers a side, a mirror output's error sqrt(1 / N_out + 1 / N_ref) sqrt((gm/id sigma_VT)^2 + sigma_beta^2), where sigma_VT and sigma_beta are a finger's, and an array's ratio error sqrt(1 / n_a + 1 / n_b) times a unit's sigma for n_a and n_b units. The rppd heads' resistance, which no term varies, is left out. The area for half the sigma scales a finger's or unit's W and L alike, at the drawn size's gm/id."

    set kinds {
        pair   {Pairs "input offset at the bench's 10 uA tail, mV" {fingers a side}}
        mirror {Mirrors "each output's current error against its ratio, %" {fingers against the reference's}}
        rarray {"rppd arrays" "R2/R1 and 10R2/20R1 errors, %" {units against units}}
        carray {"cap_cmim arrays" "each capacitor's value per unit against the largest's, %" {units against the largest's}}
    }
    dict for {kind heading} $kinds {
        lassign $heading title figure counting
        lappend text "" "## $title" ""
        lappend text "Figure: $figure."
        lappend text ""
        lappend text "| row | cell | unit W x L (um) | unit area (um^2) | $counting | gm/id (1/V) | simulated sigma | sigma by hand | ratio | unit area for half the sigma (um^2) |"
        lappend text "|---|---|---|---|---|---|---|---|---|---|"
        foreach entry $rows {
            lassign $entry name sim hand working
            if {[dict get $working kind] ne $kind} {
                continue
            }
            set w [dict get $working w]
            set l [dict get $working l]
            switch -- $kind {
                pair {set counts [dict get $working fingers]}
                mirror {set counts "[dict get $working fingers] : [dict get $working reference]"}
                default {set counts "[lindex [dict get $working units] 0] : [lindex [dict get $working units] 1]"}
            }
            set gmid -
            if {[dict exists $working gm_id]} {
                set gmid [number [dict get $working gm_id]]
            }
            lappend text [format "| %s | %s | %s x %s | %s | %s | %s | %s | %s | %.2f | %s |" $name [dict get $working cell] \
                [number $w] [number $l] [number [expr {$w * $l}]] $counts $gmid [number $sim] [number $hand] [expr {$sim / $hand}] \
                [number [expr {$w * $l * [dict get $working halving]}]]]
        }
    }
    list [join $text \n]\n [lmap entry $rows {lrange $entry 0 2}]
}

if {[info exists argv0] && [file tail $argv0] eq "mismatch.tcl"} {
    set defaults [dict create \
        -run [file join $root build signoff kc_prims] \
        -stamp [file join $root build log kc_prims.run] \
        -pending [file join $root signoff pending] \
        -out [file join $root docs] \
        -against ""]
    if {[llength $argv] % 2} {
        puts "mismatch: options come as -name value pairs: [dict keys $defaults]"
        exit 1
    }
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            puts "mismatch: unknown option $name; known: [dict keys $defaults]"
            exit 1
        }
        dict set defaults $name $value
    }
    if {[catch {
        lassign [mismatch::write [dict get $defaults -run] [dict get $defaults -stamp]] text rows
        lassign [mismatch::judge $rows [mismatch::listed [dict get $defaults -pending]]] lines failures farthest
    } message]} {
        puts "mismatch: $message"
        exit 1
    }
    set out [file join [dict get $defaults -out] kc_prims-mismatch.md]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    foreach line $lines {
        puts $line
    }
    set status 0
    foreach failure $failures {
        puts "mismatch: $failure"
        set status 1
    }
    set against [dict get $defaults -against]
    if {$against ne ""} {
        set committed [file join $against kc_prims-mismatch.md]
        set stampless {commit \S+ on \d{4}-\d{2}-\d{2}}
        if {![file readable $committed]} {
            puts "mismatch: no committed datasheet at $committed; run make datasheet after make signoff"
            set status 1
        } elseif {[regsub -all $stampless [mismatch::slurp $committed "committed datasheet"] {}] ne [regsub -all $stampless $text {}]} {
            puts "mismatch: $committed differs from the one made from the last sign-off run; run make datasheet after make signoff"
            set status 1
        }
    }
    set count [llength $rows]
    set inside [expr {$count - [llength $lines] - [llength [lsearch -all -glob $failures "*outside*"]]}]
    puts [format "mismatch: %d of %d rows within %g to %g of the hand sigma, the farthest %s at %.3f" \
        $inside $count $mismatch::low $mismatch::high [lindex $farthest 0] [lindex $farthest 1]]
    exit $status
}
