package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root checks layout.tcl]

# the variants are built in Magic once, by the first test that needs them, so that a
# failed build fails each of those tests rather than the whole file
set built {}

proc build_variants {} {
    global built variants cases root
    if {$built eq ""} {
        set log [file join $root build scratch protection.txt]
        set rc [catch {
            set variants [scratch protection]
            lassign [magic_run [file join $cases protection_variants.tcl] [list KUTRO_OUT=$variants]] failed text
            spit $log $text
            if {$failed} {
                error [lindex [split [string trim $text] \n] end]
            }
        } message options]
        if {$rc} {
            set message "the protection variants could not be built: $message (log in $log)"
        }
        set built [list $rc $message $options]
    }
    lassign $built rc message options
    if {$rc} {
        error $message [dict get $options -errorinfo] [dict get $options -errorcode]
    }
}

proc protect {name} {
    global variants
    layout::protection [file join $variants mag $name.mag] $name [file join $variants check $name]
}

foreach {name verdict text} {
    v_clean          pass {*closed p+ ring, dummies at both ends of every row}
    v_pclean         pass {*closed n+ ring in n-well, dummies at both ends of every row}
    v_lambda         pass {*10 devices, 8 matched, in 1 rows, closed p+ ring, dummies at both ends of every row}
    v_rclean         pass {rppd structure at *closed p+ ring, dummies at both ends of every row}
    v_rno_ring       fail {* rppd devices with no closed p+ ring around them*}
    v_no_ring        fail {6 nmos devices with no closed p+ ring around them*}
    v_gap            fail {6 nmos devices with no closed p+ ring around them*}
    v_wrong_type     fail {6 nmos devices with no closed p+ ring around them*}
    v_no_first_dummy fail {*has no dummy at its first end}
    v_no_last_dummy  fail {*has no dummy at its last end}
    v_well_hole      fail {*the n-well does not fill the ring}
} {
    test protection-$name "$name reads $verdict" -setup build_variants -body {
        set results [protect $name]
        list [llength $results] [lindex $results 0 0] [string match $text [lindex $results 0 1]]
    } -result [list 1 $verdict 1]
}

test protection-missing {a missing layout fails} -body {
    layout::protection [file join $cases nosuch.mag] nosuch [scratch protection_missing]
} -returnCodes error -match glob -result {nosuch: no layout at *}

test protection-garbled {a garbled layout fails} -body {
    set folder [scratch protection_garbled]
    file mkdir $folder
    file copy [file join $cases garbled.mag] [file join $folder t_garbled.mag]
    layout::protection [file join $folder t_garbled.mag] t_garbled [file join $folder check]
} -returnCodes error -match glob -result {t_garbled: *}

test protection-garbled-rect {a rect line that can't be read fails} -body {
    layout::read_mag [file join $cases garbled.mag]
} -returnCodes error -match glob -result {*a rect line that can't be read}

test protection-lambda-saved {the flattened wide pair is saved in whole lambda, the clean pair in half lambda} -setup build_variants -body {
    protect v_lambda
    protect v_clean
    lmap name {v_lambda v_clean} {layout::mag_unit [file join $variants check $name ${name}_flat.mag]}
} -result {0.01 0.005}

test protection-units-double {rectangles in lambda double into half lambda} -body {
    layout::in_units {metal1 {{1 2 3 4}}} 0.01 0.005
} -result {metal1 {{2 4 6 8}}}

test protection-units-same {rectangles in the extraction's units stay} -body {
    layout::in_units {metal1 {{1 2 3 4}}} 0.005 0.005
} -result {metal1 {{1 2 3 4}}}

test protection-units-finer {a layout finer than its extraction is refused} -body {
    layout::in_units {metal1 {{1 2 3 4}}} 0.005 0.01
} -returnCodes error -result {layout units of 0.005 um are no whole multiple of the extraction's 0.01 um}

test protection-no-devices {a layout with no MOS device fails} -body {
    layout::judge_protection {} [dict create unit 0.005 devices {} ports {} nodes {}]
} -result {{fail {no MOS or rppd device found}}}

cleanupTests
