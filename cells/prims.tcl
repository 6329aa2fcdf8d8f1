# primitive cells at three sizes, and grid cells at odd 5 nm ring widths and odd 10 nm sizes

set cells {
    kc_pair_s   {pair -device sg13_hv_nmos -w 1.0 -l 0.45 -fingers 2 -rows 1}
    kc_pair_m   {pair -device sg13_hv_nmos -w 2.0 -l 1.0 -fingers 4 -rows 1}
    kc_pair_l   {pair -device sg13_hv_nmos -w 4.0 -l 2.0 -fingers 4 -rows 2 -ring 0.60}
    kc_ppair_m  {pair -device sg13_hv_pmos -w 2.0 -l 0.8 -fingers 2 -rows 2}
    kc_mirror_s {mirror -device sg13_hv_nmos -w 1.0 -l 1.0 -ratios {1 1 10 10} -fingers 1 -rows 2}
    kc_mirror_m {mirror -device sg13_hv_pmos -w 2.0 -l 2.0 -ratios {1 1 10 10} -fingers 1 -rows 1}
    kc_mirror_l {mirror -device sg13_hv_pmos -w 3.0 -l 3.0 -ratios {1 1 10 10} -fingers 2 -rows 2 -ring 0.60}
    kc_rarray_s {rarray -w 0.5 -l 8.0 -resistors {r1 1 2 r2 10 2 r20 10 1 r100 50 1}}
    kc_rarray_m {rarray -w 1.0 -l 20.0 -resistors {r1 1 2 r2 10 2 r20 10 1 r100 50 1}}
    kc_rarray_l {rarray -w 3.0 -l 60.0 -resistors {r1 1 2 r2 10 2 r20 10 1 r100 50 1} -ring 0.60}
    kc_carray_s {carray -w 3.0 -l 6.4 -capacitors {c10 10 c1 1}}
    kc_carray_m {carray -w 5.0 -l 6.4 -capacitors {c20 20 c2 2}}
    kc_carray_l {carray -w 10.0 -l 12.0 -capacitors {c10 10 c4 4 c2 2}}
    kc_carray_r2 {carray -w 5.0 -l 6.4 -capacitors {c20 20 c2 2} -rows 2}
    kc_carray_r4 {carray -w 8.0 -l 12.0 -capacitors {c10 10 c4 4 c2 2} -rows 4}
    kc_ring_p_s {ring -type p -width 4.0 -height 4.0 -ring 0.40}
    kc_ring_p_m {ring -type p -width 12.0 -height 8.0 -ring 0.60}
    kc_ring_p_l {ring -type p -width 30.0 -height 20.0 -ring 1.00}
    kc_ring_n_s {ring -type n -width 4.0 -height 4.0 -ring 0.40}
    kc_ring_n_m {ring -type n -width 12.0 -height 8.0 -ring 0.60}
    kc_ring_n_l {ring -type n -width 30.0 -height 20.0 -ring 1.00}
    kc_pair_grid   {pair -device sg13_hv_nmos -w 0.47 -l 0.47 -fingers 2 -rows 1 -ring 0.415}
    kc_mirror_grid {mirror -device sg13_hv_nmos -w 0.5 -l 3.5 -ratios {5 3 1 1 10} -fingers 2 -rows 2 -ring 0.415}
    kc_rarray_grid {rarray -w 0.93 -l 8.01 -resistors {r1 1 2 r2 10 2} -ring 0.415}
    kc_carray_grid {carray -w 5.11 -l 6.41 -capacitors {c10 10 c1 1}}
    kc_carray_grid_r3 {carray -w 5.11 -l 6.41 -capacitors {c10 10 c2 2} -rows 3}
}
