# tclsh study/crossings.tcl ?-out FILE? ?-reuse 1?: the crossings study of kc_amp
# (make crossings), outside CI: the benches op, stb, aux and thd on the extracted block
# at the supply's ends and the mixed corners, the saturation margins of every group
# from the schematic's operating point at the same crossings, and docs/crossings.md;
# with -reuse 1 it writes the report from the runs that build/crossings holds, and
# runs nothing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks saturation.tcl]
source [file join $root tools runtime.tcl]
source [file join $root tools datasheet.tcl]

namespace eval crossings {
    variable config study/crossings.toml
    variable supply_corners {tt_0 tt_100 ss_0 ss_100 ff_0 ff_100 sf_0 sf_100 fs_0 fs_100}
    variable mixed_corners {ss_bcs_0 ss_bcs_100 ff_wcs_0 ff_wcs_100 sf_swapped_0 sf_swapped_100 fs_swapped_0 fs_swapped_100}
    variable rows {gain_db pm_deg gbw_mhz thd_db iq_ua vocm_err_mv vocm_err_vcm_mv aux_pm_deg}
}

proc crossings::fail {message} {
    puts "crossings: $message"
    exit 1
}

# one signoff sim, its output kept in the folder's log
proc crossings::simulate {out arguments} {
    variable config
    global root
    file mkdir [file dirname $out]
    set log $out.txt
    if {[catch {exec signoff sim $config {*}$arguments --samples 0 -j [exec nproc] --out $out > $log 2>@1}]} {
        fail "signoff sim $config $arguments failed; see $log"
    }
}

# the crossing a value was taken at, from its place: corner and supply, the vcm of the
# row that sets it apart
proc crossings::place {where} {
    set corner [lindex $where 0]
    set vdd 1.5
    set vcm ""
    foreach word [lrange $where 1 end] {
        if {[regexp {^vdd=(\S+)$} $word - value]} {
            set vdd $value
        } elseif {[regexp {^vcm=(\S+)$} $word - value]} {
            set vcm $value
        } elseif {![regexp {^saturation=} $word]} {
            error "an unknown place '$where'"
        }
    }
    list $corner $vdd $vcm
}

# row -> crossing -> list of values, from a run's values.csv
proc crossings::values {path} {
    variable rows
    set found {}
    dict for {row entries} [datasheet::values $path] {
        if {$row ni $rows} {
            continue
        }
        foreach entry $entries {
            lassign $entry where value
            lassign [place $where] corner vdd
            set key [list $corner $vdd]
            set list {}
            if {[dict exists $found $row $key]} {
                set list [dict get $found $row $key]
            }
            dict set found $row $key [lappend list $value]
        }
    }
    return $found
}

# pass or miss of a value against a row's limits
proc crossings::verdict {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return miss
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return miss
    }
    return pass
}

proc crossings::main {options} {
    variable supply_corners
    variable mixed_corners
    variable rows
    global root
    set build [file join $root build crossings]
    set netlist [file join $root build spice kc_amp.spice]
    # the sat bench from the warm op deck, so its operating point starts as the sign-off's
    saturation::deck [file join $root build decks warm op.sp] $netlist [file join $build sat.sp]

    if {![dict get $options reuse]} {
        simulate [file join $build supply] [list op stb aux thd --corner [join $supply_corners ,] --at vdd=1.35,1.65]
        simulate [file join $build mixed] [list op stb aux thd --corner [join $mixed_corners ,]]
        simulate [file join $build sat_supply] [list sat --schematic --corner [join $supply_corners ,] --at vdd=1.35,1.65]
        simulate [file join $build sat_mixed] [list sat --schematic --corner [join $mixed_corners ,]]
    }

    # the rows' limits, as the sign-off reads them
    set specs {}
    foreach spec [datasheet::specs [list [file join $root signoff kc_amp.limits.toml] [file join $root signoff kc_amp.toml]]] {
        dict set specs [dict get $spec name] $spec
    }

    set crossings {}
    foreach corner $supply_corners {
        foreach vdd {1.35 1.65} {
            lappend crossings [list $corner $vdd]
        }
    }
    foreach corner $mixed_corners {
        lappend crossings [list $corner 1.5]
    }

    set values [values [file join $build supply spec values.csv]]
    dict for {row entries} [values [file join $build mixed spec values.csv]] {
        set old {}
        if {[dict exists $values $row]} {
            set old [dict get $values $row]
        }
        dict set values $row [dict merge $old $entries]
    }

    # saturation margins from each schematic run
    set transistors [saturation::transistors $netlist]
    set margins {}
    set runs {}
    foreach folder {sat_supply sat_mixed} {
        foreach run [glob -nocomplain -types d -directory [file join $build $folder spec sat] *] {
            set name [file tail $run]
            if {![regexp {^(\w+?)(?:_saturation_[\d.]+)?(?:_vdd_([\d.]+))?$} $name - corner vdd]} {
                error "an unknown run folder $run"
            }
            if {$vdd eq ""} {
                set vdd 1.5
            }
            set judged [saturation::judge $transistors [saturation::points [file join $run run.log] $transistors]]
            set least ""
            dict for {group entry} $judged {
                lassign $entry margin which on triode
                if {$margin ne "" && ($least eq "" || $margin < [lindex $least 0])} {
                    set least [list $margin $group]
                }
            }
            dict set margins [list $corner $vdd] $least
        }
    }

    # the report
    set commit [exec git -C $root describe --always --dirty]
    set seconds 0.0
    set count 0
    foreach folder {supply mixed sat_supply sat_mixed} {
        foreach run [runtime::runs [file join $build $folder]] {
            set seconds [expr {$seconds + [lindex $run 1]}]
            incr count
        }
    }
    set text {}
    lappend text "# Crossings study of kc_amp" ""
    lappend text "The specification's corners hold kc_amp at 1.5 V with each process corner's own passives. This study runs it once more at the ends of the 1.35 V to 1.65 V supply range at 0 C and 100 C, and at the corners that pair a transistor corner with other passives: ss with the fast (bcs) resistors and capacitors, ff with the slow (wcs) ones, and sf and fs with their resistor and capacitor corners swapped. It stays outside CI."
    lappend text ""
    lappend text "Made by `make crossings` (study/crossings.tcl) at commit $commit: `signoff sim study/crossings.toml` of the benches op, stb, aux and thd on the extraction of the sign-off (parasitics c), and of the sat bench on the schematic for the saturation margins, which checks/saturation.tcl reads. study/crossings.toml includes signoff/kc_amp.toml and adds the mixed corners and the sat bench. $count runs took [format %.0f $seconds] s, each run's time taken as in `make signoff`'s table."
    lappend text ""
    lappend text "The sat bench is the op bench with every transistor's vds, vdss and ids printed by name, which the extraction renumbers, so the margins come from the schematic. The extraction adds wiring capacitance only, which moves no operating point. A group's margin is the least |vds| - |vdss| among its devices that carry at least 1 nA."
    lappend text ""
    set header "| crossing | VDD (V) |"
    set rule "|---|---|"
    foreach row $rows {
        set spec [dict get $specs $row]
        set limit [datasheet::limit $spec]
        append header " $row ($limit) |"
        append rule "---|"
    }
    append header " least saturation margin (mV) |"
    append rule "---|"
    lappend text $header $rule
    set misses {}
    foreach crossing $crossings {
        lassign $crossing corner vdd
        set line "| $corner | $vdd |"
        foreach row $rows {
            if {![dict exists $values $row] || ![dict exists [dict get $values $row] $crossing]} {
                error "no value of $row at $corner and $vdd V"
            }
            set cells {}
            foreach value [dict get $values $row $crossing] {
                set verdict [verdict [dict get $specs $row] $value]
                lappend cells "[datasheet::number $value][expr {$verdict eq "miss" ? " MISS" : ""}]"
                if {$verdict eq "miss"} {
                    lappend misses [list $corner $vdd $row $value]
                }
            }
            append line " [join $cells {, }] |"
        }
        if {![dict exists $margins $crossing]} {
            error "no saturation margins at $corner and $vdd V"
        }
        lassign [dict get $margins $crossing] margin group
        append line [format " %.0f (%s)%s |" $margin $group [expr {$margin < 0 ? " TRIODE" : ""}]]
        if {$margin < 0} {
            lappend misses [list $corner $vdd saturation $margin $group]
        }
        lappend text $line
    }
    lappend text ""

    # runs whose operating point took ngspice's transient fallback, which gives no figure
    set fallbacks {}
    foreach folder {supply mixed sat_supply sat_mixed} {
        foreach bench [glob -nocomplain -types d -directory [file join $build $folder spec] *] {
            foreach run [glob -nocomplain -types d -directory $bench *] {
                set log [file join $run run.log]
                if {[file exists $log] && [regexp {Transient op started|Nodeset on non-existent node|\.nodeset syntax error} [datasheet::slurp $log "run log"]]} {
                    lappend fallbacks "[file tail $bench] [file tail $run]"
                }
            }
        }
    }
    if {[llength $fallbacks]} {
        lappend text "These runs took ngspice's transient fallback or named a net that the netlist lacks, so their figures are no equilibrium's: [join [lsort $fallbacks] {, }]." ""
    } else {
        lappend text "Every run found its operating point by Newton, gmin or source stepping, with no transient fallback and no nodeset on a missing net (tools/warm.tcl)." ""
    }
    if {[llength $misses]} {
        set listed {}
        foreach line [split [datasheet::slurp [file join $root signoff pending] "pending list"] \n] {
            if {[regexp {^kutro:crossing:(\S+)\s} $line - key]} {
                lappend listed $key
            }
        }
        lappend text "Each miss stands in signoff/pending under the key kutro:crossing:CORNER_VDD, with its reason, or is marked here as not listed." ""
        foreach miss $misses {
            lassign $miss corner vdd row value group
            set state [expr {"${corner}_$vdd" in $listed ? "listed as kutro:crossing:${corner}_$vdd" : "NOT LISTED"}]
            if {$row eq "saturation"} {
                lappend text [format "- %s at %s V: %s in triode, %.1f mV below its saturation voltage (%s)" $corner $vdd $group [expr {-$value}] $state]
            } else {
                lappend text "- $corner at $vdd V: $row at [datasheet::number $value] ($state)"
            }
        }
    } else {
        lappend text "Every row holds its limit at every crossing, and every group stays in saturation."
    }
    set out [dict get $options out]
    set channel [open $out w]
    puts $channel [join $text \n]
    close $channel
    puts "crossings: [llength $crossings] crossings, [llength $misses] misses, written to $out"
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    set options [dict create out [file join $root docs crossings.md] reuse 0]
    foreach {name value} $argv {
        switch -- $name {
            -out {dict set options out $value}
            -reuse {dict set options reuse $value}
            default {fail "unknown option $name"}
        }
    }
    if {[catch {crossings::main $options} message]} {
        fail $message
    }
}
