# tclsh benches/trimdac.tcl ?WEIGHTS?: the offset trim's range and steps from the bit
# weights that benches/trimdac.sp wrote (WEIGHTS, by default weights.txt in
# $SIGNOFF_DIR), for a DAC whose outputs add. The signed code runs from -63 (trim_sign
# low, every magnitude bit high) through the middle code 0 to +63 (trim_sign high);
# its two zeros are one value. It prints:
#   range_mv     the offset moved by the full code each way, the lesser of the two
#   step_max_mv  the largest step between adjacent codes, as a magnitude
#   step_min_mv  the least step between adjacent codes in the direction of the code,
#                negative where the DAC is not monotonic
# It stops, with no figure, on a missing file or weight, a line it cannot read, or a
# DAC whose full codes do not move the offset apart.

namespace eval trimdac {}

# name -> value of the "name = value" lines; every line must be one
proc trimdac::weights {path} {
    if {![file readable $path]} {
        error "trimdac: no weights file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value] || ![string is double -strict $value]} {
            error "trimdac: $path holds a line that is not a name and a number: $line"
        }
        dict set values $name $value
    }
    foreach name {w0 w1 w2 w3 w4 w5 v0 v1 v2 v3 v4 v5} {
        if {![dict exists $values $name]} {
            error "trimdac: $path gives no weight $name"
        }
    }
    return $values
}

# the offset moved at magnitude m with the weights of one sign
proc trimdac::moved {weights m} {
    set sum 0.0
    for {set k 0} {$k < 6} {incr k} {
        if {$m >> $k & 1} {
            set sum [expr {$sum + [lindex $weights $k]}]
        }
    }
    return $sum
}

# range and steps from the weights of trim_sign low (w0..w5) and high (v0..v5)
proc trimdac::figures {values} {
    set low [lmap k {0 1 2 3 4 5} {dict get $values w$k}]
    set high [lmap k {0 1 2 3 4 5} {dict get $values v$k}]
    set codes {}
    for {set m 63} {$m >= 1} {incr m -1} {
        lappend codes [moved $low $m]
    }
    lappend codes 0.0
    for {set m 1} {$m <= 63} {incr m} {
        lappend codes [moved $high $m]
    }
    set span [expr {[lindex $codes end] - [lindex $codes 0]}]
    if {$span == 0} {
        error "trimdac: the full codes each way give the same offset"
    }
    set direction [expr {$span > 0 ? 1.0 : -1.0}]
    set steps {}
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        lappend steps [expr {$direction * ($b - $a)}]
    }
    dict create \
        range_mv [expr {min(abs([lindex $codes 0]), abs([lindex $codes end]))}] \
        step_max_mv [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]] \
        step_min_mv [tcl::mathfunc::min {*}$steps]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/trimdac.tcl ?WEIGHTS?"
        exit 2
    }
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) weights.txt]
    } else {
        puts stderr "trimdac: no weights file named and no SIGNOFF_DIR"
        exit 1
    }
    if {[catch {trimdac::figures [trimdac::weights $path]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
