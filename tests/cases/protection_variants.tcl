# magic batch: a clean nmos and pmos pair and damaged copies, into KUTRO_OUT/mag

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require kutro
set out [file normalize $env(KUTRO_OUT)]

proc variant {name device} {
    global out
    kutro::pair $name -device $device -w 1.0 -l 0.5 -fingers 2 -rows 1 -out $out
}

proc keep {name} {
    global out
    cd [file join $out mag]
    save $name
}

proc cut {layers x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layers
}

set ptap hvpsubdiff,hvpsubdiffcont

kutro::rarray v_rno_ring -w 0.5 -l 2.0 -resistors {r1 2 1 r2 4 1} -out $out
cut $ptap -100 -100 100 100
keep v_rno_ring

# wide fingers at a long length need no half lambda, so Magic saves them in whole
# lambda as long as nothing drawn before in the session needed it
kutro::pair v_lambda -device sg13_hv_nmos -w 2.87 -l 4 -fingers 4 -rows 1 -out $out

variant v_clean sg13_hv_nmos
variant v_pclean sg13_hv_pmos

# an rppd array, whole and without its ring
kutro::rarray v_rclean -w 0.5 -l 2.0 -resistors {r1 2 1 r2 4 1} -out $out

variant v_no_ring sg13_hv_nmos
cut $ptap -100 -100 100 100
keep v_no_ring

# a band across the ring's left side
variant v_gap sg13_hv_nmos
cut $ptap -100 -0.2 -0.8 0.2
keep v_gap

# the p+ ring swapped for an n+ ring in an n-well
variant v_wrong_type sg13_hv_nmos
cut $ptap -100 -100 100 100
select top cell
lassign [box values] x0 y0 x1 y1
kutro::ring_draw n [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] 0.4
keep v_wrong_type

# the dummies sit at x = 0 and x = 5 pitches, the fingers' diffusion spans -0.6 to 0.4 um in y
variant v_no_first_dummy sg13_hv_nmos
cut * -0.55 -0.7 0.55 0.6
keep v_no_first_dummy

variant v_no_last_dummy sg13_hv_nmos
set pitch [expr {2 * (0.25 + 0.19 + 0.08 + 0.07) + 0.70}]
cut * [expr {5 * $pitch - 0.55}] -0.7 [expr {5 * $pitch + 0.55}] 0.6
keep v_no_last_dummy

# a hole in the pmos ring's n-well among the source and drain buses
variant v_well_hole sg13_hv_pmos
cut nwell 2.0 -2.2 3.0 -1.8
keep v_well_hole

quit -noprompt
