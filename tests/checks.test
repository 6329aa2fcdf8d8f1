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
    singles_only fail
    singles_pairs pass
    singles_pairs_apart fail
    singles_pairs_apart_swapped fail
    three_groups fail
    three_groups_swapped fail
    direction_split pass
    direction_opposite fail
    direction_unbalanced fail
    direction_mirror fail
    direction_no_source fail
    direction_own_sources pass
    direction_own_sources_opposite fail
    rarray pass
    rarray_at_limit pass
    rarray_shifted fail
    carray pass
    carray_at_limit pass
    carray_shifted fail
    carray2d_at_limit pass
    carray2d_x_past fail
    carray2d_y_past fail
} {
    test centroid-$name "$name reads $verdict" -body {
        centroids $name
    } -result $verdict
}

test centroid-offset {the offset is half the distance between two equal groups} -body {
    lindex [layout::judge_centroids [layout::read_ext [file join $cases ext b_past_limit.ext]] 0.01] 1
} -match glob -result {2 groups, largest centroid offset 0.0105 um*}

foreach name {three_groups three_groups_swapped} {
    test centroid-worst-$name "the worst of three groups is named whichever comes first ($name)" -body {
        lindex [layout::judge_centroids [layout::read_ext [file join $cases ext $name.ext]] 0.01] 1
    } -match glob -result {3 groups, largest centroid offset 0.0150 um ({dgc gc s})*}
}

# capacitors in rows: the worse of the x and y offsets, in either order; a and b, or
# c and d, tie up to rounding, so either of the two may be named
foreach {name group} {
    carray2d_x_worse {n[ab] p[ab]}
    carray2d_x_worse_swapped {n[ab] p[ab]}
    carray2d_y_worse {n[cd] p[cd]}
    carray2d_y_worse_swapped {n[cd] p[cd]}
} {
    test centroid-rows-$name "the larger offset of x and y is the worst ($name)" -body {
        layout::judge_centroids [layout::read_ext [file join $cases ext $name.ext]] 0.01
    } -match glob -result [string cat "fail \{4 groups, largest centroid offset 0.0150 um (\{" $group "\})*"]
}

foreach {name first second} {singles_pairs_apart d1 d4 singles_pairs_apart_swapped d4 d1} {
    test centroid-single-pairs-$name "each pair of single units is held about the centre on its own ($name)" -body {
        lindex [layout::judge_centroids [layout::read_ext [file join $cases ext $name.ext]] 0.01] 1
    } -match glob -result "*largest centroid offset 0.0150 um (single units {$first g s} and {$second g s})*"
}

test centroid-singles-only {single units with no group of two or more can't be judged} -body {
    layout::judge_centroids [layout::read_ext [file join $cases ext singles_only.ext]] 0.01
} -result {fail {2 matched groups, none of two or more devices, so there is no centre to judge against}}

foreach {name text} {
    direction_split {*current direction of every transistor group: split evenly}
    direction_opposite {*current direction differs: {dga ga s} source on the left, {dgb gb s} source on the right}
    direction_unbalanced {*current direction differs: {dga ga s} 3 one way and 1 the other, {dgb gb s} source on the left}
    direction_mirror {*current direction differs: {d3 g s} {d4 g s} split evenly, {d1 g s} source on the right, {d2 g s} source on the left}
    direction_no_source {*no one source net shared by every matched transistor, so the current direction can't be judged}
    direction_own_sources {*current direction of every transistor group: source on the left}
    direction_own_sources_opposite {*current direction differs: {d1 g s1} source on the left, {d2 g s2} source on the right}
} {
    test centroid-$name "$name reads its current directions" -body {
        lindex [layout::judge_centroids [layout::read_ext [file join $cases ext $name.ext]] 0.01] 1
    } -match glob -result $text
}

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

# the driver prints a check that can't run as ERROR, never as FAIL

test driver-error {a cell with no layout prints ERROR and fails} -body {
    set rc [catch {exec tclsh [file join $root checks cells.tcl] centroid t_nosuch 2>@1} output]
    list $rc [lsearch -all -inline [split $output \n] {centroid*}]
} -match glob -result {1 {{centroid t_nosuch: ERROR t_nosuch: no layout at *} {centroid: 0 of 1 cells pass}}}

test driver-cuts-error {the cuts check of a cell with no layout prints ERROR} -body {
    set rc [catch {exec tclsh [file join $root checks cells.tcl] cuts t_nosuch 2>@1} output]
    list $rc [lindex [split $output \n] 0]
} -match glob -result {1 {cuts t_nosuch: ERROR no layout at *}}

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

# at l = 0.5 um a finger's diffusion is l + 2 (0.19 + 0.08 + 0.07) um wide, and the next one 0.70 um away
test extract-scale {fingers of a generated pair lie 1.88 um apart in Magic's extraction} -body {
    set out [scratch extract_scale]
    generate {pair t_scale -w 1.0 -l 0.5 -fingers 2} $out
    set extraction [layout::read_ext [layout::extract [file join $out gds t_scale.gds] t_scale [file join $out check]]]
    set xs [lsort -real [lmap device [dict get $extraction devices] {expr {[dict get $device x] * [dict get $extraction unit]}}]]
    lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {format %.3f [expr {$b - $a}]}]
} -result 1.880

# variants drawn once by Magic for the tests below
proc variants {} {
    global cases variant_out variant_text
    if {![info exists variant_text]} {
        set variant_out [scratch check_variants]
        lassign [magic_run [file join $cases check_variants.tcl] [list KUTRO_OUT=$variant_out]] rc variant_text
        if {$rc} {
            set text $variant_text
            unset variant_text
            error "check_variants.tcl failed: [lindex [split [string trim $text] \n] end]"
        }
    }
    return $variant_out
}

test extract-flipped-finger {a pair with one finger turned reads two current directions} -setup {
    set out [variants]
} -body {
    set extraction [layout::read_ext [layout::extract [file join $out gds t_flip.gds] t_flip [file join $out check]]]
    layout::judge_centroids $extraction 0.01
} -match glob -result {fail {*current direction differs: {da ga s} split evenly, {db gb s} source on the left}}

test write-small-via {a via with no room for its cut stops the writer and leaves no GDS} -setup {
    set out [variants]
} -body {
    list [regexp -line {^WRITE ERROR: t_small_via: Magic reported 1 problems while writing the GDS} $variant_text] \
        [file exists [file join $out gds t_small_via.gds]]
} -result {1 0}

# cuts: one area a via of 0.2 um, in units of 0.005 um, with its cut of 0.19 um

proc cut_case {layers cuts} {
    layout::judge_cuts $layers 0.005 $cuts
}

test cuts-pass {a via area with its cut passes} -body {
    lindex [cut_case {via1 {{0 0 40 40}}} {19/0 {{0.005 0.005 0.195 0.195}}}] 0 0
} -result pass

test cuts-joined {touching rectangles form one area, which one cut serves} -body {
    cut_case {via1 {{0 0 40 20} {0 20 40 40}}} {19/0 {{0.005 0.005 0.195 0.195}}}
} -result {{pass {1 areas with 1 cuts on 19/0, every area cut}}}

test cuts-short-via {a via a grid step short with no cut fails} -body {
    cut_case {via1 {{0 0 39 40}}} {}
} -result {{fail {the via1 area at (0.000, 0.000) um, 0.195 by 0.200 um, has no cut}}}

test cuts-one-side {a second via area with no cut fails, in either order} -body {
    list [cut_case {via1 {{0 0 40 40} {1000 0 1040 40}}} {19/0 {{0.005 0.005 0.195 0.195}}}] \
        [cut_case {via1 {{1000 0 1040 40} {0 0 40 40}}} {19/0 {{5.005 0.005 5.195 0.195}}}]
} -result {{{fail {the via1 area at (5.000, 0.000) um, 0.200 by 0.200 um, has no cut}}} {{fail {the via1 area at (0.000, 0.000) um, 0.200 by 0.200 um, has no cut}}}}

test cuts-stray {a cut that lies in no contact area fails} -body {
    cut_case {via1 {{0 0 40 40}}} {19/0 {{0.005 0.005 0.195 0.195} {1.005 0.005 1.195 0.195}}}
} -result {{fail {a 19/0 cut at (1.100, 0.100) um lies in no contact area}}}

test cuts-shared-layer {contacts of two types share the cut layer of the GDS} -body {
    lindex [cut_case {polycont {{0 0 40 40}} hvndiffc {{100 0 140 40}}} {6/0 {{0.02 0.02 0.18 0.18} {0.52 0.02 0.68 0.18}}}] 0 0
} -result pass

test cuts-unknown-layer {a contact layer with no known cut layer can't be judged} -body {
    cut_case {sealcont {{0 0 40 40}}} {}
} -returnCodes error -result {contact layer sealcont has no known cut layer}

test cuts-nothing {a layout with no contact area fails} -body {
    cut_case {metal1 {{0 0 40 40}}} {}
} -result {{fail {no contact or via area found}}}

test cuts-built {a generated pair at a ring of 0.415 um has a cut in every area, read at 0.005 um a unit} -body {
    set out [scratch cuts_built]
    generate {pair t_cuts -ring 0.415} $out
    set mag [file join $out mag t_cuts.mag]
    set shapes [kutro::gds_read [file join $out gds t_cuts.gds] t_cuts]
    list [layout::mag_unit $mag] [lindex [layout::judge_cuts [layout::read_mag $mag] [layout::mag_unit $mag] $shapes] 0 0] \
        [lindex [layout::judge_cuts [layout::read_mag $mag] 0.01 $shapes] 0 0]
} -result {0.005 pass fail}

# a cell that places others: its own shapes only, and only when asked
set placing "magic\ntech ihp-sg13g2\n<< via1 >>\nrect 0 0 40 40\nuse t_child t_child_0 build\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n"

test cuts-placing-mag {a .mag that places a cell is refused as flat, and read for its own shapes} -body {
    set path [file join [scratch cuts_placing] t_parent.mag]
    spit $path $placing
    list [catch {layout::read_mag $path} message] [string match "*the layout is not flat" $message] [layout::read_mag $path 1]
} -result {1 1 {via1 {{0 0 40 40}}}}

test cuts-placing-gds {a GDS structure that places others is refused as flat, and read for its own shapes} -body {
    global root
    set gds [file join $root build gds kc_amp_rnet.gds]
    set own [kutro::gds_read $gds kc_amp_rnet 1]
    list [catch {kutro::gds_read $gds kc_amp_rnet} message] [string match "*kc_amp_rnet is not flat" $message] \
        [dict exists $own 49/0] [dict exists $own 129/0]
} -result {1 1 1 0}

test cuts-missing-gds {a missing GDS fails} -setup {
    set out [variants]
} -body {
    layout::cuts [file join $out mag t_flip.mag] [file join $cases nosuch.gds] t_flip
} -returnCodes error -match glob -result {*nosuch.gds*}

test cuts-no-structure {a GDS without the cell fails} -setup {
    set out [variants]
} -body {
    layout::cuts [file join $out mag t_flip.mag] [file join $out gds t_flip.gds] nosuch
} -returnCodes error -match glob -result {*no structure nosuch}

test cuts-garbled-mag {a garbled layout fails} -body {
    layout::cuts [file join $cases garbled.mag] [file join $cases nosuch.gds] t
} -returnCodes error -match glob -result {*a rect line that can't be read}

test cuts-other-tech {a layout of another technology fails} -body {
    set path [file join [scratch cuts_tech] other.mag]
    spit $path "magic\ntech nokit\nmagscale 1 2\n<< end >>\n"
    layout::mag_unit $path
} -returnCodes error -match glob -result {*not a layout of the ihp-sg13g2 technology}

cleanupTests
