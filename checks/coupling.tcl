# tclsh checks/coupling.tcl NETLIST PREFIX ?NETLIST PREFIX ...?: the capacitance
# between each pair of opposite nets of the core in an extracted netlist, whose inner
# core nets carry the prefix given ("" in kc_amp_core, xcore_ in kc_amp; zp and zn are
# the core's ports and keep their names), against 20 fF

namespace eval coupling {
    variable limit_ff 20.0
}

# the pairs, each a net of one side and one of the other
proc coupling::pairs {} {
    list {x xn} {x cxn} {xn cxp} {cxp cxn} {x ngn} {xn ngp} {ngp ngn} {zp zn}
}

# a value in farads, plain or with a SPICE scale of f, p, n, u or m
proc coupling::farads {word} {
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp {^([-+0-9.eE]+)([fpnum])$} [string tolower $word] - number unit] && [string is double -strict $number]} {
        return [expr {$number * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]}]
    }
    error "$word is no capacitance"
}

# every capacitor of the netlist: {a b farads}; a line that starts as a capacitor
# and reads otherwise fails
proc coupling::capacitors {path} {
    if {![file readable $path]} {
        error "no extracted netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s} $text]} {
        error "$path holds no subcircuit"
    }
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || [catch {farads [lindex $words 3]} value]} {
            error "$path line $number is not a capacitor of two nets and a value: $line"
        }
        lappend found [list [lindex $words 1] [lindex $words 2] $value]
    }
    return $found
}

# each pair's capacitance in fF, the two nets in either order
proc coupling::measure {capacitors prefix} {
    set sums {}
    foreach pair [pairs] {
        dict set sums $pair 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        foreach pair [pairs] {
            lassign [lmap net $pair {expr {$net in {zp zn} ? $net : "$prefix$net"}}] p n
            if {($a eq $p && $b eq $n) || ($a eq $n && $b eq $p)} {
                dict set sums $pair [expr {[dict get $sums $pair] + $farads * 1e15}]
            }
        }
    }
    return $sums
}

# a line a pair and a verdict line; the pairs over the limit
proc coupling::judge {name sums} {
    variable limit_ff
    set over {}
    set lines {}
    dict for {pair ff} $sums {
        set state [expr {$ff > $limit_ff ? "FAIL" : "pass"}]
        lappend lines [format "coupling %s %s-%s: %s %.2f fF" $name {*}$pair $state $ff]
        if {$ff > $limit_ff} {
            lappend over $pair
        }
    }
    list $lines $over
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv] || [llength $argv] % 2} {
        puts "coupling: usage: tclsh checks/coupling.tcl NETLIST PREFIX ?NETLIST PREFIX ...?"
        exit 1
    }
    set failed 0
    set count 0
    foreach {path prefix} $argv {
        if {[catch {coupling::measure [coupling::capacitors $path] $prefix} sums]} {
            puts "coupling: $sums"
            exit 1
        }
        lassign [coupling::judge [file rootname [file tail $path]] $sums] lines over
        puts [join $lines \n]
        incr count
        if {[llength $over]} {
            incr failed
        }
    }
    puts "coupling: [expr {$count - $failed}] of $count netlists pass, at most $coupling::limit_ff fF between opposite nets"
    exit [expr {$failed > 0}]
}
