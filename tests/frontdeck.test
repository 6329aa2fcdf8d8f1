package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $root lib]
package require kutro
source [file join $root tools frontdeck.tcl]

set tool [file join $root tools frontdeck.tcl]

# a bench rewritten for kc_front into the scratch folder
proc rewritten {kind bench name} {
    global root
    set path [file join [scratch $name] $bench.sp]
    spit $path [frontdeck::rewrite $kind [slurp [file join $root benches $bench.sp]]]
    return $path
}

# stand-in cells of kc_front: the amplifier's stand-in, a reference stand-in and
# kc_front's own instance lines from lib/front.tcl
proc front_cells {amp bias name} {
    global cases
    set path [file join [scratch $name] cells.sp]
    spit $path "[slurp [file join $cases $amp]]\n[slurp [file join $cases $bias]]\n[kutro::front_subckt [dict create outputs 4] [dict create offset_trim 1]]\n"
    return $path
}

# op: the stand-in of tests/bench_op.test (R1 20k, R2 200k, 5k over 10k in the core)
# through kc_front; the supply current is the core's divider and the reference's out1
proc op_by_hand {iref} {
    dict create \
        iq_ua [expr {(1.5 / 15e3 + $iref) * 1e6}] \
        vocm_err_mv 40.0 \
        vddp_v 1.0 \
        icm_ua [expr {((1.15 - 0.75) / 20e3 + (1.15 - (0.75 - 0.06)) / 200e3) * 1e6}]
}

proc op_mismatches {figures wanted} {
    set found {}
    dict for {name value} $wanted {
        set printed [figure $figures $name]
        if {abs($printed - $value) > 0.01} {
            lappend found "$name = $printed, expected $value"
        }
    }
    return $found
}

test frontdeck-op-5 {op through kc_front on a 5 uA reference reads the hand figures of kc_amp's op case: iq 105 uA} -body {
    set deck [rewritten whole op front_op5]
    set figures [run_deck $deck [front_cells op_above.sp front_bias5.sp front_op5_cells] [scratch front_op5_run]]
    op_mismatches $figures [op_by_hand 5e-6]
} -result {}

test frontdeck-op-7 {on a 7 uA reference iq reads 107 uA: the reference feeds ibias and the ideal 5 uA is gone} -body {
    set deck [rewritten whole op front_op7]
    set figures [run_deck $deck [front_cells op_above.sp front_bias7.sp front_op7_cells] [scratch front_op7_run]]
    op_mismatches $figures [op_by_hand 7e-6]
} -result {}

test frontdeck-op-same {the rewritten op and kc_amp's op agree on the same stand-in at 5 uA} -body {
    set deck [rewritten whole op front_op_same]
    set front [run_deck $deck [front_cells op_above.sp front_bias5.sp front_op_same_cells] [scratch front_op_same_run]]
    set amp [run_deck [file join $root benches op.sp] [file join $cases op_above.sp] [scratch front_op_amp_run]]
    lmap name {iq_ua vocm_err_mv vddp_v icm_ua} {
        expr {abs([figure $front $name] - [figure $amp $name]) < 1e-6 ? [continue] : $name}
    }
} -result {}

# stb: a core whose first stage's gain follows the current into ibias, so 7 uA
# reads 20 log10(7 / 5) = 2.92 dB more gain than 5 uA, and 5 uA reads what kc_amp's
# stb reads with the ideal source
proc stb_cells {bias name} {
    global cases
    set path [file join [scratch $name] cells.sp]
    spit $path "[slurp [file join $cases front_core.sp]]\n[slurp [file join $cases $bias]]\n"
    return $path
}

test frontdeck-stb-same {the rewritten stb on a 5 uA reference reads kc_amp's stb on the ideal 5 uA} -body {
    set folder [scratch front_stb5_run]
    set front [run_deck [rewritten core stb front_stb5] [stb_cells front_bias5.sp front_stb5_cells] $folder]
    set amp [run_deck [file join $root benches stb.sp] [stb_cells front_bias5.sp front_stb_amp_cells] [scratch front_stb_amp_run]]
    lmap name {gain_db gain_unloaded_db pm_deg gbw_mhz} {
        expr {abs([figure $front $name] - [figure $amp $name]) < 1e-4 ? [continue] : "$name [figure $front $name] [figure $amp $name]"}
    }
} -result {}

test frontdeck-stb-7 {on a 7 uA reference the loop gain reads 2.92 dB more} -body {
    set five [run_deck [rewritten core stb front_stb_a] [stb_cells front_bias5.sp front_stb_a_cells] [scratch front_stb_a_run]]
    set seven [run_deck [rewritten core stb front_stb_b] [stb_cells front_bias7.sp front_stb_b_cells] [scratch front_stb_b_run]]
    format %.2f [expr {[figure $seven gain_unloaded_db] - [figure $five gain_unloaded_db]}]
} -result 2.92

test frontdeck-core-benches {aux and slew rewrite as the core kind, thd as the whole} -body {
    list [regexp -line {^xbias ibias out2 out3 out4 vdd vss kc_bias$} [slurp [rewritten core aux front_aux]]] \
        [regexp -line {^xbias ibias out2 out3 out4 vdd vss kc_bias$} [slurp [rewritten core slew front_slew]]] \
        [regexp -line {^xdut inp inn outp outn vcm out2 out3 out4 vdd vss trim trim trim trim trim trim trim kc_front$} [slurp [rewritten whole thd front_thd]]]
} -result {1 1 1}

test frontdeck-loops {the loops kind keeps aux's two loop gains and drops its common-mode step} -body {
    set text [slurp [rewritten loops aux front_loops]]
    list [regexp -line {^xbias ibias out2 out3 out4 vdd vss kc_bias$} $text] \
        [llength [regexp -all -inline -line {^ac dec} $text]] [regexp -line {^tran} $text] \
        [regexp {q_step_mv|common-mode step at} $text] [regexp -line {^meas ac pm_deg find balance_margin} $text] \
        [lindex [split [string trim $text] \n] end-1]
} -result {1 4 0 0 1 .endc}

test frontdeck-loops-none {a deck with no transient fails the loops kind} -body {
    frontdeck::rewrite loops [slurp [file join $root benches stb.sp]]
} -returnCodes error -result {frontdeck: the deck has 0 lines of a transient analysis, not one}

# broken inputs
set op [slurp [file join $root benches op.sp]]
set stb [slurp [file join $root benches stb.sp]]

test frontdeck-no-source {a deck without the ideal ibias source fails} -body {
    frontdeck::rewrite whole [string map {{ibias vdd ibias 5u} {ibias vdd ibias 6u}} $op]
} -returnCodes error -result {frontdeck: the deck has 0 lines of the ideal source ibias vdd ibias 5u, not one}

test frontdeck-two-sources {a deck with two ideal ibias sources fails} -body {
    frontdeck::rewrite core [string map {{ibias vdd ibias 5u} "ibias vdd ibias 5u\nibias vdd ibias 5u"} $stb]
} -returnCodes error -result {frontdeck: the deck has 2 lines of the ideal source ibias vdd ibias 5u, not one}

test frontdeck-no-instance {a whole deck without kc_amp fails} -body {
    frontdeck::rewrite whole [string map {{trim kc_amp} {trim kc_other}} $op]
} -returnCodes error -result {frontdeck: the deck has 0 lines of an instance xdut of kc_amp, not one}

test frontdeck-nets {a kc_amp on other nets fails} -body {
    frontdeck::rewrite whole [string map {{vcm ibias vdd vss trim} {vcm vdd ibias vss trim}} $op]
} -returnCodes error -result {frontdeck: xdut's nets are inp inn outp outn vcm vdd ibias vss trim trim trim trim trim trim trim, not inp inn outp outn vcm ibias vdd vss and the trim pins}

test frontdeck-core-pin {a core whose ibias pin is on another net fails} -body {
    frontdeck::rewrite core [string map {{pb pb ibias vdd vss} {pb pb other vdd vss}} $stb]
} -returnCodes error -result {frontdeck: xcore's ibias pin is on other, not on ibias}

test frontdeck-core-none {a core deck given to the whole kind fails} -body {
    frontdeck::rewrite whole $stb
} -returnCodes error -result {frontdeck: the deck has 0 lines of an instance xdut of kc_amp, not one}

test frontdeck-kind {an unknown kind fails} -body {
    frontdeck::rewrite half $op
} -returnCodes error -result {frontdeck: kind half is neither whole, core nor loops}

test frontdeck-empty {an empty deck fails} -body {
    frontdeck::rewrite whole ""
} -returnCodes error -result {frontdeck: the deck has no title line}

test frontdeck-missing-file {the command on a missing deck exits 1 and writes nothing} -body {
    set out [file join [scratch front_missing] op.sp]
    set rc [catch {exec tclsh $tool whole [file join [scratch front_missing] none.sp] $out 2>@1} output]
    list $rc [file exists $out] [string match "*none.sp: *no such file*" $output]
} -result {1 0 1}

# lib/front.tcl's instance lines and their reader
test front-subckt {kc_front places the reference and the amplifier, joined by ibias} -body {
    kutro::front_subckt [dict create outputs 4]
} -result ".subckt kc_front inp inn outp outn vcm out2 out3 out4 vdd vss\nxbias ibias out2 out3 out4 vdd vss kc_bias\nxamp inp inn outp outn vcm ibias vdd vss kc_amp\n.ends kc_front"

test front-subckt-trim {with the amplifier's offset trim the trim pins follow vss on kc_front and on the amplifier} -body {
    kutro::front_subckt [dict create outputs 4] [dict create offset_trim 1]
} -result ".subckt kc_front inp inn outp outn vcm out2 out3 out4 vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5\nxbias ibias out2 out3 out4 vdd vss kc_bias\nxamp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5 kc_amp\n.ends kc_front"

test front-subckt-outputs {a reference with two outputs fails} -body {
    kutro::front_subckt [dict create outputs 2]
} -returnCodes error -result {kutro::front: kc_bias has the outputs out1 out2, and kc_front takes out1 to out4}

test front-instances {the reader gives each cell's nets} -body {
    set path [file join [scratch front_instances] kc_front.spice]
    spit $path "* a schematic\n[kutro::front_subckt [dict create outputs 4]]\n"
    kutro::front_instances $path
} -result {kc_bias {ibias out2 out3 out4 vdd vss} kc_amp {inp inn outp outn vcm ibias vdd vss}}

test front-instances-ports {a kc_front with other ports fails} -body {
    set path [file join [scratch front_ports] kc_front.spice]
    spit $path [string map [list "vdd vss\nxbias" "vss vdd\nxbias"] "[kutro::front_subckt [dict create outputs 4]]\n"]
    kutro::front_instances $path
} -returnCodes error -match glob -result {kutro::front: kc_front in * has the ports inp inn outp outn vcm out2 out3 out4 vss vdd, not *}

test front-instances-missing {a kc_front without the amplifier fails} -body {
    set path [file join [scratch front_noamp] kc_front.spice]
    spit $path [regsub -line {^xamp .*$} [kutro::front_subckt [dict create outputs 4]] {}]
    kutro::front_instances $path
} -returnCodes error -match glob -result {kutro::front: kc_front in * places no kc_amp}

test front-instances-none {a schematic with no kc_front fails} -body {
    set path [file join [scratch front_none] kc_front.spice]
    spit $path "* nothing\n"
    kutro::front_instances $path
} -returnCodes error -match glob -result {kutro::front: * has no subcircuit kc_front}

cleanupTests
