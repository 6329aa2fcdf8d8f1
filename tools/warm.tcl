# tclsh tools/warm.tcl deck ?-gmin? ?-reltol R? IN OUT SPICE TABLE...: a bench with its
# operating point started near the block's own state. Every net of each table's block
# that the deck reaches gets a .nodeset at a + b vdd + cn sn + cp sp (plus vcm where
# the net follows it), sn and sp being the process skews of the NMOS and PMOS models
# that the kit's corner library sets (tt 0, ss 1, ff -1, sf 0.5 and -0.5, fs -0.5 and
# 0.5). A bench under KLU loses noopiter, so Newton starts from the nodesets, but with
# -gmin, where gmin stepping starts from them; with -reltol, Newton stops at a
# tighter reltol
#
# tclsh tools/warm.tcl netsdeck IN OUT SPICE BLOCK ?TABLE?: the op deck IN with every
# net of BLOCK that the deck reaches printed, for the characterisation of make
# warm-table, but those that TABLE marks as missing from the extraction
#
# tclsh tools/warm.tcl fit RUNS BLOCK OUT: the table of BLOCK fitted by least squares
# to the printed nets of the runs in the folder RUNS (one folder a run, its run.sp
# naming the process and supply on its first line)
#
# tclsh tools/warm.tcl check NAME...: the run logs of the last sign-off run of each
# configuration (build/signoff/NAME/spec); fails on a nodeset that ngspice ignored or
# refused, on ngspice's transient fallback, on a failed operating point and where
# there is no log. A planted fault's runs are counted too, but judged by the fault's
# own row, since a fault may leave the block no operating point that Newton, gmin or
# source stepping finds

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval warm {
    # the kit's process corners as NMOS and PMOS skews
    variable skews {tt {0 0} ss {1 1} ff {-1 -1} sf {0.5 -0.5} fs {-0.5 0.5}}

    # the skews from the oxide thickness factors of the kit's corner library,
    # 1.04 at ss and 0.96 at ff for both devices
    variable skew_params {.param warm_sn={(sg13g2_hv_nmos_toxo - 1) / 0.04} warm_sp={(sg13g2_hv_pmos_toxo - 1) / 0.04}}

    # the nets of a table that follow the output common mode
    variable follow_vcm {outp outn cxp cxn}

    # the trim DAC's logic and outputs change with the code, which a bench alters
    # between its operating points, so they get no nodeset
    variable skip_nets {^(trim_signb|trimb[0-9]+|th[0-9]+)$}
}

# a file read through the datasheet's reader, which names what is missing
proc warm::slurp {path} {
    datasheet::slurp $path "file"
}

# subckt -> {ports {...} instances {{name nets subckt} ...}} of a SPICE netlist
proc warm::hierarchy {text} {
    set cells {}
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current ports [lrange $words 2 end]
            dict set cells $current instances {}
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] eq "x"} {
            set nets [lsearch -all -inline -not -glob [lrange $words 1 end-1] *=*]
            set subckt [lindex [lsearch -all -inline -not -glob $words *=*] end]
            dict with cells $current {
                lappend instances [list [lindex $words 0] $nets $subckt]
            }
        }
    }
    return $cells
}

# every instance path from top down to block, as lists of {instance subckt}
proc warm::paths {cells top block} {
    if {$top eq $block} {
        return [list {}]
    }
    if {![dict exists $cells $top]} {
        return {}
    }
    set found {}
    foreach instance [dict get $cells $top instances] {
        lassign $instance name nets subckt
        foreach below [paths $cells $subckt $block] {
            lappend found [linsert $below 0 [list $name $subckt]]
        }
    }
    return $found
}

# the net of the cell at the top of path that net of the block at its bottom lies on:
# {port NAME} where it leaves the top cell by its port NAME, {inner PATH} otherwise
proc warm::resolve {cells top path net} {
    set parents [concat [list $top] [lmap step [lrange $path 0 end-1] {lindex $step 1}]]
    for {set level [llength $path]} {$level > 0} {incr level -1} {
        lassign [lindex $path $level-1] instance subckt
        set parent [lindex $parents $level-1]
        set ports [dict get $cells $subckt ports]
        set position [lsearch -exact $ports $net]
        if {$position < 0} {
            set names [lmap step [lrange $path 0 $level-1] {lindex $step 0}]
            return [list inner [join [concat $names [list $net]] .]]
        }
        set nets {}
        foreach candidate [dict get $cells $parent instances] {
            if {[lindex $candidate 0] eq $instance} {
                set nets [lindex $candidate 1]
            }
        }
        if {[llength $nets] != [llength $ports]} {
            error "warm: instance $instance of $subckt in $parent has [llength $nets] nets for [llength $ports] ports"
        }
        set net [lindex $nets $position]
    }
    if {[lsearch -exact [dict get $cells $top ports] $net] >= 0} {
        return [list port $net]
    }
    return [list inner $net]
}

# the rows of a table: {net a b cn cp follows}, follows being vcm or -
proc warm::table {path} {
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "warm: $path line $number is not a net, four coefficients and what it follows: $line"
        }
        lassign $words net a b cn cp follows
        foreach value [list $a $b $cn $cp] {
            if {![string is double -strict $value]} {
                error "warm: $path line $number has $value for a coefficient"
            }
        }
        if {$follows ni {vcm -}} {
            error "warm: $path line $number follows $follows, neither vcm nor -"
        }
        lappend rows [list $net $a $b $cn $cp $follows]
    }
    if {![llength $rows]} {
        error "warm: $path holds no net"
    }
    return $rows
}

# the block a table describes, from its first line
proc warm::table_block {path} {
    set first [lindex [split [slurp $path] \n] 0]
    if {![regexp {^# warm start of (\w+)} $first - block]} {
        error "warm: $path does not start with the line '# warm start of BLOCK'"
    }
    return $block
}

# deck nets that a grounded ideal source holds, and ground itself
proc warm::held {lines} {
    set held {0 gnd}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[ve]} [lindex $words 0]] && [lindex $words 2] in {0 gnd}} {
            lappend held [lindex $words 1]
        }
    }
    return $held
}

# {node row} of each net that the instances of the deck reach in the tables' blocks
proc warm::targets {lines cells tables} {
    variable skip_nets
    set held [held $lines]
    set found {}
    set seen {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 2} {
            continue
        }
        set top [lindex $words end]
        if {![dict exists $cells $top]} {
            continue
        }
        set instance [lindex $words 0]
        set nets [lrange $words 1 end-1]
        foreach {block rows} $tables {
            foreach path [paths $cells $top $block] {
                foreach row $rows {
                    set net [lindex $row 0]
                    if {[regexp $skip_nets $net]} {
                        continue
                    }
                    lassign [resolve $cells $top $path $net] kind name
                    if {$kind eq "port"} {
                        set node [lindex $nets [lsearch -exact [dict get $cells $top ports] $name]]
                    } else {
                        set node $instance.$name
                    }
                    if {$node in $held || [dict exists $seen $node]} {
                        continue
                    }
                    dict set seen $node 1
                    lappend found [list $node $row]
                }
            }
        }
    }
    return $found
}

proc warm::expression {row} {
    lassign $row net a b cn cp follows
    set terms [format {%.5f %+.5f*vdd %+.5f*warm_sn %+.5f*warm_sp} $a $b $cn $cp]
    if {$follows eq "vcm"} {
        set terms "vcm [format %+.5f $a] [lrange $terms 1 end]"
    }
    return "{$terms}"
}

# the deck text with nodesets and its option line; with gmin, gmin stepping starts
# from the nodesets under KLU too, and reltol tightens the option line's
proc warm::rewrite {text cells tables {gmin 0} {reltol {}}} {
    set lines [split $text \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "warm: the deck has no title line"
    }
    set options [lsearch -all -regexp $lines {^\.option}]
    if {[llength $options] != 1} {
        error "warm: the deck has [llength $options] .option lines, not one"
    }
    set targets [targets $lines $cells $tables]
    if {![llength $targets]} {
        error "warm: no instance of the deck reaches a net of [join [dict keys $tables] {, }]"
    }
    set uses_vcm [llength [lsearch -all -index {1 5} $targets vcm]]
    if {$uses_vcm && ![llength [lsearch -all -regexp $lines {^\.param\s.*\mvcm\s*=}]]} {
        error "warm: the deck sets no parameter vcm, which its output nets follow"
    }

    # Newton from the nodesets under KLU; the sparse solver keeps gmin stepping
    set option [lindex $lines [lindex $options 0]]
    if {[regexp {\mklu\M} $option] && !$gmin} {
        set option [string trimright [regsub {\s*\mnoopiter\M} $option {}]]
    }
    if {$reltol ne ""} {
        if {![string is double -strict $reltol] || $reltol <= 0 || $reltol >= 1e-3} {
            error "warm: reltol $reltol is not a number between 0 and the default 1e-3"
        }
        if {[regexp {\mreltol\s*=} $option]} {
            error "warm: the deck sets its own reltol"
        }
        append option " reltol=$reltol"
    }
    variable skew_params
    set added [list $option $skew_params]
    foreach target $targets {
        lassign $target node row
        lappend added ".nodeset v($node)=[expression $row]"
    }

    set option_line [lindex $options 0]
    set lines [lreplace $lines $option_line $option_line {*}$added]
    lset lines 0 "[lindex $lines 0], started warm (written by tools/warm.tcl; do not edit)"
    join $lines \n
}

# the nets that a table marks as missing from the extraction
proc warm::left_out {path} {
    if {![regexp -line {^# not in the extraction, so left out: (.*)$} [slurp $path] - names]} {
        return {}
    }
    split [string map {" " ""} $names] ,
}

# the op deck with every net it reaches of block printed, for the fit, but those
# that the extraction lacks
proc warm::netsdeck {text cells block {missing {}}} {
    set lines [split $text \n]
    set rows {}
    foreach net [nets $cells $block] {
        if {$net ni $missing} {
            lappend rows [list $net 0 0 0 0 -]
        }
    }
    set targets [targets $lines $cells [dict create $block $rows]]
    set start [lsearch -regexp $lines {^\.control\s*$}]
    set end [lsearch -regexp $lines {^\.endc\s*$}]
    if {$start < 0 || $end < $start} {
        error "warm: the deck has no control section"
    }
    set control [list .control op]
    set index 0
    foreach target $targets {
        lassign $target node row
        lappend control "let warm_$index = v($node)" "echo net [lindex $row 0] = \$&warm_$index"
        incr index
    }
    lappend control .endc
    lset lines 0 "[lindex $lines 0], its nets printed for the warm start (written by tools/warm.tcl; do not edit)"
    join [concat [lrange $lines 0 $start-1] $control [lrange $lines $end+1 end]] \n
}

# the nets of block that a table may name: its ports but the supplies and trim pins,
# and every net of its instance lines
proc warm::nets {cells block} {
    variable skip_nets
    set found {}
    foreach port [dict get $cells $block ports] {
        if {$port ni {vdd vss} && ![regexp {^trim} $port]} {
            lappend found $port
        }
    }
    foreach instance [dict get $cells $block instances] {
        foreach net [lindex $instance 1] {
            if {$net ni $found && $net ni {vdd vss} && ![regexp {^trim} $net] && ![regexp $skip_nets $net]} {
                lappend found $net
            }
        }
    }
    return $found
}

# process, vdd and the printed nets of one run's folder
proc warm::run_values {folder} {
    set first [lindex [split [slurp [file join $folder run.sp]] \n] 0]
    if {![regexp {^\* run at (\w+), ([0-9.]+) V,} $first - process vdd]} {
        error "warm: $folder/run.sp does not start with '* run at PROCESS, VDD V,'"
    }
    set log [slurp [file join $folder run.log]]
    if {[regexp {Transient op started|could not be simulated} $log]} {
        error "warm: the operating point of $folder was not found by Newton, gmin or source stepping"
    }
    set values {}
    foreach {- net value} [regexp -all -inline -line {^net (\S+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "warm: $folder prints $value for the net $net"
        }
        dict set values $net $value
    }
    if {![dict size $values]} {
        error "warm: $folder/run.log prints no net"
    }

    # a net that the extraction does not have fails its print and nothing else
    set missing {}
    foreach line [regexp -all -inline -line {^Error:.*$} $log] {
        if {[regexp {^Error: RHS "v\(([^)]+)\)" invalid$} $line - node]} {
            lappend missing [lindex [split $node .] end]
        } elseif {![regexp {^Error: &warm_[0-9]+: no such variable\.$} $line]} {
            error "warm: $folder/run.log has $line"
        }
    }
    list $process $vdd $values $missing
}

# least squares by the normal equations, solved by Gaussian elimination
proc warm::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + [lindex $row $i] * $value}]
        }
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-12} {
            error "warm: the runs do not separate the supply and the two skews"
        }
        for {set j 0} {$j <= $size} {incr j} {
            lassign [list $m($k,$j) $m($pivot,$j)] m($pivot,$j) m($k,$j)
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$m($i,$size) / $m($i,$i)}]
    }
    return $solution
}

# the table text of block from the runs' folders
proc warm::fit {folders block {left_out {}}} {
    variable skews
    variable follow_vcm
    set runs [lmap folder $folders {run_values $folder}]
    if {[llength $runs] < 4} {
        error "warm: [llength $runs] runs cannot fit four coefficients"
    }
    set nets [dict keys [lindex $runs 0 2]]
    set missing [lsort -unique [lindex $runs 0 3]]
    foreach run $runs {
        if {[lsort -unique [lindex $run 3]] ne $missing} {
            error "warm: the runs do not all miss the same nets ([join $missing {, }] in the first)"
        }
    }
    set text "# warm start of $block, written by tclsh tools/warm.tcl fit from [llength $runs] runs of make warm-table; do not edit\n"
    append text "# net a b cn cp follows: a + b vdd + cn sn + cp sp, plus vcm where it follows vcm (vcm = vdd/2 in the runs)\n"
    set missing [lsort -unique [concat $missing $left_out]]
    if {[llength $missing]} {
        append text "# not in the extraction, so left out: [join $missing {, }]\n"
    }
    foreach net $nets {
        set rows {}
        set values {}
        foreach run $runs {
            lassign $run process vdd values_of
            if {![dict exists $skews $process]} {
                error "warm: no skew for the process $process"
            }
            if {![dict exists $values_of $net]} {
                error "warm: a run of $process at $vdd V does not print the net $net"
            }
            lassign [dict get $skews $process] sn sp
            set value [dict get $values_of $net]
            set follows -
            if {$net in $follow_vcm} {
                set value [expr {$value - $vdd / 2.0}]
                set follows vcm
            }
            lappend rows [list 1.0 $vdd $sn $sp]
            lappend values $value
        }
        # rounded to the table's digits, so that no coefficient prints as -0
        lassign [lmap value [least_squares $rows $values] {expr {round($value * 1e5) / 1e5}}] a b cn cp
        append text [format "%-12s %9.5f %9.5f %9.5f %9.5f %s\n" $net $a $b $cn $cp $follows]
    }
    return $text
}

# {bench {runs nodeset fallback failed}} of the run logs under a sign-off run's spec
# folder; a log that ends in the fallback or names an ignored nodeset is counted
proc warm::census {spec} {
    if {![file isdirectory $spec]} {
        error "warm: no sign-off run at $spec"
    }
    set found {}
    set logs 0
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set counts {runs 0 nodeset 0 fallback 0 failed 0}
        foreach folder [lsort [glob -nocomplain -types d -directory $bench *]] {
            set path [file join $folder run.log]
            if {![file exists $path]} {
                continue
            }
            incr logs
            set log [slurp $path]
            dict incr counts runs
            if {[regexp {Nodeset on non-existent node|\.nodeset syntax error} $log]} {
                dict incr counts nodeset
            }
            if {[regexp {Transient op started} $log]} {
                dict incr counts fallback
            }
            if {[regexp {operating point could not be simulated} $log]} {
                dict incr counts failed
            }
        }
        dict set found [file tail $bench] $counts
    }
    if {!$logs} {
        error "warm: no run log under $spec"
    }
    return $found
}

proc warm::census_line {name bench counts} {
    dict with counts {
        format "warm %s %-10s %4d runs, %d ignored nodesets, %d transient fallbacks, %d failed operating points" \
            $name $bench $runs $nodeset $fallback $failed
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/warm.tcl deck ?-gmin? ?-reltol R? IN OUT SPICE TABLE... | netsdeck IN OUT SPICE BLOCK ?TABLE? | fit RUNS BLOCK OUT | check NAME..."
    set command [lindex $argv 0]
    set status [catch {
        switch -- $command {
            deck {
                set gmin 0
                set reltol {}
                while {[string match -* [lindex $argv 1]]} {
                    switch -- [lindex $argv 1] {
                        -gmin {
                            set gmin 1
                            set argv [lreplace $argv 1 1]
                        }
                        -reltol {
                            set reltol [lindex $argv 2]
                            set argv [lreplace $argv 1 2]
                        }
                        default {
                            error $usage
                        }
                    }
                }
                lassign [lrange $argv 1 3] in out spice
                set tables {}
                foreach path [lrange $argv 4 end] {
                    dict set tables [warm::table_block $path] [warm::table $path]
                }
                if {$out eq "" || ![dict size $tables]} {
                    error $usage
                }
                set result [warm::rewrite [warm::slurp $in] [warm::hierarchy [warm::slurp $spice]] $tables $gmin $reltol]
            }
            netsdeck {
                if {[llength $argv] ni {5 6}} {
                    error $usage
                }
                lassign [lrange $argv 1 5] in out spice block table
                set missing {}
                if {$table ne ""} {
                    set missing [warm::left_out $table]
                }
                set result [warm::netsdeck [warm::slurp $in] [warm::hierarchy [warm::slurp $spice]] $block $missing]
            }
            fit {
                if {[llength $argv] != 4} {
                    error $usage
                }
                lassign [lrange $argv 1 3] runs block out
                set folders [lsort [glob -nocomplain -types d -directory $runs *]]
                set left_out {}
                if {[file exists $out]} {
                    set left_out [warm::left_out $out]
                }
                set result [warm::fit $folders $block $left_out]
            }
            check {
                if {[llength $argv] < 2} {
                    error $usage
                }
                set bad 0
                foreach name [lrange $argv 1 end] {
                    set census [warm::census [file join build signoff $name spec]]
                    dict for {bench counts} $census {
                        puts [warm::census_line $name $bench $counts]
                        if {[dict get $counts nodeset] || [dict get $counts fallback] || [dict get $counts failed]} {
                            incr bad
                        }
                    }

                    # a planted fault's runs are reported, and judged by the fault's own row
                    foreach spec [lsort [glob -nocomplain -types d [file join build signoff $name faults * run spec]]] {
                        set fault [file tail [file dirname [file dirname $spec]]]
                        if {[catch {warm::census $spec} census]} {
                            continue
                        }
                        dict for {bench counts} $census {
                            puts [warm::census_line "$name fault $fault" $bench $counts]
                        }
                    }
                }
                if {$bad} {
                    error "warm: $bad benches ran with an ignored nodeset, a transient fallback or a failed operating point"
                }
                set out ""
            }
            default {
                error $usage
            }
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
    if {$out ne ""} {
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts -nonewline $channel $result
        close $channel
    }
}
