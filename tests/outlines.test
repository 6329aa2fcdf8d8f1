package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root sizing outlines.tcl]
set dict [file join $root build sizing kc_amp.dict]

# one run of the outlines script: {rc output outlines}
proc outlines {name args} {
    global script
    set out [file join [scratch outlines_$name] outlines.txt]
    file mkdir [file dirname $out]
    set rc [catch {exec tclsh $script $out {*}$args 2>@1} output]
    set found {}
    if {[file exists $out]} {
        foreach line [split [slurp $out] \n] {
            if {[llength $line] == 3} {
                dict set found {*}$line
            }
        }
    }
    list $rc $output $found
}

# the dictionary with other bands, or other cells
proc design_with {name key value} {
    global dict
    set lines [lmap line [split [string trim [slurp $dict]] \n] {
        expr {[lindex $line 0] eq $key ? [list $key $value] : $line}
    }]
    set path [file join [scratch outlines_design_$name] kc_amp.dict]
    spit $path [join $lines \n]\n
    return $path
}

test outlines-built {every group cell of the built amplifier and the drawn core have an outline, and every check passes} -body {
    lassign [outlines built $dict] rc output found
    list $rc [dict size $found] [dict exists $found kc_amp_core] [string match "*every check passes*" $output]
} -result {0 25 1 1}

# a second measurement: Magic's own box of the cell's paint, in um. The GDS adds the
# thick-oxide layer 0.27 um about every hv device, so its outline may be up to 0.54 um larger
test outlines-magic {the outlines of ccompn, nout and auxarray hold Magic's box, at most 0.6 um larger} -body {
    global root
    lassign [outlines magic $dict] rc output found
    set box [file join [scratch outlines_magic_box] box.tcl]
    set lines {}
    foreach cell {kc_amp_ccompn kc_amp_nout kc_amp_auxarray} {
        lappend lines "load [file join $root build mag $cell.mag] -silent" "select top cell" "puts \"BOX $cell \[box width\] \[box height\]\""
    }
    lappend lines "quit -noprompt"
    spit $box [join $lines \n]\n
    lassign [magic_run $box {}] magic_rc text
    set bad {}
    foreach {- cell width height} [regexp -all -inline -line {^BOX (\S+) (\S+) (\S+)$} $text] {
        lassign [dict get $found $cell] w h
        if {$w < $width - 0.01 || $w > $width + 0.6 || $h < $height - 0.01 || $h > $height + 0.6} {
            lappend bad "$cell $w x $h against $width x $height"
        }
    }
    list $magic_rc [regexp -all -line {^BOX } $text] $bad
} -result {0 3 {}}

test outlines-wide {the groups off the axis beside rcomp make a core wider than 2:1, which fails} -body {
    set bands {pmos {{auxarray balload balunit bias balpair auxpair ccompp ccompn cloop rcomp}} passives {{rcore}}}
    lassign [outlines wide [design_with wide bands $bands]] rc output
    list $rc [string match "*outlines: FAIL the stacked core of * um has a width to height ratio of *, outside 0.50 to 2.00*" $output]
} -result {1 1}

test outlines-bands {a band of one small group is far narrower than the others, which fails} -body {
    set bands {pmos {{balload load balunit} {auxarray pout}} small {{rcomp}} passives {{ccompp ccompn} {cloop rcore}} nmos {{auxpair nout balpair} {sink} {bias inpair}}}
    lassign [outlines bands [design_with bands bands $bands]] rc output
    list $rc [string match "*outlines: FAIL band small is * um wide*the narrowest must be at least 75 % of the widest*" $output]
} -result {1 1}

test outlines-no-layout {a group cell with no GDS fails} -body {
    lassign [outlines nolayout $dict [scratch outlines_empty_gds]] rc output
    list $rc [string match "outlines: FAIL no layout *; run make*" $output]
} -result {1 1}

test outlines-garbled {a GDS that can't be read fails} -body {
    global root
    set folder [scratch outlines_garbled_gds]
    file mkdir $folder
    foreach path [glob [file join $root build gds kc_amp_*.gds]] {
        file copy $path $folder
    }
    spit [file join $folder kc_amp_pout.gds] "not a gds file"
    lassign [outlines garbled $dict $folder] rc output
    list $rc [string match "outlines: FAIL * can't be read*" $output]
} -result {1 1}

test outlines-no-bands {a dictionary without bands fails} -body {
    global dict
    set path [file join [scratch outlines_design_nobands] kc_amp.dict]
    spit $path [join [lsearch -all -inline -not [split [slurp $dict] \n] {bands *}] \n]
    lassign [outlines nobands $path] rc output
    list $rc [string match "outlines: FAIL * has no bands*" $output]
} -result {1 1}

cleanupTests
