# shared by the tests of the loop-gain benches: readings, hand loops of real poles

# every value printed under a name, where a bench prints the name more than once
proc readings {folder name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\\s*$" [slurp [file join $folder run.txt]]] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$name = $value is not a finite number"
        }
        lappend values $value
    }
    return $values
}

proc printed {folder name} {
    set values [readings $folder $name]
    if {![llength $values]} {
        error "no figure $name"
    }
    return $values
}

# run_deck's set-up at the deck's own vdd, without its verdict, for runs whose
# measures may fail: {rc output}
proc run_loose {deck cells folder} {
    file mkdir $folder
    set lines [split [slurp $deck] \n]
    spit [file join $folder run.sp] [join [linsert $lines 1 ".include [file normalize $cells]"] \n]
    spit [file join $folder .spiceinit] "set num_threads=1\n"
    set rc [catch {exec env -C $folder OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output]
    spit [file join $folder run.txt] $output
    list $rc $output
}

# error lines other than failed measures of the names given
proc other_errors {output names} {
    set lines [regexp -all -inline -line {^.*(?:[Ee]rror|unknown subckt|not found).*$} $output]
    lmap line $lines {
        if {[regexp {^Error: measure\s+(\w+)\s} $line - name] && $name in $names} continue
        set line
    }
}

# printed values that differ from the hand values: name printed wanted tolerance ...
proc mismatches {args} {
    set found {}
    foreach {name printed wanted tolerance} $args {
        if {[llength $printed] != [llength $wanted]} {
            lappend found "$name printed [llength $printed] values, expected [llength $wanted]"
            continue
        }
        foreach value $printed hand $wanted {
            if {abs($value - $hand) > $tolerance} {
                lappend found "$name = $value, expected $hand"
            }
        }
    }
    return $found
}

# a loop of DC gain gain and real poles (Hz)
proc loop_magnitude {gain poles frequency} {
    foreach pole $poles {
        set gain [expr {$gain / hypot(1.0, $frequency / $pole)}]
    }
    return $gain
}

proc loop_db {gain poles frequency} {
    expr {20 * log10([loop_magnitude $gain $poles $frequency])}
}

# the unity-gain frequency, by halving the range a fixed number of times
proc unity_frequency {gain poles} {
    set low 1.0
    set high 1e10
    if {[loop_magnitude $gain $poles $low] <= 1 || [loop_magnitude $gain $poles $high] >= 1} {
        error "loop gain $gain does not cross 1 between $low and $high Hz"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop_magnitude $gain $poles $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc phase_margin {gain poles} {
    set frequency [unity_frequency $gain $poles]
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($frequency / $pole) * 180 / acos(-1)}]
    }
    return $margin
}
