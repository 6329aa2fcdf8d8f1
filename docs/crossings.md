# Crossings study of kc_amp

The specification's corners hold kc_amp at 1.5 V with each process corner's own passives. This study runs it once more at the ends of the 1.35 V to 1.65 V supply range at 0 C and 100 C, and at the corners that pair a transistor corner with other passives: ss with the fast (bcs) resistors and capacitors, ff with the slow (wcs) ones, and sf and fs with their resistor and capacitor corners swapped. It stays outside CI.

Made by `make crossings` (study/crossings.tcl) at commit 2ba1623-dirty: `signoff sim study/crossings.toml` of the benches op, stb, aux and thd on the extraction of the sign-off (parasitics c), and of the sat bench on the schematic for the saturation margins, which checks/saturation.tcl reads. study/crossings.toml includes signoff/kc_amp.toml and adds the mixed corners and the sat bench. 212 runs took 800 s, each run's time taken as in `make signoff`'s table.

The sat bench is the op bench with every transistor's vds, vdss and ids printed by name, which the extraction renumbers, so the margins come from the schematic. The extraction adds wiring capacitance only, which moves no operating point. A group's margin is the least |vds| - |vdss| among its devices that carry at least 1 nA.

| crossing | VDD (V) | gain_db (at least 40) | pm_deg (at least 45) | gbw_mhz (at least 2) | thd_db (at most -46) | iq_ua (at most 150) | vocm_err_mv (at least -100, at most 100) | vocm_err_vcm_mv (at least -100, at most 100) | aux_pm_deg (at least 45) | least saturation margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0 | 1.35 | 60.13 | 65.76 | 2.906 | -86.87 | 88.04 | 11.29 | 15.18, -13.96 | 88.39, 76.2 | 26 (kc_amp_bias) |
| tt_0 | 1.65 | 60.8 | 65.64 | 2.999 | -94.42 | 101.5 | -10.28 | 15.47, -13.68 | 86.74, 86.68 | 237 (kc_amp_auxpair) |
| tt_100 | 1.35 | 57.47 | 63.69 | 2.216 | -81.35 | 88.51 | 0.5301 | 3.939, -21.5 | 95.3, 58.9 | 45 (kc_amp_bias) |
| tt_100 | 1.65 | 58.03 | 63.64 | 2.271 | -91.37 | 100.9 | -18.13 | 4.185, -21.05 | 92.81, 74.89 | 220 (kc_amp_auxarray) |
| ss_0 | 1.35 | 61.08 | 70.37 | 2.865 | -87.48 | 81.66 | 18.97 | 23.06, -7.723 | 92.45, 74.69 | -33 (kc_amp_bias) TRIODE |
| ss_0 | 1.65 | 61.84 | 70.08 | 2.998 | -94.69 | 94.94 | -3.775 | 23.47, -7.38 | 85.34, 88.14 | 178 (kc_amp_bias) |
| ss_100 | 1.35 | 58.5 | 68.83 | 2.148 | -81.5 | 82.88 | 7.071 | 10.69, -16.43 | 97.15, 55.69 | -13 (kc_amp_bias) TRIODE |
| ss_100 | 1.65 | 59.13 | 68.79 | 2.214 | -91.58 | 94.71 | -12.83 | 10.9, -15.95 | 91.09, 75.14 | 194 (kc_amp_bias) |
| ff_0 | 1.35 | 58.97 | 60.35 | 2.967 | -86.51 | 94.77 | 3.745 | 7.4, -19.81 | 88.91, 75.69 | 89 (kc_amp_bias) |
| ff_0 | 1.65 | 59.58 | 60.29 | 3.042 | -94.11 | 109.1 | -16.44 | 7.689, -19.61 | 89.76, 84.65 | 207 (kc_amp_auxpair) |
| ff_100 | 1.35 | 56.25 | 58.13 | 2.304 | -81.13 | 94.77 | -5.744 | -2.565, -26.15 | 96.42, 60.27 | 107 (kc_amp_bias) |
| ff_100 | 1.65 | 56.77 | 58.06 | 2.353 | -91.12 | 108 | -23.08 | -2.282, -25.79 | 96.3, 73.6 | 201 (kc_amp_auxarray) |
| sf_0 | 1.35 | 61.67 | 62.41 | 3.109 | -88.08 | 82.21 | 15.61 | 19.75, -11.31 | 87.2, 69.66 | -14 (kc_amp_bias) TRIODE |
| sf_0 | 1.65 | 62.32 | 62.22 | 3.22 | -95.3 | 95.07 | -7.384 | 20.08, -11.02 | 82.07, 80.05 | 198 (kc_amp_bias) |
| sf_100 | 1.35 | 59 | 61.04 | 2.371 | -82.36 | 83.16 | 3.867 | 7.509, -19.76 | 93.27, 52.33 | 6 (kc_amp_bias) |
| sf_100 | 1.65 | 59.55 | 60.96 | 2.434 | -92.18 | 94.82 | -16.16 | 7.722, -19.31 | 88.12, 70.29 | 214 (kc_amp_bias) |
| fs_0 | 1.35 | 58.32 | 68.25 | 2.687 | -85.26 | 94.55 | 7.141 | 10.77, -16.27 | 92.26, 81.03 | 68 (kc_amp_bias) |
| fs_0 | 1.65 | 59.09 | 68.21 | 2.766 | -93.36 | 108.9 | -12.87 | 11.07, -16.01 | 93.01, 92.11 | 147 (kc_amp_auxpair) |
| fs_100 | 1.35 | 55.68 | 65.56 | 2.064 | -79.98 | 94.59 | -2.565 | 0.5956, -22.9 | 99.48, 64 | 86 (kc_amp_bias) |
| fs_100 | 1.65 | 56.33 | 65.5 | 2.113 | -90.43 | 107.8 | -19.78 | 0.8867, -22.47 | 99.32, 78.07 | 158 (kc_amp_auxpair) |
| ss_bcs_0 | 1.5 | 58.49 | 60.57 | 2.814 | -89.99 | 101.4 | 6.355 | 20.12, -6.341 | 92.03, 80.98 | 114 (kc_amp_bias) |
| ss_bcs_100 | 1.5 | 55.76 | 58.14 | 2.2 | -86.19 | 100.9 | -2.646 | 9.351, -13.66 | 99.28, 66.71 | 130 (kc_amp_bias) |
| ff_wcs_0 | 1.5 | 62.35 | 69.19 | 3.204 | -92.06 | 89.16 | -7.809 | 8.68, -23.05 | 83.25, 84.03 | 152 (kc_amp_bias) |
| ff_wcs_100 | 1.5 | 59.63 | 68.63 | 2.347 | -88.21 | 89.29 | -17.28 | -2.952, -30.46 | 89.29, 67.7 | 170 (kc_amp_bias) |
| sf_swapped_0 | 1.5 | 59 | 68.69 | 2.684 | -90.65 | 101.6 | 3.341 | 17.21, -9.439 | 93.23, 88.71 | 134 (kc_amp_bias) |
| sf_swapped_100 | 1.5 | 56.21 | 65.94 | 2.057 | -86.72 | 101.1 | -5.44 | 6.625, -16.5 | 100.1, 72.95 | 150 (kc_amp_bias) |
| fs_swapped_0 | 1.5 | 61.81 | 61.8 | 3.228 | -91.49 | 89.02 | -3.75 | 12.6, -18.88 | 81.83, 76.04 | 131 (kc_amp_bias) |
| fs_swapped_100 | 1.5 | 59.17 | 60.57 | 2.443 | -87.79 | 89.18 | -13.5 | 0.7376, -26.6 | 88.2, 61.07 | 149 (kc_amp_bias) |

Each miss stands in signoff/pending under the key kutro:crossing:CORNER_VDD, with its reason, or is marked here as not listed.

- ss_0 at 1.35 V: kc_amp_bias in triode, 33.0 mV below its saturation voltage (listed as kutro:crossing:ss_0_1.35)
- ss_100 at 1.35 V: kc_amp_bias in triode, 12.6 mV below its saturation voltage (listed as kutro:crossing:ss_100_1.35)
- sf_0 at 1.35 V: kc_amp_bias in triode, 14.0 mV below its saturation voltage (listed as kutro:crossing:sf_0_1.35)
