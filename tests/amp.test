package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require kutro

set schematic [file join $root build spice kc_amp.spice]
set kit {sg13_hv_nmos 4 sg13_hv_pmos 4 rppd 3 cap_cmim 2}

# subcircuits of a netlist: name -> {ports lines}
proc subcircuits {text} {
    set found {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set found $name [list [lrange $words 2 end] {}]
            }
            .ends {
                set name ""
            }
            "" - "\\*" {}
            default {
                if {$name ne ""} {
                    dict set found $name [list [lindex [dict get $found $name] 0] [concat [lindex [dict get $found $name] 1] [list $words]]]
                }
            }
        }
    }
    return $found
}

proc design_copy {name text} {
    set path [file join [scratch design_$name] kc_amp.dict]
    spit $path $text
    return $path
}

test amp-ports {the three cells have the pins of the architecture and the loops' drive outputs} -body {
    set cells [subcircuits [slurp $schematic]]
    lmap name {kc_amp kc_amp_core kc_amp_rnet} {lindex [dict get $cells $name] 0}
} -result {{inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5} {zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5} {inp inn zp zn q outp outn vcm pb vss}}

test amp-instances {every instance names a subcircuit of the file or a kit device, with its port count} -body {
    set cells [subcircuits [slurp $schematic]]
    set bad {}
    dict for {name cell} $cells {
        foreach words [lindex $cell 1] {
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set nodes [lrange $words 1 end]
            set parameters [lsearch -all -inline $nodes *=*]
            set nodes [lsearch -all -inline -not $nodes *=*]
            set model [lindex $nodes end]
            set count [expr {[llength $nodes] - 1}]
            if {[dict exists $cells $model]} {
                set wanted [llength [lindex [dict get $cells $model] 0]]
            } elseif {[dict exists $kit $model]} {
                set wanted [dict get $kit $model]
            } else {
                lappend bad "$name [lindex $words 0] $model unknown"
                continue
            }
            if {$count != $wanted} {
                lappend bad "$name [lindex $words 0] $model has $count nodes, not $wanted"
            }
        }
    }
    return $bad
} -result {}

test amp-no-ideal {the amplifier's cells hold instances only, no ideal element} -body {
    set cells [subcircuits [slurp $schematic]]
    set bad {}
    dict for {name cell} $cells {
        foreach words [lindex $cell 1] {
            if {![string match -nocase x* [lindex $words 0]]} {
                lappend bad "$name [lindex $words 0]"
            }
        }
    }
    return $bad
} -result {}

test amp-loops-joined {the top cell joins each loop's drive output to its sense input} -body {
    set cells [subcircuits [slurp $schematic]]
    set core [lsearch -inline -index 0 [lindex [dict get $cells kc_amp] 1] xcore]
    set ports [lindex [dict get $cells kc_amp_core] 0]
    set nets [lrange $core 1 end-1]
    list [lindex $nets [lsearch $ports q]] [lindex $nets [lsearch $ports qd]] [lindex $nets [lsearch $ports pb]] [lindex $nets [lsearch $ports pbd]]
} -result {q q pb pb}

test amp-groups {each matched group is an instance of the subcircuit its primitive wrote} -body {
    set cells [subcircuits [slurp $schematic]]
    set design [kutro::read_design [file join $root build sizing kc_amp.dict]]
    set used {}
    foreach name {kc_amp_core kc_amp_rnet} {
        foreach words [lindex [dict get $cells $name] 1] {
            lappend used [lindex $words end]
        }
    }
    lmap name [dict keys [dict get $design cells]] {
        expr {[lsearch -exact $used $name] >= 0 && [dict exists $cells $name]}
    }
} -result [lrepeat 24 1]

test amp-feedback {R1 and R2 join the inputs, the z nodes and the crossed outputs} -body {
    set cells [subcircuits [slurp $schematic]]
    lrange [lsearch -inline -index 0 [lindex [dict get $cells kc_amp_rnet] 1] xfeedback] 1 end
} -result {inp zp inn zn zp outn zn outp vss kc_amp_rfeedback}

test amp-design-missing {a missing dictionary is refused with the command that makes it} -body {
    kutro::read_design [file join [scratch design_missing] kc_amp.dict]
} -returnCodes error -match glob -result {*no sizing dictionary*run make sizing}

test amp-design-garbled {a line of the dictionary that is not a key and a value is refused} -body {
    kutro::read_design [design_copy garbled "vdd 1.5\ncells \{kc_amp_inpair\n"]
} -returnCodes error -match glob -result {*not a key and a value*}

test amp-design-short {a dictionary without the groups is refused} -body {
    kutro::read_design [design_copy short "vdd 1.5\nvddp 1.1\n"]
} -returnCodes error -match glob -result {*has no cells}

test amp-calls {a group becomes the call that cells/prims.tcl would list} -body {
    kutro::amp_calls {cells {kc_amp_inpair {primitive pair device sg13_hv_nmos w 5.97 l 2 fingers 4}}}
} -result {kc_amp_inpair {pair -device sg13_hv_nmos -w 5.97 -l 2 -fingers 4}}

proc rounded {labels} {
    dict map {name label} $labels {
        lassign $label layer x y
        list $layer [format %.3f $x] [format %.3f $y]
    }
}

test amp-labels-lambda {labels of a .mag in lambda read in um} -body {
    rounded [kutro::mag_labels "magic\ntech ihp-sg13g2\n<< labels >>\nrlabel metal2 5870 4010 5890 4030 0 rinpp\n"]
} -result {rinpp {metal2 58.800 40.200}}

test amp-labels-half {labels of a .mag saved in half lambda read in um} -body {
    rounded [kutro::mag_labels "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< labels >>\nrlabel metal2 5870 4010 5890 4030 0 rinpp\n"]
} -result {rinpp {metal2 29.400 20.100}}

# the sizing option off: the first release's ports and no trim instance
test amp-ports-untrimmed {without the offset trim option kc_amp and its core keep the first release's ports} -body {
    set netlist [kutro::amp_netlist [dict create cells {}]]
    concat [regexp -line -inline {^\.subckt kc_amp .*$} $netlist] [regexp -line -inline {^\.subckt kc_amp_core .*$} $netlist] \
        [regexp -line -inline {^xcore .*$} $netlist] [regexp -all {kc_amp_t} $netlist]
} -result {{.subckt kc_amp inp inn outp outn vcm ibias vdd vss} {.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss} {xcore zp zn q q outp outn vcm pb pb ibias vdd vss kc_amp_core} 0}

test amp-trim-lines {with the option the DAC, the two sides' split pairs, the on switches and the two inverters' cells} -body {
    lmap line [kutro::trim_subckt] {lindex $line end}
} -result {kc_amp_tdac kc_amp_tsplita kc_amp_tsplitb kc_amp_tswon kc_amp_tinvn kc_amp_tinvp}

test amp-trim-sign {the sign's devices: trim_sign low takes tm to x beside side a's split devices, trim_signb to xn beside side b's} -body {
    set a [regexp -all -inline {\S+} [lindex [kutro::trim_subckt] 1]]
    set b [regexp -all -inline {\S+} [lindex [kutro::trim_subckt] 2]]
    list [lindex $a 7] [lindex $a 14] [lindex $a 21] [lindex $b 7] [lindex $b 14] [lindex $b 21]
} -result {x trim_sign tm xn trim_signb tm}

test amp-trim-split {each bit's split pair: the same DAC output to x and to xn, gates on the tail; no cell holds both x and xn} -body {
    set lines [kutro::trim_subckt]
    set a [regexp -all -inline {\S+} [lindex $lines 1]]
    set b [regexp -all -inline {\S+} [lindex $lines 2]]
    set both [lmap line $lines {expr {[lsearch -exact $line x] >= 0 && [lsearch -exact $line xn] >= 0 ? [lindex $line end] : [continue]}}]
    list [lrange $a 1 6] [lrange $b 1 6] [lrange $a 8 13] [expr {[lrange $a 15 20] eq [lrange $b 15 20]}] [lrange $a 15 20] $both
} -result {{x x x x x x} {xn xn xn xn xn xn} {tail tail tail tail tail tail} 1 {th0 th1 th2 th3 th4 th5} {}}

cleanupTests
