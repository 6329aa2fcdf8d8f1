package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root checks layout.tcl]
package require kutro

# good calls

test generator-nmos-pair {an nmos pair writes its layout, GDS and schematic} -body {
    set out [scratch nmos_pair]
    lassign [generate {pair t_pair -device sg13_hv_nmos -w 1.0 -l 0.45 -fingers 2} $out] rc text files
    set netlist [slurp [file join $out spice t_pair.spice]]
    list $rc [lmap f $files {file tail $f}] [regexp -all -line {^X[AB]\d+ } $netlist] [regexp -all -line {^XD\d+ b b b b } $netlist]
} -result {0 {t_pair.gds t_pair.mag t_pair.spice} 4 2}

test generator-pmos-pair {a pmos pair in two rows writes its files} -body {
    set out [scratch pmos_pair]
    lassign [generate {pair t_ppair -device sg13_hv_pmos -w 0.5 -l 0.40 -fingers 2 -rows 2} $out] rc text files
    list $rc [llength $files] [regexp -all {sg13_hv_pmos} [slurp [file join $out spice t_ppair.spice]]]
} -result {0 3 8}

test generator-ring {a p ring writes a schematic with port b and no device} -body {
    set out [scratch ring]
    lassign [generate {ring t_ring -type p -width 3 -height 2} $out] rc text files
    list $rc [slurp [file join $out spice t_ring.spice]]
} -result [list 0 ".subckt t_ring b\n.ends t_ring\n"]

test generator-nmos-mirror {a one-row nmos mirror writes one device line a finger} -body {
    set out [scratch nmos_mirror]
    lassign [generate {mirror t_mirror -device sg13_hv_nmos -ratios {1 1 10 10} -rows 1} $out] rc text files
    set netlist [slurp [file join $out spice t_mirror.spice]]
    list $rc [regexp -line {^\.subckt t_mirror d1 d2 d3 d4 g s b$} $netlist] \
        [lmap k {1 2 3 4} {regexp -all -line "^XM${k}_\\d+ d$k g s b " $netlist}] [regexp -all -line {^XD\d+ b b b b } $netlist]
} -result {0 1 {1 1 10 10} 2}

test generator-pmos-mirror {a two-row pmos mirror at two fingers a unit} -body {
    set out [scratch pmos_mirror]
    lassign [generate {mirror t_pmirror -device sg13_hv_pmos -ratios {1 1 10 10} -fingers 2 -rows 2} $out] rc text files
    list $rc [regexp -all -line {^XM} [slurp [file join $out spice t_pmirror.spice]]]
} -result {0 44}

test generator-mirror-own-gates {a mirror with a gate of its own for each device, as the output stages and their bias copy} -body {
    set out [scratch own_gates]
    lassign [generate {mirror t_own -device sg13_hv_nmos -l 4.0 -ratios {6 6 2} -rows 2 -gates own} $out] rc text files
    set netlist [slurp [file join $out spice t_own.spice]]
    list $rc [regexp -line {^\.subckt t_own d1 d2 d3 g1 g2 g3 s b$} $netlist] \
        [lmap k {1 2 3} {regexp -all -line "^XM${k}_\\d+ d$k g$k s b " $netlist}]
} -result {0 1 {6 6 2}}

test generator-mirror-own-sources {a mirror with a source of its own for each device, as the bias reference's M1 and M2} -body {
    set out [scratch own_sources]
    lassign [generate {mirror t_src -device sg13_hv_nmos -l 4.0 -ratios {1 4} -fingers 2 -rows 2 -sources own} $out] rc text files
    set netlist [slurp [file join $out spice t_src.spice]]
    list $rc [regexp -line {^\.subckt t_src d1 d2 g s1 s2 b$} $netlist] \
        [lmap k {1 2} {regexp -all -line "^XM${k}_\\d+ d$k g s$k b " $netlist}]
} -result {0 1 {2 8}}

test generator-source-bus {a two-row mirror with a 2 um source bus draws each row's s bus at that width, and the other buses at 0.40 um} -body {
    set out [scratch source_bus]
    lassign [generate {mirror t_sbus -device sg13_hv_nmos -l 1.0 -ratios {2 2} -rows 2 -source_bus 2.0} $out] rc text files
    set shapes [kutro::gds_read [file join $out gds t_sbus.gds] t_sbus]
    set heights [lsort -unique -real [lmap box [dict get $shapes 10/0] {
        lassign $box x0 y0 x1 y1
        if {$x1 - $x0 < 5.0} continue
        format %.3f [expr {$y1 - $y0}]
    }]]
    list $rc $heights
} -result {0 {0.400 2.000}}

test generator-shield {a pair with shields draws a bulk bus between its two gate buses and its two drain buses} -body {
    set counts {}
    foreach shield {0 1} {
        set out [scratch shield_$shield]
        lassign [generate [list pair t_shield -device sg13_hv_nmos -l 1.0 -fingers 4 -shield $shield] $out] rc text files
        set shapes [kutro::gds_read [file join $out gds t_shield.gds] t_shield]
        lappend counts $rc [llength [lmap box [dict get $shapes 10/0] {
            lassign $box x0 y0 x1 y1
            expr {$x1 - $x0 > 5.0 ? $box : [continue]}
        }]]
    }
    set counts
} -result {0 7 0 9}

test generator-carray-mirror {a mirrored cap_cmim array has its TopMetal1 bars right of its Metal3 bars, in the same outline} -body {
    set found {}
    foreach mirror {0 1} {
        set out [scratch carray_mirror_$mirror]
        lassign [generate [list carray t_cm -w 8.0 -l 12.0 -capacitors {c2 2 c4 4} -rows 2 -mirror $mirror] $out] rc text files
        set shapes [kutro::gds_read [file join $out gds t_cm.gds] t_cm]
        set bars {}
        foreach layer {126/0 30/0} {
            set xs [lmap box [dict get $shapes $layer] {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}]
            lappend bars [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        }
        set all [concat {*}[dict values $shapes]]
        lappend found $rc [expr {[lindex $bars 0] < [lindex $bars 1] ? "left" : "right"}] \
            [format %.2f [expr {[tcl::mathfunc::max {*}[lmap b $all {lindex $b 2}]] - [tcl::mathfunc::min {*}[lmap b $all {lindex $b 0}]]}]]
    }
    list [lrange $found 0 1] [lrange $found 3 4] [expr {[lindex $found 2] == [lindex $found 5]}]
} -result {{0 left} {0 right} 1}

test generator-carray-rows {a cap_cmim array in two rows writes every unit and labels each plate's bar} -body {
    set out [scratch carray_rows]
    lassign [generate {carray t_rows -w 5.0 -l 6.4 -capacitors {ca 8 cb 2} -rows 2} $out] rc text files
    set netlist [slurp [file join $out spice t_rows.spice]]
    set labels [lsort [regexp -all -inline -line {^rlabel metal[36] .* (?:ca|cb)[pn]$} [slurp [file join $out mag t_rows.mag]]]]
    list $rc [regexp -line {^\.subckt t_rows cap can cbp cbn b$} $netlist] [regexp -all -line {^XC\d+ cap can cap_cmim } $netlist] \
        [regexp -all -line {^XC\d+ cbp cbn cap_cmim } $netlist] [regexp -all -line {^XCD\d+ b b cap_cmim } $netlist] [llength $labels]
} -result {0 1 8 2 18 4}

test generator-rarray {an rppd array writes one rppd a unit and EXTBlock over every body} -body {
    set out [scratch rarray]
    lassign [generate {rarray t_rarray -w 0.5 -l 1.0 -resistors {ra 1 2 rb 3 2 rc 4 1}} $out] rc text files
    set netlist [slurp [file join $out spice t_rarray.spice]]
    set marks [dict get [kutro::gds_read [file join $out gds t_rarray.gds] t_rarray] 111/0]
    list $rc [regexp -line {^\.subckt t_rarray rap ran rbp rbn rcp rcn b$} $netlist] [regexp -all -line {^XR\d+ .* rppd w=0.5u l=1u m=1 b=0$} $netlist] \
        [regexp -all -line {^XRD\d+ b b b rppd } $netlist] [llength $marks] [lmap v [lindex $marks 0] {format %.3f $v}]
} -result {0 1 12 2 14 {-0.450 -0.500 0.450 0.500}}

test generator-rarray-series {a series string of three units runs port, link, link, port} -body {
    set out [scratch rarray_series]
    generate {rarray t_series -resistors {ra 1 2 rb 3 2}} $out
    set lines [regexp -all -inline -line {^XR\d+ \S+ \S+} [slurp [file join $out spice t_series.spice]]]
    lsort [lmap line $lines {lrange $line 1 2}]
} -result {{rap ran} {rap ran} {rb_0_1 rb_0_0} {rb_0_1 rbn} {rb_1_1 rb_1_0} {rb_1_1 rbn} {rbp rb_0_0} {rbp rb_1_0}}

test generator-carray {a cap_cmim array writes its units top plate first, inside a ring of shorted dummies} -body {
    set out [scratch carray]
    lassign [generate {carray t_carray -w 3.0 -l 6.4 -capacitors {ca 4 cb 1}} $out] rc text files
    set netlist [slurp [file join $out spice t_carray.spice]]
    list $rc [regexp -line {^\.subckt t_carray cap can cbp cbn b$} $netlist] [regexp -all -line {^XC\d+ cap can cap_cmim w=3u l=6.4u m=1$} $netlist] \
        [regexp -all -line {^XC\d+ cbp cbn cap_cmim } $netlist] [regexp -all -line {^XCD\d+ b b cap_cmim } $netlist]
} -result {0 1 4 1 16}

test gds-boxes-missing {marking a structure that the GDS lacks fails} -body {
    kutro::gds_boxes [file join $root build scratch rarray gds t_rarray.gds] nosuch 111 0 {{0 0 1 1}}
} -returnCodes error -match glob -result {*no structure nosuch}

test gds-boxes-garbled {marking a file that is no GDS fails} -body {
    kutro::gds_boxes [file join $cases garbled.mag] t 111 0 {{0 0 1 1}}
} -returnCodes error -match glob -result {*}

# sizes on the kit's 0.01 um grid with an odd last digit are drawn as asked: w and l of
# every device as Magic extracts them, in its units of 0.005 um

foreach {name call sizes} {
    pair   {pair t_size -w 0.47 -l 0.47}                     {l=94 w=94}
    rarray {rarray t_size -w 0.93 -l 8.01}                   {l=1602 w=186}
    carray {carray t_size -w 5.11 -l 6.41}                   {l=1282 w=1022}
} {
    test generator-size-$name "$call is drawn at the sizes asked for" -body {
        set out [scratch size_$name]
        generate $call $out
        layout::extract [file join $out gds t_size.gds] t_size [file join $out check]
        set lines [regexp -all -inline -line {^device .*$} [slurp [file join $out check t_size.ext]]]
        lsort -unique [lmap line $lines {lsort [regexp -inline -all {\m[lw]=\d+} $line]}]
    } -result [list $sizes]
}

# bad calls stop with the parameter's name and write nothing

foreach {name call pattern} {
    l-nmos      {pair t -device sg13_hv_nmos -l 0.44}           {l = 0.44 is out of range; allowed 0.45 to 20 um}
    l-pmos      {pair t -device sg13_hv_pmos -l 0.39}           {l = 0.39 is out of range; allowed 0.40 to 20 um}
    w           {pair t -w 0.29}                                {w = 0.29 is out of range; allowed 0.30 to 50 um}
    w-grid      {pair t -w 1.003}                               {w = 1.003 is off the 0.01 um grid}
    w-half      {pair t -w 0.475}                               {w = 0.475 is off the 0.01 um grid; allowed 0.30 to 50 um in steps of 0.01}
    l-half      {pair t -l 0.455}                               {l = 0.455 is off the 0.01 um grid}
    w-text      {pair t -w abc}                                 {w = abc is not a number; allowed 0.30 to 50 um}
    ring-grid   {pair t -ring 0.4125}                           {ring = 0.4125 is off the 0.005 um grid}
    source-bus-low {pair t -source_bus 0.395}                   {source_bus = 0.395 is out of range; allowed 0.40 to 5.0 um}
    source-bus-high {mirror t -source_bus 5.005}                {source_bus = 5.005 is out of range; allowed 0.40 to 5.0 um}
    source-bus-text {mirror t -source_bus wide}                 {source_bus = wide is not a number}
    shield-pair {pair t -shield 2}                              {shield = 2 is unknown; allowed: 0 or 1}
    shield-mirror {mirror t -shield yes}                        {shield = yes is unknown; allowed: 0 or 1}
    carray-mirror {carray t -mirror 2}                          {mirror = 2 is unknown; allowed: 0 or 1}
    mirror-half {mirror t -w 2.005}                             {w = 2.005 is off the 0.01 um grid}
    mirror-singles {mirror t -ratios {1 1}}                     {ratios = {1 1} at 1 fingers a unit in 1 rows has only single units}
    fingers-odd {pair t -fingers 3}                             {fingers = 3 is odd}
    fingers-one {pair t -fingers 1 -rows 2}                     {fingers = 1 is out of range}
    fingers-text {pair t -fingers two}                          {fingers = two is out of range}
    rows        {pair t -rows 3}                                {rows = 3 is out of range; allowed whole numbers 1 to 2}
    device      {pair t -device sg13_lv_nmos}                   {device = sg13_lv_nmos is unknown}
    kit-pair    {pair t -kit nokit}                             {kit = nokit is unknown; allowed: ihp-sg13g2}
    option      {pair t -width 3}                               {-width is unknown}
    name        {pair T}                                        {name = 'T' is not a cell name}
    ratios-zero {mirror t -ratios {1 0 10}}                     {ratios = {1 0 10} holds 0; allowed positive whole numbers}
    ratios-text {mirror t -ratios {1 a}}                        {ratios = {1 a} holds a}
    ratios-one  {mirror t -ratios {4}}                          {ratios = {4} must list 2 to 8 devices}
    ratios-big  {mirror t -ratios {60 70}}                      {allowed at most 128}
    ratios-odd1 {mirror t -ratios {1 1 1 2} -rows 1}            {in 1 rows has no common centroid in one row}
    ratios-odd2 {mirror t -ratios {1 2} -rows 2}                {in 2 rows has no common centroid in two rows}
    ratios-odd3 {mirror t -ratios {1 3} -rows 1}                {in 1 rows has no common centroid in one row}
    ratios-odd4 {mirror t -ratios {3 5 4} -rows 2}              {in 2 rows has no common centroid in two rows}
    mirror-l    {mirror t -device sg13_hv_pmos -l 0.35}         {l = 0.35 is out of range}
    mirror-kit  {mirror t -kit nokit}                           {kit = nokit is unknown}
    mirror-fingers {mirror t -fingers 0}                        {fingers = 0 is out of range; allowed whole numbers 1 to 8}
    rarray-zero {rarray t -resistors {ra 0 2 rb 10 2}}          {holds 0 units; allowed positive whole numbers}
    rarray-half {rarray t -resistors {ra 1.5 2 rb 10 2}}        {holds 1.5 units}
    rarray-list {rarray t -resistors {ra 1 2 rb 10}}            {must list 2 to 8 resistors as name series parallel}
    rarray-name {rarray t -resistors {ra 1 2 ra 10 2}}          {names ra; allowed distinct names}
    rarray-w    {rarray t -w 0.45}                              {w = 0.45 is out of range; allowed 0.50 to 20 um}
    rarray-l    {rarray t -l 0.45}                              {l = 0.45 is out of range; allowed 0.50 to 100 um}
    rarray-odd  {rarray t -resistors {ra 3 1 rb 1 1}}           {has no common centroid in one row}
    rarray-many {rarray t -resistors {ra 100 2 rb 10 10}}       {makes 300 units; allowed at most 256}
    rarray-device {rarray t -device rhigh}                      {device = rhigh is unknown; allowed: rppd}
    rarray-half {rarray t -w 0.945}                             {w = 0.945 is off the 0.01 um grid}
    rarray-text {rarray t -l long}                              {l = long is not a number}
    rarray-singles {rarray t -resistors {ra 1 1 rb 1 1}}        {has only single units}
    rarray-kit  {rarray t -kit nokit}                           {kit = nokit is unknown}
    carray-zero {carray t -capacitors {ca 0 cb 1}}              {holds 0 units; allowed positive whole numbers}
    carray-half {carray t -capacitors {ca 2.5 cb 1}}            {holds 2.5 units}
    carray-list {carray t -capacitors {ca 4}}                   {must list 2 to 4 capacitors as name and unit count}
    carray-name {carray t -capacitors {ca 4 ca 1}}              {names ca; allowed distinct names}
    carray-w    {carray t -w 2.25}                              {w = 2.25 is out of range; allowed 2.30 to 30 um}
    carray-l    {carray t -l 6.35}                              {l = 6.35 is out of range; allowed 6.40 to 30 um}
    carray-l3   {carray t -l 8.0 -capacitors {ca 4 cb 2 cc 2}}  {l = 8.0 is out of range; allowed 10.40 to 30 um}
    carray-odd  {carray t -capacitors {ca 3 cb 1}}              {has no common centroid in one row}
    carray-many {carray t -capacitors {ca 60 cb 6}}             {makes 66 units; allowed at most 64}
    carray-device {carray t -device cap_rfcmim}                 {device = cap_rfcmim is unknown; allowed: cap_cmim}
    carray-half {carray t -w 5.105}                             {w = 5.105 is off the 0.01 um grid}
    carray-singles {carray t -capacitors {ca 1 cb 1}}           {has only single units}
    carray-kit  {carray t -kit nokit}                           {kit = nokit is unknown}
    mirror-gates {mirror t -gates each}                         {gates = each is unknown; allowed: common, own}
    mirror-sources {mirror t -sources each}                     {sources = each is unknown; allowed: common, own}
    carray-rows {carray t -rows 9}                              {rows = 9 is out of range; allowed whole numbers 1 to 8}
    carray-rows-odd {carray t -capacitors {ca 3 cb 1} -rows 2}  {has no common centroid in 2 rows}
    carray-rows-singles {carray t -l 14.4 -capacitors {ca 8 cb 1 cc 1 cd 1} -rows 3} {has no common centroid in 3 rows}
    ring-type   {ring t -type x}                                {type = x is unknown; allowed: p, n}
    ring-kit    {ring t -kit nokit}                             {kit = nokit is unknown}
    ring-size   {ring t -width 0.5}                             {width = 0.5 is out of range; allowed 1.0 to 500 um}
    ring-width  {ring t -ring 0.35}                             {ring = 0.35 is out of range; allowed 0.40 to 5.0 um}
    ring-text   {ring t -width wide}                            {width = wide is not a number}
} {
    test generator-bad-$name "$call stops and writes nothing" -body {
        set out [scratch bad_$name]
        lassign [generate $call $out] rc text files
        list $rc [string match *[string map {[ \\[ ] \\] * \\*} $pattern]* $text] [file exists $out]
    } -result {1 1 0}
}

cleanupTests
