# tclsh checks/saturation.tcl NETLIST LOG ?LOG ...?: each transistor group of kc_amp's
# core, by the group cell that holds it, with the least margin of |vds| over |vdss| among
# its conducting devices, from the operating point that a run of the deck that
# `saturation::deck` writes left in LOG; a group with a conducting device below its
# saturation voltage is in triode, and fails
#
# the deck prints @n.PATH.nsg13_hv_nmos[vds] (vdss, ids) for every transistor of the
# schematic NETLIST under the bench's instance xdut, so it runs on the schematic only

namespace eval saturation {
    # a device that carries less than this is off, and has no saturation to keep
    variable conducting_a 1e-9
    variable top kc_amp
    variable core kc_amp_core
    variable instance xdut
}

proc saturation::slurp {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the subcircuits of a netlist: name -> list of {instance subcircuit-or-device}
proc saturation::subcircuits {path} {
    set found {}
    set current ""
    foreach line [split [slurp $path "schematic netlist"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set current [lindex $words 1]
            dict set found $current {}
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* [lindex $words 0]]} {
            set model [lindex [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}] end]
            dict lappend found $current [list [string tolower [lindex $words 0]] $model]
        }
    }
    return $found
}

# every transistor under the top cell: {path device group}, the path as ngspice names
# the instance (lower case, from the bench's instance down), the group the core's cell
# that holds it
proc saturation::transistors {path} {
    variable top
    variable core
    variable instance
    set subcircuits [subcircuits $path]
    foreach name [list $top $core] {
        if {![dict exists $subcircuits $name]} {
            error "$path holds no subcircuit $name"
        }
    }
    set found {}
    foreach entry [dict get $subcircuits $top] {
        lassign $entry name model
        if {$model ne $core} {
            continue
        }
        foreach member [dict get $subcircuits $core] {
            lassign $member group cell
            if {![dict exists $subcircuits $cell]} {
                continue
            }
            foreach device [dict get $subcircuits $cell] {
                lassign $device leaf kind
                if {$kind in {sg13_hv_nmos sg13_hv_pmos}} {
                    lappend found [list "$instance.$name.$group.$leaf" $kind $cell]
                }
            }
        }
    }
    if {![llength $found]} {
        error "$path holds no transistor in the groups of $core"
    }
    return $found
}

# the quantities a device prints, as ngspice names them
proc saturation::vectors {path kind} {
    lmap quantity {vds vdss ids} {string cat "@n.$path.n$kind\[" $quantity "\]"}
}

# the op bench with every transistor's quantities printed at its end
proc saturation::deck {bench netlist out} {
    set text [slurp $bench "op bench"]
    set end [string last "\n.endc" $text]
    if {$end < 0} {
        error "$bench has no .endc"
    }
    set lines [list "" "* every transistor's vds, vdss and ids for checks/saturation.tcl, written by it"]
    foreach device [transistors $netlist] {
        lassign $device path kind
        lappend lines "print [join [vectors $path $kind]]"
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel "[string range $text 0 $end][join $lines \n][string range $text $end end]"
    close $channel
}

# each transistor's {vds vdss ids} from a run's log; a transistor missing or a value
# that is no number fails
proc saturation::points {log transistors} {
    set values {}
    foreach {- name value} [regexp -all -inline -line {^\s*(@\S+)\s*=\s*(\S+)\s*$} [slurp $log "operating point"]] {
        dict set values [string tolower $name] $value
    }
    set found {}
    foreach device $transistors {
        lassign $device path kind
        set point {}
        foreach vector [vectors $path $kind] {
            if {![dict exists $values $vector]} {
                error "$log holds no $vector"
            }
            set value [dict get $values $vector]
            if {![string is double -strict $value] || $value != $value} {
                error "$log gives $vector as '$value'"
            }
            lappend point $value
        }
        dict set found $path $point
    }
    return $found
}

# each group's least margin in mV among its conducting devices, with the device,
# the count conducting and the count in triode: group -> {margin device on triode}
proc saturation::judge {transistors points} {
    variable conducting_a
    set found {}
    foreach device $transistors {
        lassign $device path kind group
        if {![dict exists $found $group]} {
            dict set found $group [list "" "" 0 0]
        }
        lassign [dict get $points $path] vds vdss ids
        if {abs($ids) < $conducting_a} {
            continue
        }
        lassign [dict get $found $group] least which on triode
        set margin [expr {(abs($vds) - abs($vdss)) * 1e3}]
        incr on
        if {$margin < 0} {
            incr triode
        }
        if {$least eq "" || $margin < $least} {
            set least $margin
            set which $path
        }
        dict set found $group [list $least $which $on $triode]
    }
    return $found
}

# a line a group, and the verdict: {lines failed}
proc saturation::report {name judged} {
    set lines {}
    set failed 0
    dict for {group entry} $judged {
        lassign $entry least which on triode
        if {!$on} {
            lappend lines [format "saturation %s %s: no device conducts" $name $group]
            continue
        }
        set state [expr {$triode ? "TRIODE, $triode of $on" : "saturated, $on"}]
        lappend lines [format "saturation %s %s: %s conducting, least margin %.1f mV at %s" $name $group $state $least $which]
        if {$triode} {
            incr failed
        }
    }
    list $lines $failed
}

if {[info exists argv0] && [file tail $argv0] eq "saturation.tcl"} {
    if {[llength $argv] < 2} {
        puts "saturation: usage: tclsh checks/saturation.tcl NETLIST LOG ?LOG ...?"
        exit 1
    }
    set logs [lassign $argv netlist]
    set failed 0
    if {[catch {
        set transistors [saturation::transistors $netlist]
        foreach log $logs {
            lassign [saturation::report [file tail [file dirname $log]] [saturation::judge $transistors [saturation::points $log $transistors]]] lines failures
            puts [join $lines \n]
            incr failed $failures
        }
    } message]} {
        puts "saturation: $message"
        exit 1
    }
    puts "saturation: [llength $logs] operating points, $failed groups in triode"
    exit [expr {$failed > 0}]
}
