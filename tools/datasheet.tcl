# tclsh tools/datasheet.tcl ?-run DIR? ?-figures DIR? ?-out DIR? ?-stamp FILE?
# writes OUT/kc_amp-datasheet.md and its plots in OUT/datasheet/ from the last
# signoff run of signoff/kc_amp.toml and the runs of make figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools fom.tcl]
namespace eval kutro {}
source [file join $root lib amp.tcl]
package require csv
package require json

namespace eval datasheet {
    variable corners {tt_27 tt_0 tt_100 ss_27 ss_0 ss_100 ff_27 ff_0 ff_100 sf_27 sf_0 sf_100 fs_27 fs_0 fs_100}
}

proc datasheet::slurp {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a TOML value of the forms the configurations use: a string, a number, true or
# false, a flat array, or an inline table kept as its text
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text - inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text - inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item]
            }
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return [string range $text 1 end-1]
    }
    error "cannot read the value $text"
}

# the [[spec]] tables of the configuration files, in order
proc datasheet::specs {paths} {
    set specs {}
    foreach path $paths {
        set inside 0
        set number 0
        foreach line [split [slurp $path configuration] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string match #* $line]} {
                continue
            }
            if {[string match {\[*} $line]} {
                if {$inside} {
                    lappend specs $current
                }
                set inside [expr {$line eq {[[spec]]}}]
                set current {}
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value] || [catch {toml_value $value} parsed]} {
                error "$path line $number is not a key and a value: $line"
            }
            dict set current $key $parsed
        }
        if {$inside} {
            lappend specs $current
        }
    }
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "a \[\[spec\]\] table of $paths has no $key"
            }
        }
    }
    return $specs
}

# spec/values.csv: each row's list of {where value}
proc datasheet::values {path} {
    set lines [split [string trim [slurp $path "table of values"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has an unknown header: [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path holds a line that is not five fields: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || $value != $value} {
            error "$path gives $row at $where the value $value"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# the least and the greatest value, each with its where; the first of equal ones
proc datasheet::extremes {pairs} {
    if {![llength $pairs]} {
        error "no values"
    }
    lassign [lindex $pairs 0] least_where least
    set greatest $least
    set greatest_where $least_where
    foreach pair [lrange $pairs 1 end] {
        lassign $pair where value
        if {$value < $least} {
            set least $value
            set least_where $where
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_where $where
        }
    }
    list $least $least_where $greatest $greatest_where
}

# a figure that a bench's log prints as "name = number"
proc datasheet::logged {path name} {
    set text [slurp $path "bench log"]
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text - value] || ![string is double -strict $value]} {
        error "$path prints no number for $name"
    }
    return $value
}

proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        return $text
    }
    return [expr {$text == 0 ? "0" : $text}]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    if {![llength $parts]} {
        return "none"
    }
    join $parts ", "
}

# the corner and the conditions of a where, without the statistic
proc datasheet::place {where} {
    lindex [split $where ,] 0
}

# plots: an ascii rawfile, and ngspice's gnuplot command on it

proc datasheet::rawfile {path title names columns} {
    set count [llength [lindex $columns 0]]
    set lines [list "Title: $title" "Date: none" "Plotname: $title" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: $count" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage"
        incr index
    }
    lappend lines "Values:"
    for {set i 0} {$i < $count} {incr i} {
        set first 1
        foreach column $columns {
            set value [format %.4g [lindex $column $i]]
            lappend lines [expr {$first ? "$i\t$value" : "\t$value"}]
            set first 0
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc datasheet::plot {work out name names columns command} {
    file mkdir $work
    rawfile [file join $work $name.raw] $name $names $columns
    set deck [join [list "plot $name" ".control" "set gnuplot_terminal=png/quit" "load $name.raw" \
        "gnuplot $name $command" ".endc" ".end"] \n]
    set channel [open [file join $work $name.sp] w]
    puts $channel $deck
    close $channel
    file delete [file join $work $name.png]
    catch {exec env -C $work ngspice -b $name.sp 2>@1} output
    if {![file exists [file join $work $name.png]]} {
        error "ngspice wrote no plot $name.png: [lindex [split $output \n] end]"
    }
    file mkdir $out
    file copy -force [file join $work $name.png] [file join $out $name.png]
}

# wrdata's columns under a header of names, as lists
proc datasheet::columns {path names} {
    set lines [split [string trim [slurp $path "bench data"]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path has the columns $header, not $names"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path holds a line that is not [llength $names] numbers: $line"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path holds $field, which is not a number"
            }
            lset columns $i [concat [lindex $columns $i] $field]
            incr i
        }
    }
    return $columns
}

# counts of values in bins of the width given, with an empty bin at each end
proc datasheet::histogram {values width} {
    set low [expr {int(floor([tcl::mathfunc::min {*}$values] / $width)) - 1}]
    set high [expr {int(floor([tcl::mathfunc::max {*}$values] / $width)) + 1}]
    set centres {}
    set counts {}
    for {set bin $low} {$bin <= $high} {incr bin} {
        set count 0
        foreach value $values {
            if {floor($value / $width) == $bin} {
                incr count
            }
        }
        lappend centres [expr {($bin + 0.5) * $width}]
        lappend counts $count
    }
    list $centres $counts
}

# the table line of one row: limit, least, tt_27, greatest and the schematic's value
proc datasheet::row_line {spec pairs schematic} {
    lassign [extremes $pairs] least least_where greatest greatest_where
    set typical [lmap pair $pairs {
        lassign $pair where value
        if {[place $where] ne "tt_27" && ![string match "tt_27 *" [place $where]]} {
            continue
        }
        string cat [number $value] [expr {[place $where] eq "tt_27" ? "" : " ([lrange [place $where] 1 end])"}]
    }]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    format "| %s | %s | %s (%s) | %s | %s (%s) | %s | %s |" [dict get $spec name] [limit $spec] \
        [number $least] [place $least_where] [join $typical ", "] [number $greatest] [place $greatest_where] $schematic $unit
}

# met, missed or measured: every value against the row's limits
proc datasheet::status {spec pairs} {
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        return measured
    }
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {([dict exists $spec min] && $value < [dict get $spec min]) || ([dict exists $spec max] && $value > [dict get $spec max])} {
            return missed
        }
    }
    return met
}

# the row's value on the schematic at tt_27 from make figures, where the row has one
# the names of the [[bench]] tables of the configuration files
proc datasheet::benches {paths} {
    set names {}
    foreach path $paths {
        set table ""
        foreach line [split [slurp $path configuration] \n] {
            if {[regexp {^\s*\[\[?(\w+)\]\]?\s*$} $line - table]} {
                continue
            }
            if {$table eq "bench" && [regexp {^\s*name\s*=\s*"([^"]+)"\s*$} $line - name]} {
                lappend names $name
            }
        }
    }
    return $names
}

# the benches that make figures runs on the schematic at tt_27
proc datasheet::schematic_benches {} {
    list op aux stb thd cmrr offset threein slew psrr noise rnet va
}

proc datasheet::schematic {figures spec} {
    if {[dict exists $spec at] || [dict exists $spec samples] ||
            [lindex [split [dict get $spec figure] .] 0] ni [schematic_benches]} {
        return "not run"
    }
    lassign [split [dict get $spec figure] .] bench name
    number [logged [file join $figures schematic $bench spec $bench tt_27 run.log] $name]
}

proc datasheet::stamp {path} {
    set stamp [dict create]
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

proc datasheet::design {path} {
    set design [kutro::read_design $path]
    foreach key {r1 r2 drop vdd points} {
        if {![dict exists $design $key]} {
            error "$path has no $key"
        }
    }
    return $design
}

# the outline of the committed LEF, width and height in um
proc datasheet::outline {path} {
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [slurp $path LEF] - width height]} {
        error "$path has no SIZE"
    }
    list $width $height
}

proc datasheet::write {options} {
    variable corners
    dict with options {}
    set values [values [file join $run spec values.csv]]
    set report [json::json2dict [slurp [file join $run report.json] "sign-off report"]]
    set specs [specs $config]
    set stamp [stamp $stamp_path]
    set design [design $dictionary]
    set pending [string trim [slurp $pending_path "pending list"]]
    set pictures [file join $out datasheet]
    set work [file join $work_dir plots]
    set run_name "the sign-off run of commit [dict get $stamp commit] on [dict get $stamp date]"

    # a row whose bench the configuration does not have yet is listed as not built;
    # any other row must have its values
    set benches [benches $config]
    set unbuilt {}
    set specs [lmap spec $specs {
        if {[lindex [split [dict get $spec figure] .] 0] ni $benches} {
            lappend unbuilt $spec
            continue
        }
        set spec
    }]
    foreach spec $specs {
        if {![dict exists $values [dict get $spec name]]} {
            error "[file join $run spec values.csv] has no value of the row [dict get $spec name]"
        }
    }
    set figures [dict get $report figures]
    foreach key {kc_amp.area_um2 kc_amp_core.area_um2 kc_amp_rnet.area_um2} {
        if {![dict exists $figures $key]} {
            error "the sign-off report has no figure $key"
        }
    }

    set text {}
    lappend text "# kc_amp datasheet" ""
    lappend text "This datasheet is generated by tools/datasheet.tcl (`make datasheet`) from the last `signoff run signoff/kc_amp.toml` and the runs of `make figures`, and must not be edited; `make check-datasheet` fails when it differs from one made from the run just done."
    lappend text ""
    lappend text "Figures: signoff [dict get $report version], $run_name, verdict SIGNOFF [dict get $report verdict]."
    lappend text ""

    set r1 [expr {[dict get $design r1] / 1e3}]
    set r2 [expr {[dict get $design r2] / 1e3}]
    lappend text "## Description" ""
    lappend text "kc_amp is a fully differential class-AB amplifier with current-mode level shifting, after the level-shifting paper (Section 2), for a single 1.5 V supply on the thick-oxide devices of IHP SG13G2. It holds its feedback network, so it is a closed-loop amplifier of gain R2/R1 = [number [expr {$r2 / $r1}]] that drives 10 pF per output, and needs no output common-mode feedback."
    lappend text ""
    lappend text "In words, the block diagram is as follows. The inputs reach the main amplifier's inputs Z and Z' through R1 ([number $r1] kOhm), and each output returns to the opposite Z through R2 ([number $r2] kOhm). An auxiliary amplifier holds node Q, sensed from both inputs through 20 R1 and from vcm through 10 R2, at VDDP, [number [dict get $design drop]] V below vdd, and feeds a current ICM into Z and Z' from the ten-unit outputs of a 1:1:10:10 PMOS array. This lifts the main amplifier's inputs to about VDDP whatever the input common mode. The main amplifier is a two-stage Miller amplifier: an NMOS input pair with PMOS loads held by a resistive common-mode divider, free class-AB outputs (the PMOS driven from X, the NMOS from X through Cbat), and Rc in series with Cc from each output to X. A balance loop holds a replica of 10 R2 to vcm at VDDP and sinks ten times its current at each output, so the output common mode follows vcm. VDDP is made inside from the bias current across an rppd resistor."
    lappend text ""

    set points [dict get $design points]
    lappend text "## Pins" ""
    lappend text "| pin | direction | voltage | function |" "|---|---|---|---|"
    lappend text "| inp, inn | input | vdd/2 in every row | signal inputs, each through R1 to the main amplifier; outp follows inp |"
    lappend text "| outp, outn | output | each between about [format %.2f [dict get $points nout_vdsat]] V and vdd - [format %.2f [dict get $points pout_vdsat]] V (the output devices' saturation voltages in the sizing) | outputs, 10 pF each in every row |"
    lappend text "| vcm | input | vdd/2, and 0.65 V and 0.85 V in vocm_err_vcm_mv | output common-mode reference |"
    lappend text "| ibias | input | about [format %.2f [dict get $points bias_vgs]] V (the bias diode's gate) | 5 uA sunk by the block |"
    lappend text "| trim_sign, trim0 to trim5 | input | 0 V (every pin low, the middle code) in every row but those of the offset trim | the offset trim's code: trim_sign low moves the offset down, high up, by the magnitude trim5 to trim0 in steps |"
    lappend text "| vdd | supply | 1.5 V, and 1.2 V in the rows named 1v2 | supply |"
    lappend text "| vss | ground | 0 V | ground and substrate |"
    lappend text ""

    lappend text "## Operating conditions" ""
    lappend text "| condition | value |" "|---|---|"
    lappend text "| supply | 1.5 V at every corner |"
    lappend text "| temperature | 0, 27 and 100 C |"
    lappend text "| process | tt, ss, ff, sf and fs, with resistors and capacitors typical at tt, worst at ss, best at ff, and resistors worst and capacitors best at sf (the reverse at fs) |"
    lappend text "| bias | 5 uA into ibias from an ideal source |"
    lappend text "| load | 10 pF from each output to ground |"
    lappend text "| netlist | Magic's extraction of the drawn layout with wiring capacitance, no wire resistance |"
    lappend text ""

    # rows by kind
    set binding {}
    set stretch {}
    set sampled {}
    foreach spec $specs {
        if {[dict exists $spec samples]} {
            lappend sampled $spec
        } elseif {[dict exists $spec stretch] && [dict get $spec stretch]} {
            lappend stretch $spec
        } else {
            lappend binding $spec
        }
    }
    set header [list "| row | limit | least (where) | tt_27 | greatest (where) | schematic, tt_27 | unit |" "|---|---|---|---|---|---|---|"]

    lappend text "## Performance" ""
    lappend text "cmrr_db, threein_cm_db, psrr_vdd_db and psrr_vss_db are read without mismatch and measure only the layout's own imbalance. With mismatch the rejection is far lower: CMRR falls to the cmrr_mc_db figure below, and on some samples at tt_27 the common-mode-only case of the three-input test falls below 60 dB and PSRR from vdd below 50 dB, neither of which is a sign-off row." ""
    lappend text "Every binding row holds at each corner it names (all 15 unless the row's own table says otherwise) on the extracted netlist. The schematic column is the same bench on the schematic at tt_27 with its default conditions, from `make figures`; rows with conditions of their own or with mismatch have none there."
    lappend text ""
    lappend text {*}$header
    foreach spec $binding {
        lappend text [row_line $spec [dict get $values [dict get $spec name]] [schematic $figures_dir $spec]]
    }
    lappend text ""
    lappend text "| row | what it holds |" "|---|---|"
    foreach spec $binding {
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set where [expr {[dict exists $spec corners] && [llength [dict get $spec corners]] < 15 ? " (at [join [dict get $spec corners] {, }] only)" : ""}]
        lappend text "| [dict get $spec name] | $about$where |"
    }
    lappend text ""

    lappend text "## Monte Carlo rows" ""
    lappend text "Each sample draws the kit's mismatch with a fixed seed. The values are the statistic's bounds at each corner, mean less and plus three sigma."
    lappend text ""
    lappend text "| row | samples | statistic | corners | limit | least (where) | greatest (where) | kind | status |" "|---|---|---|---|---|---|---|---|---|"
    foreach spec $sampled {
        set pairs [dict get $values [dict get $spec name]]
        lassign [extremes $pairs] least least_where greatest greatest_where
        set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "every sample"}]
        set rowcorners [expr {[dict exists $spec corners] ? [llength [dict get $spec corners]] : 15}]
        set kind [expr {[dict exists $spec stretch] && [dict get $spec stretch] ? "stretch" : "binding"}]
        lappend text "| [dict get $spec name] | [dict get $spec samples] | $statistic | $rowcorners | [limit $spec] [dict get $spec unit] | [number $least] ([place $least_where]) | [number $greatest] ([place $greatest_where]) | $kind | [status $spec $pairs] |"
    }
    lappend text ""

    lappend text "## Stretch rows" ""
    lappend text "Stretch rows are measured and gate nothing."
    lappend text ""
    lappend text "| row | limit | least (where) | tt_27 | greatest (where) | schematic, tt_27 | unit | status |" "|---|---|---|---|---|---|---|---|"
    foreach spec $stretch {
        set pairs [dict get $values [dict get $spec name]]
        lappend text "[row_line $spec $pairs [schematic $figures_dir $spec]] [status $spec $pairs] |"
    }
    lappend text ""

    lassign [outline $lef] width height
    lappend text "## Area" ""
    lappend text "| cell | outline (um) | area (um2) |" "|---|---|---|"
    lappend text "| kc_amp | [number $width] x [number $height] | [number [dict get $figures kc_amp.area_um2]] |"
    lappend text "| kc_amp_core | | [number [dict get $figures kc_amp_core.area_um2]] |"
    lappend text "| kc_amp_rnet | | [number [dict get $figures kc_amp_rnet.area_um2]] |"
    lappend text ""
    lappend text "The outline is the committed LEF's (lef/kc_amp.lef), and the areas are those of the sign-off run."
    lappend text ""

    # figures of merit at every corner, and the papers' recomputed
    lappend text "## Figures of merit" ""
    lappend text "FOMSS = GBW CL / P (MHz pF / uW) and FOMLS = SR CL / P (V/us pF / uW), for comparison only and never as limits. kc_amp's come from the rows gbw_mhz, slew_v_us and iq_ua of the sign-off run, with CL of 10 pF and P = 1.5 V times the supply current. The papers' are recomputed by tools/fom.tcl from the figures their tables print."
    lappend text ""
    lappend text "| corner | GBW (MHz) | SR (V/us) | P (uW) | FOMSS | FOMLS |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        set found {}
        foreach row {gbw_mhz slew_v_us iq_ua} {
            set value ""
            foreach pair [dict get $values $row] {
                if {[lindex $pair 0] eq $corner} {
                    set value [lindex $pair 1]
                }
            }
            if {$value eq ""} {
                error "the run has no $row at $corner"
            }
            lappend found $value
        }
        lassign $found gbw slew current
        set power [expr {1.5 * $current}]
        lassign [fom::merit $gbw $slew 10 $power] ss ls
        lappend text "| $corner | [number $gbw] | [number $slew] | [number $power] | [number $ss] | [number $ls] |"
    }
    lappend text ""
    lappend text "The level-shifting paper (Tables 2 and 3, 180 nm, +-0.3 V, 10 pF). Its Pdiss is its total current times 0.3 V, half the 0.6 V between its rails (82.7 uA at +-0.3 V is 49.6 uW against the 24.8 uW printed), so the figures are given with both powers."
    lappend text ""
    lappend text "| where | Pdiss printed (uW) | FOMSS printed | FOMLS printed | FOMSS | FOMLS | P at 0.6 V (uW) | FOMSS at 0.6 V | FOMLS at 0.6 V |" "|---|---|---|---|---|---|---|---|---|"
    foreach row [fom::level_shifting_rows] {
        lassign $row where power fomss fomls ss ls full full_ss full_ls
        lappend text "| $where | [number $power] | $fomss | $fomls | [number $ss] | [number $ls] | [number $full] | [number $full_ss] | [number $full_ls] |"
    }
    lappend text ""
    lappend text "The DTMOS paper (Table 1), with the lesser slew rate where both are printed."
    lappend text ""
    lappend text "| column | CL (pF) | power (uW) | FOMSS | FOMLS |" "|---|---|---|---|---|"
    foreach row [fom::dtmos_rows] {
        lassign $row column cl power ss ls
        lappend text "| $column | $cl | $power | [number $ss] | [number $ls] |"
    }
    lappend text ""

    # plots from the benches' data
    set pm [dict get $values pm_deg]
    set least_corner [lindex [extremes $pm] 1]
    lappend text "## Plots" ""
    lappend text "Each plot is drawn by ngspice's gnuplot command from data of $run_name, rounded to four digits."
    lappend text ""
    set shown [list tt_27]
    if {$least_corner ne "tt_27"} {
        lappend shown $least_corner
    }
    foreach corner $shown {
        set columns [columns [file join $run spec stb $corner datasheet_loop.txt] {frequency magnitude_db phase_deg}]
        plot $work $pictures loop_$corner {frequency magnitude phase} $columns \
            "magnitude phase xlog xlabel 'frequency (Hz)' ylabel 'magnitude (dB), phase (deg)' title 'differential loop gain at unity feedback, $corner'"
        set note [expr {$corner eq "tt_27" ? "" : ", the corner of least phase margin"}]
        lappend text "!\[loop gain at $corner\](datasheet/loop_$corner.png)" ""
        lappend text "Differential loop gain at unity feedback at $corner$note, from the stb bench of $run_name." ""
    }

    set log [file join $run spec thd tt_27 run.log]
    set fundamental [expr {hypot([logged $log a1], [logged $log b1])}]
    set frequencies {}
    set levels {}
    for {set harmonic 1} {$harmonic <= 9} {incr harmonic} {
        lappend frequencies [expr {$harmonic * 1e4}]
        lappend levels [expr {20 * log10(hypot([logged $log a$harmonic], [logged $log b$harmonic]) / $fundamental)}]
    }
    plot $work $pictures spectrum {frequency level} [list $frequencies $levels] \
        "level pointplot xlimit 0 100e3 ylimit -170 10 xlabel 'frequency (Hz)' ylabel 'level (dBc)' title 'output spectrum at 1.5 Vpp and 10 kHz, tt_27'"
    lappend text "!\[output spectrum\](datasheet/spectrum.png)" ""
    lappend text "Harmonics 1 to 9 of the differential output of the thd bench at tt_27, over the second period, relative to the fundamental, from $run_name." ""

    set samples [glob -nocomplain -directory [file join $run spec offset] tt_27_sample_*]
    set offsets [lmap folder [lsort -dictionary $samples] {logged [file join $folder run.log] vos_mv}]
    set wanted [dict get [lindex [lmap spec $sampled {expr {[dict get $spec name] eq "offset_mv" ? $spec : [continue]}}] 0] samples]
    if {[llength $offsets] != $wanted} {
        error "the run holds [llength $offsets] offset samples at tt_27, not $wanted"
    }
    lassign [histogram $offsets 0.5] centres counts
    plot $work $pictures offset {offset samples} [list $centres $counts] \
        "samples combplot xlabel 'input offset (mV)' ylabel 'samples in 0.5 mV' title '[llength $offsets] Monte Carlo samples, tt_27'"
    lappend text "!\[offset histogram\](datasheet/offset.png)" ""
    lappend text "Input offset of the [llength $offsets] Monte Carlo samples of the offset bench at tt_27, in bins of 0.5 mV, from $run_name." ""

    set columns [columns [file join $run spec slew tt_27 datasheet_pulse.txt] {time input out}]
    plot $work $pictures pulse {time input output} $columns \
        "input output xlabel 'time (s)' ylabel 'differential voltage (V)' title 'pulse at gain 1 with the slew bench network, tt_27'"
    lappend text "!\[slew pulse\](datasheet/pulse.png)" ""
    lappend text "Differential input and output of the slew bench at tt_27, at closed-loop gain 1 with the bench's network, from $run_name." ""

    lappend text "!\[layout of kc_amp\](kc_amp.png)" ""
    lappend text "Layout of kc_amp, drawn by Magic's `plot pnm` from the build of the same commit (`make picture`)." ""

    lappend text "## Not simulated" ""
    lappend text "The following were not simulated, so nothing here states them:"
    lappend text ""
    lappend text "- supplies other than 1.5 V and 1.2 V, and the crossings of slow transistors with fast passives and the reverse (the crossings study, pending)"
    lappend text "- temperatures below 0 C or above 100 C"
    lappend text "- supply ramps, start-up and power-down"
    lappend text "- ESD, latch-up and ageing"
    lappend text "- noise other than the density at 1 MHz"
    lappend text "- wire resistance in the sign-off's extraction, which holds wiring capacitance only"
    lappend text "- mismatch at corners other than those the Monte Carlo rows name"
    lappend text "- input common modes other than vdd/2, and loads other than 10 pF"
    lappend text "- the behavioural model away from tt_27, where its rows are stretch rows"
    foreach spec $unbuilt {
        lappend text "- [dict get $spec name]: [dict get $spec about], whose bench [lindex [split [dict get $spec figure] .] 0] is not built yet"
    }
    lappend text ""
    lappend text "## Pending" ""
    lappend text "Every row of signoff/pending at the time of generation:"
    lappend text ""
    foreach line [split $pending \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line - key reason]} {
            lappend text "- `$key`: $reason"
        }
    }

    file mkdir $out
    set channel [open [file join $out kc_amp-datasheet.md] w]
    puts $channel [join $text \n]
    close $channel
}

# the committed datasheet and its plots against those just made: a list of differences;
# the run's commit and date may differ
# two lines of the datasheet agree when their words are the same but for numbers
# within 0.1 % of each other: a figure printed to four digits that is the small
# difference of two large ones (va_gain_err_pct, 0.04511 % in one run and 0.0451 %
# in CI of commit e361c2e) moves in its fourth digit from run to run
proc datasheet::same_line {a b} {
    if {$a eq $b} {
        return 1
    }
    set words_a [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^-+0-9.]+|[-+.]} $a]
    set words_b [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^-+0-9.]+|[-+.]} $b]
    if {[llength $words_a] != [llength $words_b]} {
        return 0
    }
    foreach x $words_a y $words_b {
        if {$x eq $y} {
            continue
        }
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            return 0
        }
        if {abs($x - $y) > 1e-3 * max(abs($x), abs($y))} {
            return 0
        }
    }
    return 1
}

proc datasheet::compare {committed built} {
    set found {}
    set stamp {commit \S+ on \d{4}-\d{2}-\d{2}}
    set old [regsub -all $stamp [slurp [file join $committed kc_amp-datasheet.md] "committed datasheet"] {commit - on -}]
    set new [regsub -all $stamp [slurp [file join $built kc_amp-datasheet.md] "datasheet just made"] {commit - on -}]
    if {$old ne $new} {
        set old_lines [split $old \n]
        set new_lines [split $new \n]
        for {set i 0} {$i < max([llength $old_lines], [llength $new_lines])} {incr i} {
            if {![same_line [lindex $old_lines $i] [lindex $new_lines $i]]} {
                lappend found "line [expr {$i + 1}] was: [lindex $old_lines $i]" "line [expr {$i + 1}] is now: [lindex $new_lines $i]"
                break
            }
        }
    }
    foreach picture [regexp -all -inline {datasheet/\w+\.png} $new] {
        set a [file join $committed $picture]
        set b [file join $built $picture]
        if {![file exists $a]} {
            lappend found "$a is not committed"
        } elseif {[slurp_binary $a] ne [slurp_binary $b]} {
            lappend found "$picture differs from the one just made"
        }
    }
    return $found
}

proc datasheet::slurp_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set defaults [dict create \
        -run [file join $root build signoff kc_amp] \
        -figures [file join $root build figures] \
        -out [file join $root docs] \
        -stamp [file join $root build log kc_amp.run] \
        -work [file join $root build datasheet] \
        -against ""]
    if {[llength $argv] % 2} {
        puts stderr "datasheet: options come as -name value pairs: [dict keys $defaults]"
        exit 1
    }
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            puts stderr "datasheet: unknown option $name; known: [dict keys $defaults]"
            exit 1
        }
        dict set defaults $name $value
    }
    set options [dict create run [dict get $defaults -run] figures_dir [dict get $defaults -figures] \
        out [dict get $defaults -out] stamp_path [dict get $defaults -stamp] work_dir [dict get $defaults -work] \
        config [list [file join $root signoff kc_amp.limits.toml] [file join $root signoff kc_amp.trim.limits.toml] [file join $root signoff kc_amp.toml]] \
        pending_path [file join $root signoff pending] dictionary [file join $root build sizing kc_amp.dict] \
        lef [file join $root lef kc_amp.lef]]
    if {[catch {datasheet::write $options} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    set against [dict get $defaults -against]
    if {$against ne ""} {
        if {[catch {datasheet::compare $against [dict get $defaults -out]} found]} {
            puts stderr "datasheet: $found"
            exit 1
        }
        if {[llength $found]} {
            puts "datasheet: [file join $against kc_amp-datasheet.md] differs from the one made from the last sign-off run; run make datasheet after make signoff"
            puts [join $found \n]
            exit 1
        }
        puts "datasheet: [file join $against kc_amp-datasheet.md] and its plots match the last sign-off run"
    }
}
