# Crossings study of kc_amp

The specification's corners hold kc_amp at 1.5 V with each process corner's own passives. This study runs it once more at the ends of the 1.35 V to 1.65 V supply range at 0 C and 100 C, and at the corners that pair a transistor corner with other passives: ss with the fast (bcs) resistors and capacitors, ff with the slow (wcs) ones, and sf and fs with their resistor and capacitor corners swapped. It stays outside CI.

Made by `make crossings` (study/crossings.tcl) at commit 58af513-dirty: `signoff sim study/crossings.toml` of the benches op, stb, aux and thd on the extraction of the sign-off (parasitics c), and of the sat bench on the schematic for the saturation margins, which checks/saturation.tcl reads. study/crossings.toml includes signoff/kc_amp.toml and adds the mixed corners and the sat bench. 212 runs took 1607 s, each run's time taken as in `make signoff`'s table.

The sat bench is the op bench with every transistor's vds, vdss and ids printed by name, which the extraction renumbers, so the margins come from the schematic. The extraction adds wiring capacitance only, which moves no operating point. A group's margin is the least |vds| - |vdss| among its devices that carry at least 1 nA.

| crossing | VDD (V) | gain_db (at least 40) | pm_deg (at least 45) | gbw_mhz (at least 2) | thd_db (at most -46) | iq_ua (at most 150) | vocm_err_mv (at least -100, at most 100) | vocm_err_vcm_mv (at least -100, at most 100) | aux_pm_deg (at least 45) | least saturation margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0 | 1.35 | 60.2 | 62.36 | 3.056 | -87.33 | 88.86 | 10.51 | 14.31, -14.1 | 88.9, 74.26 | 26 (kc_amp_bias) |
| tt_0 | 1.65 | 60.83 | 62.43 | 3.133 | -94.87 | 102.3 | -10.52 | 14.64, -13.83 | 87.3, 84.53 | 209 (kc_amp_tsplita) |
| tt_100 | 1.35 | 57.48 | 60.68 | 2.324 | -81.84 | 89.34 | -0.04125 | 3.277, -21.46 | 95.69, 57.45 | 45 (kc_amp_bias) |
| tt_100 | 1.65 | 57.8 | 59.89 | 2.366 | -91.74 | 101.7 | -18.19 | 3.547, -21.04 | 93.27, 73.15 | 7 (kc_amp_tsplita) |
| ss_0 | 1.35 | 61.13 | 66.66 | 3.026 | -87.96 | 82.45 | 17.94 | 21.94, -8.066 | 92.86, 72.82 | -33 (kc_amp_bias) TRIODE |
| ss_0 | 1.65 | 61.87 | 66.39 | 3.161 | -94.81 | 95.79 | -4.195 | 22.43, -7.714 | 85.88, 85.99 | 178 (kc_amp_bias) |
| ss_100 | 1.35 | 58.55 | 65.58 | 2.267 | -82.09 | 83.7 | 6.284 | 9.805, -16.56 | 97.45, 54.31 | -13 (kc_amp_bias) TRIODE |
| ss_100 | 1.65 | 59.07 | 65.05 | 2.315 | -92.02 | 95.55 | -13.06 | 10.07, -16.1 | 91.53, 73.42 | 71 (kc_amp_tsplita) |
| ff_0 | 1.35 | 59.06 | 57.19 | 3.104 | -86.89 | 95.61 | 3.186 | 6.753, -19.77 | 89.48, 73.76 | 89 (kc_amp_bias) |
| ff_0 | 1.65 | 59.62 | 56.58 | 3.145 | -94.64 | 110 | -16.5 | 7.061, -19.59 | 90.3, 82.56 | 145 (kc_amp_tsplitb) |
| ff_100 | 1.35 | 56.14 | 54.84 | 2.387 | -81.56 | 95.6 | -6.111 | -3.018, -25.95 | 96.85, 58.79 | 17 (kc_amp_tsplita) |
| ff_100 | 1.65 | 55.9 | 54.57 | 2.434 | -90.35 | 108.9 | -22.98 | -2.726, -25.62 | 96.74, 71.86 | -54 (kc_amp_tsplita) TRIODE |
| sf_0 | 1.35 | 61.67 | 59.01 | 3.25 | -88.51 | 82.99 | 14.66 | 18.7, -11.57 | 87.75, 67.69 | -14 (kc_amp_bias) TRIODE |
| sf_0 | 1.65 | 62.25 | 58.71 | 3.318 | -95.75 | 95.9 | -7.734 | 19.09, -11.28 | 82.76, 78.02 | 133 (kc_amp_tsplitb) |
| sf_100 | 1.35 | 58.72 | 58.05 | 2.454 | -82.72 | 83.96 | 3.149 | 6.693, -19.81 | 93.68, 50.87 | 6 (kc_amp_bias) |
| sf_100 | 1.65 | 58.18 | 57.36 | 2.509 | -91.3 | 95.64 | -16.32 | 6.944, -19.38 | 88.64, 68.46 | -62 (kc_amp_tsplita) TRIODE |
| fs_0 | 1.35 | 58.44 | 64.97 | 2.837 | -85.68 | 95.41 | 6.521 | 10.06, -16.32 | 92.68, 79.23 | 68 (kc_amp_bias) |
| fs_0 | 1.65 | 59.19 | 64.92 | 2.922 | -93.73 | 109.8 | -13 | 10.39, -16.07 | 93.46, 90 | 147 (kc_amp_auxpair) |
| fs_100 | 1.35 | 55.81 | 62.5 | 2.177 | -80.46 | 95.45 | -3.001 | 0.07773, -22.78 | 99.81, 62.62 | 86 (kc_amp_bias) |
| fs_100 | 1.65 | 56.38 | 61.87 | 2.21 | -90.92 | 108.7 | -19.76 | 0.3823, -22.38 | 99.66, 76.49 | 78 (kc_amp_tsplita) |
| ss_bcs_0 | 1.5 | 58.61 | 57.43 | 2.952 | -90.46 | 102.2 | 5.774 | 19.23, -6.616 | 92.55, 78.97 | 114 (kc_amp_bias) |
| ss_bcs_100 | 1.5 | 55.87 | 55.27 | 2.298 | -86.71 | 101.8 | -3.054 | 8.638, -13.77 | 99.69, 65.14 | 123 (kc_amp_tsplita) |
| ff_wcs_0 | 1.5 | 62.31 | 65.57 | 3.358 | -92.47 | 89.99 | -8.171 | 7.927, -23.03 | 83.81, 81.9 | 152 (kc_amp_bias) |
| ff_wcs_100 | 1.5 | 58.9 | 64.7 | 2.448 | -88.23 | 90.12 | -17.44 | -3.49, -30.25 | 89.74, 66.08 | -37 (kc_amp_tsplita) TRIODE |
| sf_swapped_0 | 1.5 | 59.07 | 65.41 | 2.833 | -91.06 | 102.4 | 2.814 | 16.36, -9.649 | 93.66, 86.77 | 134 (kc_amp_bias) |
| sf_swapped_100 | 1.5 | 55.93 | 62.35 | 2.153 | -86.96 | 101.9 | -5.789 | 5.962, -16.55 | 100.4, 71.47 | -11 (kc_amp_tsplita) TRIODE |
| fs_swapped_0 | 1.5 | 61.85 | 58.42 | 3.374 | -91.87 | 89.88 | -4.191 | 11.78, -18.95 | 82.52, 73.9 | 131 (kc_amp_bias) |
| fs_swapped_100 | 1.5 | 59.16 | 57.56 | 2.528 | -88.28 | 90.04 | -13.74 | 0.1276, -26.49 | 88.74, 59.4 | 97 (kc_amp_tsplita) |

Every run found its operating point by Newton, gmin or source stepping, with no transient fallback and no nodeset on a missing net (tools/warm.tcl).

Each miss stands in signoff/pending under the key kutro:crossing:CORNER_VDD, with its reason, or is marked here as not listed.

- ss_0 at 1.35 V: kc_amp_bias in triode, 33.0 mV below its saturation voltage (listed as kutro:crossing:ss_0_1.35)
- ss_100 at 1.35 V: kc_amp_bias in triode, 12.6 mV below its saturation voltage (listed as kutro:crossing:ss_100_1.35)
- ff_100 at 1.65 V: kc_amp_tsplita in triode, 53.6 mV below its saturation voltage (listed as kutro:crossing:ff_100_1.65)
- sf_0 at 1.35 V: kc_amp_bias in triode, 14.0 mV below its saturation voltage (listed as kutro:crossing:sf_0_1.35)
- sf_100 at 1.65 V: kc_amp_tsplita in triode, 61.6 mV below its saturation voltage (listed as kutro:crossing:sf_100_1.65)
- ff_wcs_100 at 1.5 V: kc_amp_tsplita in triode, 36.7 mV below its saturation voltage (listed as kutro:crossing:ff_wcs_100_1.5)
- sf_swapped_100 at 1.5 V: kc_amp_tsplita in triode, 11.3 mV below its saturation voltage (listed as kutro:crossing:sf_swapped_100_1.5)
