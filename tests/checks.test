package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root checks layout.tcl]

proc centroids {name} {
    global cases
    lindex [layout::judge_centroids [layout::read_ext [file join $cases ext $name.ext]] 0.01] 0
}

proc wiring {name {schematic ring_b.spice}} {
    global cases
    layout::judge_wiring [layout::read_ext [file join $cases ext $name.ext]] [file join $cases $schematic]
}

# centroids

foreach {name verdict} {
    abba pass
    aabb fail
    b_at_limit pass
    b_past_limit fail
    a_past_limit fail
    y_past_limit fail
    one_group fail
    mirror pass
    mirror_singles_apart fail
    mirror_singles_at_limit pass
    mirror_singles_past_limit fail
    rarray pass
    rarray_at_limit pass
    rarray_shifted fail
    carray pass
    carray_at_limit pass
    carray_shifted fail
} {
    test centroid-$name "$name reads $verdict" -body {
        centroids $name
    } -result $verdict
}

test centroid-offset {the offset is half the distance between two equal groups} -body {
    lindex [layout::judge_centroids [layout::read_ext [file join $cases ext b_past_limit.ext]] 0.01] 1
} -match glob -result {2 groups, largest centroid offset 0.0105 um*}

test centroid-resistor-groups {resistors join through their inner nets into named elements} -body {
    set groups [layout::groups [layout::read_ext [file join $cases ext rarray.ext]]]
    lmap {key devices} $groups {list $key [llength $devices]}
} -result {{{rppd sa sb} 2} {{rppd ra rb} 2}}

test centroid-garbled {a device line that can't be read fails} -body {
    centroids garbled
} -returnCodes error -match glob -result {*a device line that can't be read}

test centroid-no-scale {a file with no scale line fails} -body {
    centroids no_scale
} -returnCodes error -match glob -result {*no scale line*}

test centroid-missing {a missing extraction fails} -body {
    centroids nosuch
} -returnCodes error -match glob -result {no extraction at *}

# wiring of cells with no devices

test wiring-ring {a ring with its one port passes} -body {
    lindex [wiring ring] 0
} -result pass

test wiring-ring-n {an n-well ring with the bare substrate under it passes} -body {
    lindex [wiring ring_n] 0
} -result pass

foreach {name text} {
    ring_n_tapped {2 nets in the layout, 1 in the schematic}
    ring_two_nets {2 nets in the layout, 1 in the schematic}
    ring_renamed {ports {vss} in the layout, {b} in the schematic}
    ring_device {1 devices in the layout, none in the schematic}
} {
    test wiring-$name "$name fails" -body {
        wiring $name
    } -result [list fail $text]
}

test wiring-no-schematic {a missing schematic fails} -body {
    lindex [wiring ring nosuch.spice] 0
} -result fail

test wiring-garbled-schematic {a schematic with no .subckt line fails} -body {
    wiring ring ext/ring.ext
} -match glob -result {fail {*has no .subckt line}}

# extraction of the built cells

test extract-missing-layout {extracting a missing GDS fails} -body {
    layout::extract [file join $cases nosuch.gds] nosuch [scratch extract_missing]
} -returnCodes error -match glob -result {nosuch: no layout at *}

test extract-garbled-layout {extracting a file that is no GDS fails} -body {
    layout::extract [file join $cases ring_b.spice] t_ring [scratch extract_garbled]
} -returnCodes error -match glob -result {t_ring: Magic *}

test extract-built-pair {a generated pair extracts to a common centroid} -body {
    set out [scratch extract_pair]
    generate {pair t_pair -fingers 4 -rows 2} $out
    set extraction [layout::read_ext [layout::extract [file join $out gds t_pair.gds] t_pair [file join $out check]]]
    list [llength [dict get $extraction devices]] [lindex [layout::judge_centroids $extraction 0.01] 0]
} -result {12 pass}

cleanupTests
