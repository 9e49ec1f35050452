# ptat_bias at the crossings of MOS and passive corners

Each output of ptat_bias carries (kT/q) ln 8 / R, so it follows the sheet resistance of xhigh_po while the MOS corners move only the headroom around the core. The locked table runs tt, ss and ff with typical resistors and capacitors. This study adds ss and ff with high and with low resistors and capacitors, and sf and fs with typical ones, and runs every row of the base configuration there on the extracted netlist.

## 1. Runs

The study is the configuration `studies/crossings/ptat_bias-crossings.toml`. It includes `signoff/ptat_bias.toml`, which brings the locked `signoff/ptat_bias.limits.toml` with it, so the nested include carries the locked corners and rows and the study only adds. `signoff validate` accepts it, `signoff lock` passes with it in place, and the run's own lock check passed. The runs are listed below. Each started from the views that `make views` built on f827e0e, which the branch's commits leave unchanged, and each ran only the lock and spec groups, because DRC, LVS, extraction, the LEF and the faults do not depend on the corners.

| run | command | commit | wall time | verdict |
|---|---|---|---|---|
| A, the study | `signoff run studies/crossings/ptat_bias-crossings.toml --only lock,spec -v -j 3` | b53cac2 | 19 min 18 s (spec 1157 s) | FAIL, output_current missed at four crossings, line_sensitivity and loop_overshoot without a value at ss_low, -40 C (section 8) |
| B | the same | 06ea287 | 18 min 46 s (spec 1126 s) | FAIL, output_current as in A and the hand comparisons of the passive cells at the four res/cap crossings (section 9), all runs converged |
| C | the same | 6e7c161 | 20 min 33 s (spec 1233 s) | FAIL, as A |

The tables come from `spec/values.csv` of each run through `.venv/bin/python studies/crossings/gather.py build/signoff/ptat_bias-crossings/spec/values.csv` (and `--points ROW,...` for sections 3 and 6), as committed with this report. Where a row has no value in run A, the figure is taken from run B, whose decks, headers and extracted cell are the same, with the net pieces numbered otherwise (section 8). The two runs agree to within 4e-5 points wherever both hold a figure of ptat_bias. The OTA tail runs of section 5 used `signoff sim` on b53cac2 (`--at` takes one name at a time, so `--at temp=125 --at vdd=1.62`).

## 2. Corners

The corners of the study are listed below. Every one is at 1.8 V and 27 C, and each row's own `at` table takes it to -40, 27 and 125 C and to 1.62 and 1.98 V.

| corner | MOS | resistors | capacitors |
|---|---|---|---|
| tt, ss, ff | tt, ss, ff | typical | typical |
| ss_high | ss | high | high |
| ss_low | ss | low | low |
| ff_high | ff | high | high |
| ff_low | ff | low | low |
| sf | sf | typical | typical |
| fs | fs | typical | typical |

## 3. Worst figure of every row

The table below gives each row's worst figure at each corner, the value nearest a limit for a binding row and the range for a stretch row. Mismatch rows run at tt, ss and ff only, as the locked table gives them, and supply_current at tt only. Rows marked B are from run B. cell_area is 6592.8 um2 against 12,000 um2 at every corner.

| row | unit | limit | tt | ss | ff | ss_high | ss_low | ff_high | ff_low | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| startup_time | us | at most 20 | 8.556 | 7.185 | 10.27 | 6.105 | 9.359 | 8.154 | 11.77 | 7.769 | 11.99 |
| startup_time_supply | us | at most 20 | 9.936 | 8.659 | 11.55 | 6.939 | 10.59 | 9.794 | 12.87 | 9.37 | 13.33 |
| startup_settling | us | at most 20 | 11.39 | 11.63 | 11.55 | 12.51 | 10.59 | 12.25 | 12.87 | 11.93 | 13.33 |
| zero_state_escape | % | at least 90 | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| zero_state_escape_supply | % | at least 90 | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| zero_state_end_error | % | at most 10 | 0.06404 | 0.05438 | 0.1071 | 0.0786 | 0.04367 | 0.1658 | 0.06117 | 0.1697 | 0.1616 |
| high_state_escape | % | at most 10 | 0.1902 | 0.188 | 0.2359 | 0.2753 | 0.1399 | 0.3428 | 0.1479 | 0.3646 | 0.277 |
| dvbe_error | % | at most 5 | 0.2957 | 0.296 | 0.2944 | 0.2837 | 0.32 | 0.2828 | 0.3177 | 0.2369 | 0.32 |
| resistor_voltage_error | % | at most 5 | 0.4877 | 0.3966 | 0.5833 | 0.3253 | 0.4602 | 0.5048 | 0.6556 | 0.4593 | 0.5856 |
| line_sensitivity (B) | %/V | at most 3 | 0.1329 | 0.1184 | 0.1478 | 0.1179 | 0.1187 | 0.1465 | 0.1485 | 0.1214 | 0.1575 |
| supply_current | uA | at most 12 | 7.662 | | | | | | | | |
| output_current | uA | 0.9 to 1.1 | 0.9904 | 0.9909 | 0.9898 | 0.8634 missed | 1.163 missed | 0.8626 missed | 1.162 missed | 0.9904 | 0.9897 |
| output0_mismatch | % | -3 to 3 | 1.246 | 1.353 | 1.148 | | | | | | |
| output1_mismatch | % | -3 to 3 | 1.434 | 1.556 | 1.321 | | | | | | |
| output2_mismatch | % | -3 to 3 | 1.299 | 1.409 | 1.197 | | | | | | |
| output3_mismatch | % | -3 to 3 | -1.554 | -1.687 | -1.433 | | | | | | |
| loop_overshoot (B) | % | at most 25 | 4.708e-05 | 0.0001241 | 2.403e-05 | 0.001111 | 4.961e-05 | 8.79e-05 | 3.395e-05 | 0.0001837 | 2.262e-05 |
| startup_peak | % | none | 100 to 195.6 | 100 to 200.1 | 100 to 190 | 100.1 to 245.7 | 100 to 160.4 | 100 to 231.4 | 100 to 153.7 | 100 to 195.3 | 100 to 219.3 |
| psrr_1mhz (B) | dB | none | 14.01 to 21.05 | 13.36 to 20.74 | 14.74 to 21.4 | 12.56 to 20.1 | 14.3 to 21.51 | 13.99 to 20.8 | 15.61 to 22.12 | 13.23 to 20.74 | 15.03 to 21.5 |
| output_compliance | V | none | 1.27 to 1.51 | 1.29 to 1.52 | 1.26 to 1.5 | 1.31 to 1.53 | 1.26 to 1.51 | 1.28 to 1.51 | 1.23 to 1.48 | 1.3 to 1.53 | 1.24 to 1.49 |
| output_spread | | none | 0.01894 to 0.02874 | 0.01913 to 0.02949 | 0.01878 to 0.02807 | | | | | | |
| supply_current_corners (B) | uA | none | 5.08 to 12.94 | 5.075 to 12.92 | 5.084 to 12.95 | 4.387 to 11.47 | 6.004 to 14.87 | 4.395 to 11.49 | 6.013 to 14.92 | 5.083 to 12.95 | 5.072 to 12.9 |
| tail_voltage | V | none | | 0.1343 to 0.1379 | | | 0.128 to 0.1314 | | | | |

The primitives' own rows of `signoff/ptat_bias.toml` at the same corners are given below. The mirror and mirror_nmos rows do not depend on the passive corners, so those columns repeat their MOS corner.

| row | unit | limit | tt | ss | ff | ss_high | ss_low | ff_high | ff_low | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pnp_array_dvbe | % | at most 2 | 1.314 | 1.324 | 1.303 | 1.343 | 1.303 | 1.322 | 1.286 | 1.264 | 1.335 |
| pnp_array_dvbe_spread | % | none | 0.3531 to 1.971 | 0.3981 to 1.952 | 0.2989 to 1.998 | | | | | | |
| resistor_array_resistance | % | at most 2 | 0.8824 | 0.8824 | 0.8824 | 0.7824 | 1.018 | 0.7824 | 1.018 | 0.8824 | 0.8824 |
| resistor_pair_resistance_a | % | at most 2 | 0.8919 | 0.8919 | 0.8919 | 0.7908 | 1.029 | 0.7908 | 1.029 | 0.8919 | 0.8919 |
| resistor_pair_resistance_b | % | at most 2 | 0.8887 | 0.8887 | 0.8887 | 0.788 | 1.025 | 0.788 | 1.025 | 0.8887 | 0.8887 |
| resistor_array_flat | % | none | -13.74 to 28.25 | -13.74 to 28.25 | -13.74 to 28.25 | -14.52 to 30.59 | -12.92 to 26.03 | -14.52 to 30.59 | -12.92 to 26.03 | -13.74 to 28.25 | -13.74 to 28.25 |
| resistor_pair_ratio_spread | % | none | 1.451 to 1.748 | 1.451 to 1.748 | 1.451 to 1.748 | | | | | | |
| mim_tile_capacitance | % | at most 3 | 0.9155 | 0.9155 | 0.9155 | 0.8114 | 1.041 | 0.8114 | 1.041 | 0.9155 | 0.9155 |
| mim_tile_2x2_capacitance | % | at most 3 | 1.051 | 1.051 | 1.051 | 0.9314 | 1.195 | 0.9314 | 1.195 | 1.051 | 1.051 |
| mirror_output0_mismatch | % | -3 to 3 | 1.182 | 1.286 | 1.085 | | | | | | |
| mirror_output1_mismatch | % | -3 to 3 | 1.737 | 1.885 | 1.601 | | | | | | |
| mirror_output2_mismatch | % | -3 to 3 | -1.741 | -1.887 | -1.606 | | | | | | |
| mirror_output3_mismatch | % | -3 to 3 | -1.582 | -1.718 | -1.456 | | | | | | |
| mirror_output0_error | % | -1 to 1 | 0.007077 | 0.007217 | 0.006904 | 0.007217 | 0.007217 | 0.006904 | 0.006904 | 0.007314 | 0.006753 |
| mirror_output1_error | % | -1 to 1 | 0.003043 | 0.003101 | 0.002976 | 0.003101 | 0.003101 | 0.002976 | 0.002976 | 0.003141 | 0.002924 |
| mirror_output2_error | % | -1 to 1 | -0.001902 | -0.001943 | -0.001843 | -0.001943 | -0.001943 | -0.001843 | -0.001843 | -0.001969 | -0.001771 |
| mirror_output3_error | % | -1 to 1 | -0.002615 | -0.002666 | -0.002541 | -0.002666 | -0.002666 | -0.002541 | -0.002541 | -0.002699 | -0.002454 |
| mirror_output0_at_0v6 | % | none | 0.09406 to 0.1494 | 0.07835 to 0.1216 | 0.1085 to 0.1877 | 0.07835 to 0.1216 | 0.07835 to 0.1216 | 0.1085 to 0.1877 | 0.1085 to 0.1877 | 0.06722 to 0.1059 | 0.1184 to 0.2351 |
| mirror_output1_at_0v6 | % | none | 0.09085 to 0.1453 | 0.075 to 0.1174 | 0.1054 to 0.1837 | 0.075 to 0.1174 | 0.075 to 0.1174 | 0.1054 to 0.1837 | 0.1054 to 0.1837 | 0.06378 to 0.1017 | 0.1154 to 0.2313 |
| mirror_output2_at_0v6 | % | none | 0.0869 to 0.1404 | 0.07088 to 0.1124 | 0.1017 to 0.1789 | 0.07088 to 0.1124 | 0.07088 to 0.1124 | 0.1017 to 0.1789 | 0.1017 to 0.1789 | 0.05955 to 0.09662 | 0.1119 to 0.2266 |
| mirror_output3_at_0v6 | % | none | 0.08632 to 0.1397 | 0.07028 to 0.1117 | 0.1011 to 0.1782 | 0.07028 to 0.1117 | 0.07028 to 0.1117 | 0.1011 to 0.1782 | 0.1011 to 0.1782 | 0.05894 to 0.09589 | 0.1113 to 0.2259 |
| mirror_gm_id | /V | none | 4.168 to 8.388 | 4.251 to 8.764 | 4.059 to 7.962 | 4.251 to 8.764 | 4.251 to 8.764 | 4.059 to 7.962 | 4.059 to 7.962 | 4.308 to 8.992 | 3.957 to 7.614 |
| mirror_nmos_startup_leakage | % | at most 1 | 0.001796 | 0.001409 | 0.002453 | 0.001409 | 0.001409 | 0.002453 | 0.002453 | 0.00274 | 0.001323 |
| mirror_nmos_startup_current | uA | at least 1.3 | 23.51 | 21.58 | 25.53 | 21.58 | 21.58 | 25.53 | 25.53 | 24.61 | 22.44 |
| mirror_nmos_tail_error | % | none | -6.976 to -3.188 | -9.816 to -3.727 | -5.104 to -2.666 | -9.041 to -3.673 | -10.83 to -3.791 | -4.789 to -2.617 | -5.522 to -2.723 | -4.691 to -2.504 | -11.03 to -3.91 |
| mirror_nmos_pair_offset | mV | none | 0.9175 to 0.9275 | | | | | | | | |

The worst point of each row over the six crossings is given below.

| row | limit | worst | corner and point |
|---|---|---|---|
| startup_time | at most 20 us | 11.99 us | fs, 125 C, 1.8 V |
| startup_time_supply | at most 20 us | 13.33 us | fs, 125 C, 1.62 V |
| startup_settling | at most 20 us | 13.33 us | fs, 125 C, 1.62 V |
| zero_state_escape, zero_state_escape_supply | at least 90 % | 100 % | every point |
| zero_state_end_error | at most 10 % | 0.1697 % | sf, -40 C, 1.62 V |
| high_state_escape | at most 10 % | 0.3646 % | sf, -40 C, 1.62 V |
| dvbe_error | at most 5 % | 0.320 % | fs and ss_low, 125 C, 1.8 V |
| resistor_voltage_error | at most 5 % | 0.6556 % | ff_low, -40 C, 1.8 V |
| line_sensitivity (B) | at most 3 %/V | 0.1575 %/V | fs, -40 C |
| output_current | 0.9 to 1.1 uA | 1.163 uA, missed | ss_low, 27 C, 1.8 V |
| loop_overshoot (B) | at most 25 % | 0.001111 % | ss_high, -40 C, 1.8 V |
| startup_peak | none | 245.7 % | ss_high, -40 C, 1.98 V |
| psrr_1mhz (B) | none | 12.56 dB | ss_high, -40 C, 1.8 V |
| output_compliance | none | 1.23 V | ff_low, 125 C, 1.8 V |
| supply_current_corners (B) | none | 14.92 uA | ff_low, 125 C, 1.8 V |
| pnp_array_dvbe | at most 2 % | 1.343 % | ss_high, 125 C |
| resistor_array_resistance | at most 2 % | 1.018 % | ss_low, 125 C |
| resistor_pair_resistance_a, _b | at most 2 % | 1.029 %, 1.025 % | ss_low, 125 C |
| mim_tile_capacitance | at most 3 % | 1.041 % | ss_low, 27 C |
| mim_tile_2x2_capacitance | at most 3 % | 1.195 % | ss_low, 27 C |
| mirror_output0_error to mirror_output3_error | -1 to 1 % | 0.007314 % | sf, 125 C |
| mirror_nmos_startup_leakage | at most 1 % | 0.00274 % | sf, 125 C |
| mirror_nmos_startup_current | at least 1.3 uA | 21.58 uA | ss_high and ss_low, 125 C |

## 4. Rows missed

output_current is the only row missed. The four outputs read as below at 1.8 V and 27 C, against 0.9 to 1.1 uA.

| corner | least (uA) | greatest (uA) | against its MOS corner with typical passives |
|---|---|---|---|
| ss_high | 0.86342 | 0.86356 | 0.8714 |
| ss_low | 1.16281 | 1.16303 | 1.1735 |
| ff_high | 0.86257 | 0.86270 | 0.8714 |
| ff_low | 1.16151 | 1.16173 | 1.1735 |

The kit's corner files move the xhigh_po sheet from 2000 to 2300 and 1700 ohm/sq and the head factor by 0.125. With the hand figures of `oshprim/passives.py`, R of the core is 60.263 and 44.633 kOhm against 52.450 kOhm, so I falls to 0.8704 and rises to 1.1752 of its typical value. The simulated ratios in the last column agree within 0.15 %. The row stays missed at the res/cap crossings until the trimmed taps of the later work can set R per die.

## 5. OTA tail at ss with low resistors, 125 C, 1.62 V

The tail device T sinks the OTA's current from the node TAIL, with its source on VSS, so its VDS is V(TAIL). The extracted netlist keeps the net name `tail` but renumbers T, so V(TAIL) is read on the extracted cell with `studies/crossings/tail.sp` and VDS,sat of T is read on the schematic with `studies/crossings/tail_device.sp` (@m.xdut.xnmos.xt0_0...[vdsat]). The commands were `signoff sim studies/crossings/ptat_bias-crossings.toml tail --corner CORNER --samples 30 --at temp=125 --at vdd=1.62`, the same with `--samples 0`, and both again with `tail_device --schematic`. The stretch row tail_voltage of run A gives the extracted mean plus and minus 3 sigma, and it equals that of the separate runs.

The margin below is V(TAIL) of each extracted sample less the schematic's nominal VDS,sat at the same corner.

| figure | ss | ss_low |
|---|---|---|
| VDS,sat of T, schematic, nominal | 0.11215 V | 0.11819 V |
| VDS,sat of T, hand analysis | 0.11233 V | not computed (typical passives only) |
| V(TAIL), extracted, nominal | 0.13584 V | 0.12949 V |
| V(TAIL), extracted, 30 samples, mean | 0.13610 V | 0.12974 V |
| V(TAIL), extracted, 30 samples, least | 0.13467 V | 0.12839 V |
| V(TAIL), extracted, 3 sigma | 1.79 mV | 1.70 mV |
| margin, mean | +23.9 mV | +11.5 mV |
| margin, least of 30 | +22.5 mV | +10.2 mV |
| margin, mean - 3 sigma | +22.2 mV | +9.8 mV |

VDS,sat itself moves with mismatch, because the N-to-T mismatch moves the tail current (0.849 to 0.948 uA at ss_low). On the schematic, where both are read in the same sample, the margin over 30 samples spans +7.95 to +15.25 mV at ss_low (nominal +11.05 mV, sigma 1.82 mV) and +20.43 to +27.61 mV at ss (nominal +23.48 mV, sigma 1.82 mV). With that sigma the extracted mean less 3 sigma is +6.1 mV at ss_low. The hand analysis (`python -m oshprim.core_analysis`) gives TAIL 0.1353 V, VDS,sat 0.1123 V and +23.2 mV at plain ss, within 0.3 mV of the schematic run.

The figures that the tail feeds hold at that point. Over the 30 extracted samples the OTA's input offset (S2 - E1) has a sigma of 0.987 mV at ss_low against 0.995 mV at ss, the voltage across R stays within 2.89 % of (kT/q) ln 8 against 2.91 % at ss, and the nominal output current rises by 1.1523 times from ss, where R alone gives 1.1539 at 125 C. The margin stays positive in every sample, so the tail needs no mending. It is thin, and a longer or narrower tail device, or a tail ratio above one half, would take it away.

## 6. Start-up

The start-up rows at each crossing are given below with the point of each worst figure. The peak is given with the point of its greatest value.

| row | limit | ss_high | ss_low | ff_high | ff_low | sf | fs |
|---|---|---|---|---|---|---|---|
| startup_time (us) | at most 20 | 6.105 (125 C) | 9.359 (125 C) | 8.154 (125 C) | 11.77 (125 C) | 7.769 (125 C) | 11.99 (125 C) |
| startup_time_supply (us) | at most 20 | 6.939 (125 C, 1.62 V) | 10.59 (125 C, 1.62 V) | 9.794 (125 C, 1.62 V) | 12.87 (125 C, 1.62 V) | 9.37 (125 C, 1.62 V) | 13.33 (125 C, 1.62 V) |
| startup_settling (us) | at most 20 | 12.51 (-40 C, 1.62 V) | 10.59 (125 C, 1.62 V) | 12.25 (-40 C, 1.62 V) | 12.87 (125 C, 1.62 V) | 11.93 (-40 C, 1.62 V) | 13.33 (125 C, 1.62 V) |
| startup_peak (%) | none | 245.7 (-40 C, 1.98 V) | 160.4 (-40 C, 1.98 V) | 231.4 (-40 C, 1.98 V) | 153.7 (-40 C, 1.98 V) | 195.3 (-40 C, 1.98 V) | 219.3 (-40 C, 1.98 V) |
| zero_state_escape, _supply (%) | at least 90 | 100 | 100 | 100 | 100 | 100 | 100 |
| zero_state_end_error (%) | at most 10 | 0.0786 (-40 C, 1.62 V) | 0.04367 (-40 C, 1.62 V) | 0.1658 (-40 C, 1.62 V) | 0.06117 (-40 C, 1.62 V) | 0.1697 (-40 C, 1.62 V) | 0.1616 (-40 C, 1.98 V) |
| high_state_escape (%) | at most 10 | 0.2753 (-40 C, 1.62 V) | 0.1399 (-40 C, 1.62 V) | 0.3428 (-40 C, 1.62 V) | 0.1479 (-40 C, 1.62 V) | 0.3646 (-40 C, 1.62 V) | 0.277 (-40 C, 1.62 V) |

The slowest start is at 125 C and 1.62 V, where the core current is largest, and it is slower with low resistors and at fs. The highest peak is with high resistors, cold and at 1.98 V, where the on-state current is least and K discharges the detector latest. The startup, zero_state and high_state runs of runs A, B and C all passed the rails check of `oshprim.bench --rails`, and none latched: every output settled within 10 % by 13.33 us, and from the all-off and the all-on states every run ended within 0.37 % of the on state.

## 7. The probe's claims

The three claims of the schematic probe are set against the extracted cell below.

| claim | extracted cell | verdict |
|---|---|---|
| every row holds at every crossing except output_current, 0.868 uA with high and 1.172 uA with low resistors | output_current 0.8626 to 0.8636 uA with high and 1.1615 to 1.1630 uA with low resistors, and the other binding rows of ptat_bias met wherever they converged (section 8) | confirmed, with the figures corrected |
| the OTA tail's margin over VDS,sat falls to +11 mV at ss with low resistors, 125 C, 1.62 V | +11.05 mV on the schematic, +11.5 mV mean and +10.2 mV least over 30 extracted samples | confirmed, no mending |
| start-up stays within 6.6 us and no run leaves the rails or latches | startup_time up to 11.99 us and startup_time_supply up to 13.33 us (fs, 125 C, 1.62 V), against 20 us, and no run left the rails or latched | start-up time corrected, rails and latching confirmed |

The figure of 6.6 us predates the widening of K (ca129fb). The base corners alone now read 10.27 and 11.55 us at ff, 125 C.

## 8. Base corners and convergence

The base corners of run A agree with the base sign-off on ca129fb to the printed digits: startup_time 10.27 us and startup_time_supply 11.55 us at ff, 125 C, startup_settling 11.63 us and startup_peak 200.1 % at ss, -40 C, dvbe_error 0.296 % at ss, output3_mismatch -1.687 % at ss, -40 C, and output_current 0.98984 uA. That last figure is at ff, 27 C. At tt the least output reads 0.99040 uA.

At ss_low and -40 C the DC decks that run at reltol 1e-6 (supply, line, psrr and stability) found no operating point in runs A and C. Newton, gmin stepping and source stepping failed, and ngspice fell back on a transient operating point, which `oshprim.bench` rejects. Run B converged at the same point. The decks and headers of runs B and C are the same, and their netlists hold the same elements with the net pieces numbered otherwise, since signoff numbers them afresh in each run. That numbering therefore decides whether the point converges. Ten `signoff sim studies/crossings/ptat_bias-crossings.toml supply --corner tt,ss,ff,ss_high,ss_low,ff_high,ff_low,sf,fs --at temp=-40` runs failed at ss_low in 4 of 10 and at no other corner, and six runs of the four DC benches at ss_low, -40 C failed in 2. The supply decks of runs A and C, rerun through `oshprim.spice.ngspice` with only their `.options` line changed, converged at reltol 1e-5 and 1e-4 and gave the outputs of the deck of run B at 1e-6 to six digits (0.777153 to 0.777295 uA). The dvbe, mismatch and transient decks, at 1e-5 or at default tolerances, converged at all points of all three runs.

## 9. Hand figures of the passive cells

In run B the rows resistor_array_resistance, resistor_pair_resistance_a and _b, mim_tile_capacitance and mim_tile_2x2_capacitance read 11 to 16.5 % at the four res/cap crossings, because `oshprim/passives.py` took the kit's values from the section of the MOS corner alone, with typical resistors and capacitors. It now reads SIGNOFF_RES and SIGNOFF_CAP and takes the sheet, head, MIM area and edge terms from the kit's corner files (6e7c161). The same rows read 0.78 to 1.20 % in runs A and C, and their figures at the base corners did not move.
