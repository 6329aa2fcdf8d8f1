# tclsh tests/cases/ext/cases.tcl: writes the extraction cases of the layout-check tests beside it

set here [file dirname [file normalize [info script]]]

# a transistor lists its left diffusion first: source s on the left unless flipped

proc mos {gate x {y 0} {drain ""} {flipped 0}} {
    if {$drain eq ""} {
        set drain d$gate
    }
    if {$gate eq "b"} {
        return "device msubckt sg13_hv_nmos $x $y [expr {$x + 1}] [expr {$y + 1}] l=90 w=200 \"b\" \"b\" 180 0 \"b\" 0 0 \"b\" 400 13600,536"
    }
    set sides [expr {$flipped ? [list $drain s] : [list s $drain]}]
    return "device msubckt sg13_hv_nmos $x $y [expr {$x + 1}] [expr {$y + 1}] l=90 w=200 \"b\" \"$gate\" 180 0 \"[lindex $sides 0]\" 200 13600,536 \"[lindex $sides 1]\" 200 13600,536"
}

proc unit {drain x {flipped 0}} {
    mos g $x 0 $drain $flipped
}

proc res {x a b {body ""}} {
    if {$body eq ""} {
        set body $x
    }
    return "device rsubckt rppd $x 0 [expr {$x + 1}] 1 w=100 l=1600 \"b\" \"a_$body#\" 0 0 \"$a\" 100 8600,372 \"$b\" 100 8600,372"
}

proc cap {x top bottom {y 0}} {
    return "device csubckt cap_cmim $x $y [expr {$x + 1}] [expr {$y + 1}] w=600 l=1280 \"None\" \"$top\" 2928 0 \"$bottom\" 0 43718400,64176"
}

proc ports {names layer} {
    lmap name $names {string cat "port \"$name\" 1 0 0 1 1 $layer"}
}

proc case {name lines} {
    global here
    set channel [open [file join $here $name.ext] w]
    puts $channel "# written by tests/cases/ext/cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

set scale {{scale 1000 1 0.05}}
set dummy0 [list [mos b 0]]

# pairs: offsets of 40 and 42 units at 0.0005 um are 0.0100 and 0.0105 um from the common centroid
case abba [concat $scale $dummy0 [list [mos ga 1000] [mos gb 2000] [mos gb 3000] [mos ga 4000] [mos b 5000]]]
case aabb [concat $scale $dummy0 [list [mos ga 1000] [mos ga 2000] [mos gb 3000] [mos gb 4000] [mos b 5000]]]
case b_at_limit [concat $scale [list [mos ga 1000] [mos gb 2040] [mos gb 3040] [mos ga 4000]]]
case b_past_limit [concat $scale [list [mos ga 1000] [mos gb 2042] [mos gb 3042] [mos ga 4000]]]
case a_past_limit [concat $scale [list [mos ga 1042] [mos gb 2000] [mos gb 3000] [mos ga 4042]]]
case y_past_limit [concat $scale [list [mos ga 1000] [mos gb 2000 42] [mos gb 3000 42] [mos ga 4000]]]
case one_group [concat $scale $dummy0 [list [mos ga 1000] [mos ga 2000] [mos b 3000]]]
case garbled [concat $scale [list [mos ga 1000] {device msubckt sg13_hv_nmos 2000 zero 2001 1 l=90 w=200} [mos gb 3000]]]
case no_scale [list [mos ga 1000] [mos gb 2000]]

# three groups about 2500 whose centroids lie 10, 20 and 30 units (0.005, 0.010 and
# 0.015 um) off it, listed in both orders
set near [list [mos ga 1010] [mos ga 4010]]
set middle [list [mos gb 1520] [mos gb 3520]]
set far [list [mos gc 1970] [mos gc 2970]]
case three_groups [concat $scale $near $middle $far]
case three_groups_swapped [concat $scale $far $middle $near]

# mirrors: single units straddle the middle 3500 of the groups of two; shifts of 40
# and 42 units move the pair's midpoint 0.0100 and 0.0105 um off
case mirror [concat $scale [list [unit d3 1000] [unit d4 2000] [unit d1 3000] [unit d2 4000] [unit d4 5000] [unit d3 6000]]]
case mirror_singles_apart [concat $scale [list [unit d1 1000] [unit d2 2000] [unit d3 3000] [unit d4 4000] [unit d4 5000] [unit d3 6000]]]
case mirror_singles_at_limit [concat $scale [list [unit d3 1000] [unit d4 2000] [unit d1 3000] [unit d2 4040] [unit d4 5000] [unit d3 6000]]]
case mirror_singles_past_limit [concat $scale [list [unit d3 1000] [unit d4 2000] [unit d1 3000] [unit d2 4042] [unit d4 5000] [unit d3 6000]]]

# single units only, 45 um apart: their midpoint is their own centroid, so nothing is judged
case singles_only [concat $scale [list [unit d1 0] [unit d2 90000]]]

# four single units about the centre 5000 of d5: in two mirrored pairs, and with the
# four together on the centre but each pair 30 units (0.015 um) off
set d5 [list [unit d5 1000] [unit d5 9000]]
case singles_pairs [concat $scale $d5 [list [unit d1 4600] [unit d2 4900] [unit d3 5100] [unit d4 5400]]]
case singles_pairs_apart [concat $scale $d5 [list [unit d1 4600] [unit d2 4900] [unit d3 5160] [unit d4 5340]]]
case singles_pairs_apart_swapped [concat $scale $d5 [list [unit d4 5340] [unit d3 5160] [unit d2 4900] [unit d1 4600]]]

# current direction: ABBA with each group split evenly, with A and B opposite,
# with A three one way and one the other, and the mirror that drew its 1:1 pair
# beside each other with opposite sources
case direction_split [concat $scale [list [mos ga 1000] [mos gb 2000 0 dgb 1] [mos gb 3000] [mos ga 4000 0 dga 1]]]
case direction_opposite [concat $scale [list [mos ga 1000] [mos gb 2000 0 dgb 1] [mos gb 3000 0 dgb 1] [mos ga 4000]]]
case direction_unbalanced [concat $scale [list [mos ga 1000] [mos gb 2000] [mos gb 3000] [mos ga 4000] \
    [mos ga 5000 0 dga 1] [mos gb 6000] [mos gb 7000] [mos ga 8000]]]
case direction_mirror [concat $scale [list [unit d3 1000] [unit d4 2000 1] [unit d1 3000 1] [unit d2 4000] [unit d4 5000] [unit d3 6000 1]]]
case direction_no_source [concat $scale [list \
    {device msubckt sg13_hv_nmos 1000 0 1001 1 l=90 w=200 "b" "ga" 180 0 "sa" 200 13600,536 "da" 200 13600,536} \
    {device msubckt sg13_hv_nmos 2000 0 2001 1 l=90 w=200 "b" "gb" 180 0 "sb" 200 13600,536 "db" 200 13600,536} \
    {device msubckt sg13_hv_nmos 3000 0 3001 1 l=90 w=200 "b" "gb" 180 0 "sb" 200 13600,536 "db" 200 13600,536} \
    {device msubckt sg13_hv_nmos 4000 0 4001 1 l=90 w=200 "b" "ga" 180 0 "sa" 200 13600,536 "da" 200 13600,536}]]

# a source of its own for each device, s1 and s2 as kutro::mirror -sources own names
# them: ABBA with every source on the left, and with B's sources on the right
proc own {gate source drain x {flipped 0}} {
    set sides [expr {$flipped ? [list $drain $source] : [list $source $drain]}]
    return "device msubckt sg13_hv_nmos $x 0 [expr {$x + 1}] 1 l=90 w=200 \"b\" \"$gate\" 180 0 \"[lindex $sides 0]\" 200 13600,536 \"[lindex $sides 1]\" 200 13600,536"
}
case direction_own_sources [concat $scale [list [own g s1 d1 1000] [own g s2 d2 2000] [own g s2 d2 3000] [own g s1 d1 4000]]]
case direction_own_sources_opposite [concat $scale [list [own g s1 d1 1000] [own g s2 d2 2000 1] [own g s2 d2 3000 1] [own g s1 d1 4000]]]

# resistors: s is two units in series through l1, r two in parallel
set rports [ports {ra rb sa sb b} m2]
foreach {name x} {rarray 4000 rarray_at_limit 4080 rarray_shifted 4100} {
    case $name [concat $scale $rports [list [res 0 b b] [res 1000 sa l1] [res 2000 ra rb] [res 3000 ra rb] [res $x l1 sb 4000] [res 5000 b b]]]
}

# capacitors: c of four parallel units about 3000, and d of one unit on it, 20 units
# (0.0100 um) off it, or 22 units (0.0110 um) off it
set cports [ports {ca cb da db b} m5]
foreach {name x} {carray 3000 carray_at_limit 3020 carray_shifted 3022} {
    case $name [concat $scale $cports [list [cap 0 b b] [cap 1000 ca cb] [cap 2000 ca cb] [cap $x da db] [cap 4000 ca cb] [cap 5000 ca cb] [cap 6000 b b]]]
}

# capacitors in rows: a and b of two units about 2500, 2500 each, off it by +dx and -dx,
# c and d by +dy and -dy, so the common centroid stays; 20 units are 0.0100 um. Each
# case with the larger offset in x, or in y, is listed in both orders
set cports2d [ports {pa na pb nb pc nc pd nd b} m5]
proc grid2d {dx dy} {
    list \
        [cap [expr {1000 + $dx}] pa na 1000] [cap [expr {4000 + $dx}] pa na 4000] \
        [cap [expr {1000 - $dx}] pb nb 4000] [cap [expr {4000 - $dx}] pb nb 1000] \
        [cap 2000 pc nc [expr {1000 + $dy}]] [cap 3000 pc nc [expr {4000 + $dy}]] \
        [cap 2000 pd nd [expr {4000 - $dy}]] [cap 3000 pd nd [expr {1000 - $dy}]]
}
foreach {name dx dy} {carray2d_at_limit 20 20 carray2d_x_past 21 20 carray2d_y_past 20 21 carray2d_x_worse 30 21 carray2d_y_worse 21 30} {
    case $name [concat $scale $cports2d [grid2d $dx $dy]]
}
case carray2d_x_worse_swapped [concat $scale $cports2d [lreverse [grid2d 30 21]]]
case carray2d_y_worse_swapped [concat $scale $cports2d [lreverse [grid2d 21 30]]]

# rings
set ring {{scale 1000 1 0.5} {port "b" 1 380 820 420 860 m1}}
case ring [concat $ring {{substrate "b" 0 0 380 820 m1 0 0}}]
case ring_two_nets [concat $ring {{substrate "b" 0 0 380 820 m1 0 0} {node "a" 0 0 10 10 m1 0 0}}]
case ring_renamed {{scale 1000 1 0.5} {port "vss" 1 380 820 420 860 m1} {substrate "vss" 0 0 380 820 m1 0 0}}
case ring_device [concat $ring {{substrate "b" 0 0 380 820 m1 0 0}} [list [mos b 0]]]
case ring_n [concat {{version 8.3} {tech ihp-sg13g2} {style ngspice()} {scale 1000 1 0.5}} \
    {{resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000}} [lrange $ring 1 end] \
    {{node "b" 6 470.385 380 820 m1 0 0 0 0 211200 7040 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}} \
    {{substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}}]
case ring_n_tapped [concat $ring {{node "b" 6 470.385 380 820 m1 0 0} {substrate "sub!" 0 0 10 10 m1 0 0}}]
