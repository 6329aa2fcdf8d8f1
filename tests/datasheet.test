package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools datasheet.tcl]

# by hand: 16.1 MHz x 10 pF / 24.8 uW = 6.492 and 8.4 x 10 / 24.8 = 3.387; at the
# full 0.6 V, 82.7 uA gives 49.62 uW, so 3.245 and 1.693
test fom-level-shifting-hand {the paper's tt 27 C corner by hand, with both powers} -body {
    lassign [lindex [fom::level_shifting_rows] 1] where power fomss fomls ss ls full full_ss full_ls
    list $where $fomss $fomls [format %.3f $ss] [format %.3f $ls] [format %.2f $full] [format %.3f $full_ss] [format %.3f $full_ls]
} -result {{Table 3, tt 27 C} 6.49 3.39 6.492 3.387 49.62 3.245 1.693}

# by hand: 59.12 MHz x 2 pF / 97 uW = 1.219, and the lesser slew rate 44.5 V/us gives 0.9175
test fom-dtmos-hand {the DTMOS paper's proposed column by hand} -body {
    lassign [lindex [fom::dtmos_rows] 0] column cl power ss ls
    list $column $cl $power [format %.3f $ss] [format %.4f $ls]
} -result {proposed 2 97 1.219 0.9175}

# the paper prints GBW to 0.1 MHz and Pdiss to 0.1 uW, about 0.5 % at most together;
# at tt 0 C its FOMSS of 6.52 stands 0.2 % below 16.4 x 10 / 25.1 = 6.534
test fom-printed {every recomputed figure of the level-shifting paper lies within 1 % of its print} -body {
    lmap row [fom::level_shifting_rows] {
        lassign $row where power fomss fomls ss ls
        expr {abs($ss / $fomss - 1) < 0.01 && abs($ls / $fomls - 1) < 0.01 ? [continue] : $where}
    }
} -result {}

test fom-slew-lesser {the lesser slew rate in either order, and the one printed alone} -body {
    list [fom::slew 3 2] [fom::slew 2 3] [fom::slew 4 ""]
} -result {2 2 4}

test fom-no-power {no power gives no figure} -body {
    fom::merit 1 1 10 0
} -returnCodes error -result {a power of 0 uW or a load of 10 pF gives no figure of merit}

test datasheet-extremes-orders {least and greatest with their corners, in either order} -body {
    list [datasheet::extremes {{a 1} {b 3} {c 2}}] [datasheet::extremes {{c 2} {b 3} {a 1}}]
} -result {{1 a 3 b} {1 a 3 b}}

test datasheet-extremes-none {no values fails} -body {
    datasheet::extremes {}
} -returnCodes error -result {no values}

test datasheet-status {a value just past a bound misses, just inside meets} -body {
    set spec {name r min -10 max 10}
    list [datasheet::status $spec {{a 9.99} {b -9.99}}] [datasheet::status $spec {{a 9.99} {b -10.01}}] \
        [datasheet::status $spec {{a 10.01} {b 0}}] [datasheet::status {name r} {{a 5}}]
} -result {met missed missed measured}

# by hand: floor(-0.3 / 0.5) = -1 and floor(0.6 / 0.5) = 1, with an empty bin each side
test datasheet-histogram-hand {four offsets in bins of 0.5 mV} -body {
    datasheet::histogram {0.1 0.2 0.6 -0.3} 0.5
} -result {{-0.75 -0.25 0.25 0.75 1.25} {0 1 2 1 0}}

proc values_file {name text} {
    set path [file join [scratch datasheet_$name] values.csv]
    spit $path $text
    return $path
}

test datasheet-values {rows with their corners and values} -body {
    datasheet::values [values_file good "row,where,value,unit,netlist\ngain_db,tt_27,59.7,dB,layout\noffset_mv,\"tt_27, 3sigma of 40 samples\",-3.3,mV,layout\n"]
} -result {gain_db {{tt_27 59.7}} offset_mv {{{tt_27, 3sigma of 40 samples} -3.3}}}

test datasheet-values-missing {a missing table fails} -body {
    datasheet::values [file join [scratch datasheet_none] values.csv]
} -returnCodes error -match glob -result {no table of values at *}

test datasheet-values-header {an unknown header fails} -body {
    datasheet::values [values_file header "row,corner,value\ngain_db,tt_27,59.7\n"]
} -returnCodes error -match glob -result {* has an unknown header: row,corner,value}

test datasheet-values-garbled {a value that is no number fails} -body {
    datasheet::values [values_file garbled "row,where,value,unit,netlist\ngain_db,tt_27,5x,dB,layout\n"]
} -returnCodes error -match glob -result {* gives gain_db at tt_27 the value 5x}

proc toml_file {name text} {
    set path [file join [scratch datasheet_toml_$name] config.toml]
    spit $path $text
    return $path
}

test datasheet-specs {the spec tables and their value forms} -body {
    set specs [datasheet::specs [toml_file good [join {
        {include = "x.toml"}
        {[[spec]]}
        {name = "gain_db"}
        {figure = "stb.gain_db"}
        {min = 40}
        {about = "a \"quoted\" word"}
        {[[bench]]}
        {name = "stb"}
        {[[spec]]}
        {name = "vocm"}
        {figure = "op.vocm_err_mv"}
        {stretch = true}
        {corners = ["tt_27", "ss_0"]}
        {at = {vcm = [0.65, 0.85]}}
    } \n]]]
    list [llength $specs] [dict get [lindex $specs 0] about] [dict get [lindex $specs 1] corners] \
        [dict get [lindex $specs 1] stretch] [dict get [lindex $specs 1] at]
} -result {2 {a "quoted" word} {tt_27 ss_0} 1 {vcm = [0.65, 0.85]}}

test datasheet-benches {the names of the bench tables only, across files} -body {
    set a [toml_file benches_a "\[\[bench\]\]\nname = \"op\"\ndeck = \"benches/op.sp\"\n\n\[\[spec\]\]\nname = \"iq_ua\"\nfigure = \"op.iq_ua\"\n"]
    set b [toml_file benches_b "\[library\]\ncells = \[\"x\"\]\n\n\[\[bench\]\]\nname = \"trimdac\"\npost = \"tclsh benches/trimdac.tcl\"\n\[\[cell\]\]\nname = \"kc_amp\"\n"]
    datasheet::benches [list $a $b]
} -result {op trimdac}

test datasheet-benches-missing {a missing configuration fails} -body {
    datasheet::benches [list [file join [scratch datasheet_benches_none] none.toml]]
} -returnCodes error -match glob -result {*}

test datasheet-specs-garbled {a line that is no key and value fails} -body {
    datasheet::specs [toml_file garbled "\[\[spec\]\]\nname = \"a\"\nfigure = stb.gain\n"]
} -returnCodes error -match glob -result {* line 3 is not a key and a value: figure = stb.gain}

test datasheet-specs-no-figure {a spec without its figure fails} -body {
    datasheet::specs [toml_file nofigure "\[\[spec\]\]\nname = \"a\"\n"]
} -returnCodes error -match glob -result {a \[\[spec\]\] table of * has no figure}

test datasheet-columns-header {bench data under other columns fails} -body {
    set path [file join [scratch datasheet_columns] data.txt]
    spit $path " frequency magnitude_db\n 1 2\n"
    datasheet::columns $path {frequency magnitude_db phase_deg}
} -returnCodes error -match glob -result {* has the columns frequency magnitude_db, not frequency magnitude_db phase_deg}

test datasheet-columns-garbled {bench data with a word that is no number fails} -body {
    set path [file join [scratch datasheet_columns_garbled] data.txt]
    spit $path " time out\n 1 2\n 2 x3\n"
    datasheet::columns $path {time out}
} -returnCodes error -match glob -result {* holds x3, which is not a number}

test datasheet-logged-missing {a log without the figure fails} -body {
    set path [file join [scratch datasheet_log] run.log]
    spit $path "vos_mv = 1.5\n"
    datasheet::logged $path gain_vv
} -returnCodes error -match glob -result {* prints no number for gain_vv}

test datasheet-stamp-missing {a record of the run without its commit fails} -body {
    set path [file join [scratch datasheet_stamp] kc_amp.run]
    spit $path "date 2026-12-25\n"
    datasheet::stamp $path
} -returnCodes error -match glob -result {* names no commit}

# two folders alike but for the run's commit and date, then a figure and a plot changed
test datasheet-same-line-near {a figure that moves by 0.02 % in its fourth digit agrees} -body {
    datasheet::same_line "| va_gain_err_pct | at most 10 | 0.04511 (tt_27) | 0.04391 | %" "| va_gain_err_pct | at most 10 | 0.0451 (tt_27) | 0.0439 | %"
} -result 1

test datasheet-same-line-past {a figure that moves by 0.11 % does not} -body {
    datasheet::same_line "| gain_db | 59.77 |" "| gain_db | 59.84 |"
} -result 0

test datasheet-same-line-inside {a figure that moves by 0.09 % agrees, in either order} -body {
    list [datasheet::same_line "| x | 100.0 |" "| x | 100.09 |"] [datasheet::same_line "| x | 100.09 |" "| x | 100.0 |"]
} -result {1 1}

test datasheet-same-line-words {a changed word does not agree, whatever the numbers} -body {
    list [datasheet::same_line "| pm_deg | 58.1 (ff_100) |" "| pm_deg | 58.1 (ff_0) |"] [datasheet::same_line "met" "missed"] [datasheet::same_line "| a | 1 |" "| a | 1 | 2 |"]
} -result {0 0 0}

test datasheet-compare {another run's commit passes, a figure changed by 0.17 % or a plot fails (a change of 0.017 %, which an exact comparison caught, agrees within 0.1 %: datasheet-same-line-near)} -body {
    set a [scratch datasheet_compare_a]
    set b [scratch datasheet_compare_b]
    foreach folder [list $a $b] commit {abc1234 def5678-dirty} date {2026-12-24 2026-12-25} {
        spit [file join $folder kc_amp-datasheet.md] "Figures: the run of commit $commit on $date.\n| gain | 59.77 |\n!\[x\](datasheet/loop.png)\n"
        spit [file join $folder datasheet loop.png] "picture"
    }
    set same [datasheet::compare $a $b]
    spit [file join $b kc_amp-datasheet.md] "Figures: the run of commit def5678 on 2026-12-26.\n| gain | 59.87 |\n!\[x\](datasheet/loop.png)\n"
    set figure [datasheet::compare $a $b]
    spit [file join $b kc_amp-datasheet.md] "Figures: the run of commit def5678 on 2026-12-26.\n| gain | 59.77 |\n!\[x\](datasheet/loop.png)\n"
    spit [file join $b datasheet loop.png] "another picture"
    list $same $figure [datasheet::compare $a $b]
} -result {{} {{line 2 was: | gain | 59.77 |} {line 2 is now: | gain | 59.87 |}} {{datasheet/loop.png differs from the one just made}}}

test datasheet-compare-missing-plot {a plot that the datasheet names and that is not committed fails} -body {
    set a [scratch datasheet_compare_none_a]
    set b [scratch datasheet_compare_none_b]
    foreach folder [list $a $b] {
        spit [file join $folder kc_amp-datasheet.md] "| gain | 59.77 |\n!\[x\](datasheet/pulse.png)\n"
    }
    spit [file join $b datasheet pulse.png] "picture"
    lmap line [datasheet::compare $a $b] {string range $line end-15 end}
} -result {{is not committed}}

cleanupTests
