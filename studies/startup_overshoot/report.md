# Start-up overshoot of ptat_bias

## 1. Start-up path

The start-up path of ptat_bias is a detector node DET that is pushed up by the supply and pulled down by the core current. The kick tile couples the VDD ramp into DET. DET drives the start-up devices S and R, which pull the PMOS gate line PG and the cascode line PC towards VSS until the core conducts. K mirrors the core current from NB and discharges DET once the core runs. U holds DET up in the zero state, where NB is at VSS and PC at VDD. In the on state DET sits within millivolts of VSS, so S, R and U carry no current and the path does not load the core.

The devices of the path, as drawn, are listed below.

| device | cell | gate | drain | source | W / L um |
|---|---|---|---|---|---|
| N | ptat_bias_nmos | NB | NB | VSS | 2 units of 5 / 5 |
| K | ptat_bias_nmos | NB | DET | VSS | 2.5 / 5 |
| S | ptat_bias_nmos | DET | PG | VSS | 1.0 / 5 |
| R | ptat_bias_nmos | DET | PC | VSS | 1.0 / 5 |
| U | ptat_bias_load | NB | DET | PC | 0.42 / 20 |
| XKICK | mim_tile | | DET (top) | VDD (bottom) | one tile, about 0.5 pF |

## 2. Start-up at ss, -40 C, 1.98 V

The start-up bench ramps VDD from 0 V to 1.98 V in 10 us. The trace below is the start-up deck of this point rerun with an ammeter in series with the kick tile and probes on K, S, R and U (variant baseline, section 8). The kick column is the current that the tile pushes into DET.

| t us | VDD V | DET V | PG V | PC V | NB V | i(out0) uA | kick nA | K nA | S uA | R uA | U nA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.00 | 0.594 | 0.542 | 1.002 | 0.961 | 0.360 | 0.000 | 8 | 1 | 0.099 | 0.098 | 3.11 |
| 4.00 | 0.792 | 0.725 | 1.044 | 0.893 | 0.351 | 0.000 | 10 | 1 | 1.363 | 1.351 | 0.17 |
| 5.00 | 0.990 | 0.894 | 0.311 | 0.046 | 0.347 | -0.006 | 21 | 1 | 3.975 | 1.092 | 0.06 |
| 5.51 | 1.091 | 0.921 | 0.139 | 0.017 | 0.520 | 0.825 | 170 | 181 | 3.000 | 0.467 | 0.00 |
| 6.01 | 1.190 | 0.731 | 0.117 | 0.025 | 0.562 | 1.990 | 394 | 437 | 1.111 | 0.332 | 0.00 |
| 6.51 | 1.289 | 0.390 | 0.192 | 0.070 | 0.570 | 2.323 | 463 | 493 | 0.001 | 0.001 | 0.00 |
| 7.01 | 1.388 | 0.041 | 0.287 | 0.124 | 0.572 | 2.398 | 309 | 332 | 0.000 | 0.000 | 0.00 |
| 7.51 | 1.487 | 0.010 | 0.406 | 0.187 | 0.567 | 2.173 | 98 | 97 | 0.000 | 0.000 | 0.00 |
| 8.01 | 1.586 | 0.012 | 0.563 | 0.276 | 0.551 | 1.561 | 95 | 93 | 0.000 | 0.000 | 0.00 |
| 10.00 | 1.980 | 0.024 | 1.039 | 0.746 | 0.524 | 0.854 | 97 | 97 | 0.000 | 0.000 | 0.00 |
| 11.99 | 1.980 | 0.000 | 1.057 | 0.803 | 0.517 | 0.734 | 0 | 0 | 0.000 | 0.000 | 0.00 |
| 40.00 | 1.980 | 0.000 | 1.068 | 0.875 | 0.513 | 0.661 | 0 | 0 | 0.000 | 0.000 | 0.00 |

DET follows the ramp at 0.91 VDD (mean over 1-4 us) because the tile is about ten times DET's own capacitance. While DET rides up with VDD the tile passes only the few nanoamperes that charge that capacitance (7.8 nA mean over 1-4 us). The full C dV/dt of about 99 nA flows only once DET is held down, as from 7.5 us, where K carries 93-97 nA in triode with DET at 10-24 mV. S and R conduct from about 3 us, when DET passes 0.54 V, and pull PC to 0.017 V and PG to 0.112 V (lowest at 5.87 us). U carries only nanoamperes (3.1 nA at 3 us).

K draws its current from NB, which stays near 0.35 V until the core conducts at about 5 us. K first sinks more than the kick at 5.26 us, when i(out0) is already 0.494 uA (75 % of the on-state 0.661 uA). DET must then be discharged through the 0.5 pF tile against the rising supply, so it falls under 0.3 V only at 6.65 us, when i(out0) is 2.35 uA. S keeps pulling PG down for those 1.4 us. With PG left at about 0.2 V the sources see a VSG of 1.10 V against 0.912 V in the on state, and i(out0) peaks at 2.40 uA at 6.99 us (363 %). PG then rises at about 0.25 V/us while VDD still rises at 0.198 V/us, so VSG falls slowly and the outputs are within 10 % only at 12.2 us.

The peak is worst at -40 C because the on-state current, and with it the current of K, is least there (0.661 uA at ss, -40 C against 1.69 uA at ff, 125 C). It is worst at 1.98 V because the ramp is steepest. At ff, 125 C, 1.62 V the baseline peaks at 107 %.

## 3. Bench start

Under `uic` ngspice takes the `.nodeset` values of the start-up deck as the initial conditions of the transient. PG, PC and NB therefore begin at 1.09 V, 0.92 V and 0.46 V with VDD at 0 V, not at 0 V as the deck's comment states. NB stays at 0.35 V until the core starts, which is why K carries a few nanoamperes before 5 us. The scratch rerun with `.ic` at 0 V on every node-set node (the operating point, and with it the on-state reference, is unchanged) gives the peaks below. Every other figure of this page is taken with the bench as it stands.

| variant | peak, bench start | peak, every node at 0 V |
|---|---|---|
| baseline | 362.9 % | 320.9 % |
| k10 | 177.4 % | 135.0 % |

The probes move the rerun's peak by less than 0.25 points from the figure of the sign-off run (363.09 % and 177.48 %).

## 4. Variants

Each variant is one replacement in the ptat_bias_nmos or ptat_bias_load entry of CELLS. The table gives the worst figure over every corner, temperature and supply of the startup, zero_state and high_state benches on the schematic. The startup_time column is the larger of startup_time and startup_time_supply, and zero_state_escape the lesser of its two rows. The limits are 20 us for startup_time and startup_settling, at least 90 % for zero_state_escape, and 10 % for zero_state_end_error and high_state_escape.

| variant | change (um) | peak % (point) | peak % at 125 C | startup_time us (point) | settling us (point) | zero_state_escape % | zero_state_end_error % | high_state_escape % |
|---|---|---|---|---|---|---|---|---|
| baseline | as drawn | 363.1 (ss, -40 C, 1.98 V) | 103.2-123 | 6.324 (ss, -40 C, 1.62 V) | 13.49 (ss, -40 C, 1.62 V) | 100 | 0.166 | 0.263 |
| k5 | K 5 | 217.5 (ss, -40 C, 1.98 V) | 100-103 | 8.498 (ff, 125 C, 1.62 V) | 12.09 (ss, -40 C, 1.62 V) | 100 | 0.115 | 0.263 |
| k10 | two K units of 5 | 177.5 (ss, -40 C, 1.98 V) | 100-100.1 | 10.91 (ff, 125 C, 1.62 V) | 11.03 (ss, -40 C, 1.62 V) | 100 | 0.101 | 0.262 |
| s0p5 | S 0.5 | 373.5 (ss, -40 C, 1.98 V) | 100-140.1 | 7.731 (ss, 125 C, 1.62 V) | 13.57 (ss, -40 C, 1.62 V) | 100 | 0.093 | 0.263 |
| s0p42 | S 0.42 | 374.5 (ss, -40 C, 1.98 V) | 100-135.8 | 8.331 (ss, 125 C, 1.62 V) | 13.59 (ss, -40 C, 1.62 V) | 100 | 0.089 | 0.263 |
| r0p42 | R 0.42 | 428.6 (ss, -40 C, 1.98 V) | 101.4-125.5 | 6.544 (ss, -40 C, 1.62 V) | 13.85 (ss, -40 C, 1.62 V) | 100 | 0.181 | 0.263 |
| sr2 | S 2, R 2 | 343.9 (ss, -40 C, 1.98 V) | 100-110.6 | 6.143 (ss, -40 C, 1.62 V) | 13.37 (ss, -40 C, 1.62 V) | 100 | 0.266 | 0.263 |
| u1 | U 1.0 | 359.4 (ss, -40 C, 1.98 V) | 100-114.5 | 6.578 (ff, 125 C, 1.62 V) | 13.49 (ss, -40 C, 1.62 V) | 100 | 0.116 | 0.263 |
| k5_s0p42 | K 5, S 0.42 | 268.4 (ss, -40 C, 1.98 V) | 100-100.1 | 13.55 (ff, 125 C, 1.62 V) | 13.55 (ff, 125 C, 1.62 V) | 100 | 0.086 | 0.263 |
| k10_s0p42 | two K units of 5, S 0.42 | 237.0 (ss, -40 C, 1.98 V) | 100-100.1 | 15.89 (ff, 125 C, 1.62 V) | 15.89 (ff, 125 C, 1.62 V) | 100 | 0.084 | 0.262 |
| k10_sr0p42 | two K units of 5, S 0.42, R 0.42 | 233.0 (ss, -40 C, 1.98 V) | 100-100.1 | 15.05 (ff, 125 C, 1.62 V) | 15.05 (ff, 125 C, 1.62 V) | 100 | 0.084 | 0.262 |
| k10_sr2 | two K units of 5, S 2, R 2 | 176.7 (tt, -40 C, 1.98 V) | 100-100.1 | 8.292 (ff, 125 C, 1.8 V) | 11.07 (ss, -40 C, 1.62 V) | 100 | 0.168 | 0.262 |

Every row of these benches is met by every variant. The second K unit is placed after the second N unit (pattern DPKNABABTBABANKSRD), which keeps the centroids of A with B and of N with T on the T unit. U is at the kit's minimum width already, so it can only be made wider.

A wider K lowers the peak because K overtakes the kick at a smaller share of the on-state current and then discharges DET faster. With K at 5 um DET is under 0.3 V at 6.25 us and i(out0) peaks at 1.44 uA. With two K units PG is released at 0.197 V instead of 0.112 V, DET is under 0.3 V at 6.26 us, and i(out0) peaks at 1.17 uA at 6.00 us, so the outputs settle earlier too (10.35 us at this point against 12.23 us).

A narrower S or R raises the peak. A weaker S pulls PG down later in the ramp, so the core starts at a higher supply with DET riding higher (1.12 V at 6.22 us for S at 0.42 um), and K needs until 7.54 us to bring it under 0.3 V. A weaker R leaves PC high, and with it the cascodes off, while S takes PG down to 0.060 V. When PC falls the current flows with PG already deep, and i(out0) peaks at 2.83 uA. S and R at 2 um start the core earlier and lower the peak only to 344 %. U does not bear on the peak, because it carries a few nanoamperes at most during the ramp, and at 1.0 um the peak is 359 %.

The cost of a wider K is the start at ff, 125 C, 1.62 V, where the on-state current is largest. With two K units DET is under 0.3 V at 5.82 us with i(out0) at 0.85 uA, half of its on-state 1.69 uA. From there the loop raises the current only as fast as VSG grows, and PG follows the ramp at nearly its own rate, so 90 % is reached at 10.9 us. The baseline is within 10 % at 5.9 us at this point. From a start with every node at 0 V the same variant is within 10 % only at 13.6 us, so the slower start is not a product of the bench start. A narrower S adds to this (15.9 us with two K units), and S and R at 2 um take it back to 8.29 us at the same peak.

## 5. Every row of four variants

Every ptat_bias bench was run on the schematic for baseline, k5, k10 and k10_sr2. The worst figure of each binding row is listed below, with the range of each stretch row. Every binding row is met by every variant (signoff exit 0).

| row | limit | baseline | k5 | k10 | k10_sr2 |
|---|---|---|---|---|---|
| startup_time | at most 20 us | 5.759 (ss, -40 C) | 7.332 (ff, 125 C) | 9.472 (ff, 125 C) | 8.292 (ff, 125 C) |
| startup_time_supply | at most 20 us | 6.324 (ss, -40 C, 1.62 V) | 8.498 (ff, 125 C, 1.62 V) | 10.91 (ff, 125 C, 1.62 V) | 8.278 (ff, 125 C, 1.62 V) |
| startup_settling | at most 20 us | 13.49 (ss, -40 C, 1.62 V) | 12.09 (ss, -40 C, 1.62 V) | 11.03 (ss, -40 C, 1.62 V) | 11.07 (ss, -40 C, 1.62 V) |
| zero_state_escape | at least 90 % | 100.0 (ff, 125 C) | 100.0 (ff, 125 C) | 100.0 (ff, 125 C) | 100.0 (ff, 125 C) |
| zero_state_escape_supply | at least 90 % | 100.0 (ff, 125 C, 1.62 V) | 100.0 (ff, 125 C, 1.62 V) | 100.0 (ff, 125 C, 1.62 V) | 100.0 (ff, 125 C, 1.62 V) |
| zero_state_end_error | at most 10 % | 0.166 (ff, -40 C, 1.62 V) | 0.115 (ff, -40 C, 1.62 V) | 0.101 (ff, -40 C, 1.62 V) | 0.168 (ff, -40 C, 1.62 V) |
| high_state_escape | at most 10 % | 0.263 (ff, -40 C, 1.62 V) | 0.263 (ff, -40 C, 1.62 V) | 0.262 (ff, -40 C, 1.62 V) | 0.262 (ff, -40 C, 1.62 V) |
| dvbe_error | at most 5 % | 0.220 (ss, 125 C) | 0.220 (ss, 125 C) | 0.220 (ss, 125 C) | 0.220 (ss, 125 C) |
| resistor_voltage_error | at most 5 % | 0.637 (ff, -40 C) | 0.637 (ff, -40 C) | 0.637 (ff, -40 C) | 0.637 (ff, -40 C) |
| line_sensitivity | at most 3 %/V | 0.147 (ff, -40 C) | 0.147 (ff, -40 C) | 0.147 (ff, -40 C) | 0.147 (ff, -40 C) |
| supply_current | at most 12 uA | 7.712 (tt) | 7.712 (tt) | 7.712 (tt) | 7.712 (tt) |
| output_current | 0.9 to 1.1 uA | 0.9963 (ff) | 0.9963 (ff) | 0.9963 (ff) | 0.9963 (ff) |
| output0_mismatch | -3 to 3 %, 3 sigma | -1.724 (ss, -40 C) | -1.724 (ss, -40 C) | -1.725 (ss, -40 C) | -1.725 (ss, -40 C) |
| output1_mismatch | -3 to 3 %, 3 sigma | 1.939 (ss, -40 C) | 1.939 (ss, -40 C) | 1.938 (ss, -40 C) | 1.938 (ss, -40 C) |
| output2_mismatch | -3 to 3 %, 3 sigma | 1.612 (ss, -40 C) | 1.612 (ss, -40 C) | 1.610 (ss, -40 C) | 1.610 (ss, -40 C) |
| output3_mismatch | -3 to 3 %, 3 sigma | -2.064 (ss, -40 C) | -2.064 (ss, -40 C) | -2.066 (ss, -40 C) | -2.066 (ss, -40 C) |
| loop_overshoot | at most 25 % | 1.17e-05 (ss, 27 C) | 1.14e-05 (ss, 27 C) | 8.59e-06 (ss, 27 C) | 1.57e-05 (ss, -40 C) |
| startup_peak | stretch | 103.2 to 363.1 % | 100.0 to 217.5 % | 100.0 to 177.5 % | 100.0 to 176.7 % |
| psrr_1mhz | stretch | 23.745 to 32.4 dB | 23.714 to 32.289 dB | 23.756 to 32.267 dB | 23.701 to 32.308 dB |
| output_compliance | stretch | 1.26 to 1.52 V | 1.26 to 1.52 V | 1.26 to 1.52 V | 1.26 to 1.52 V |
| output_spread | stretch | 0.0155 to 0.0263 | 0.0155 to 0.0263 | 0.0179 to 0.0266 | 0.0179 to 0.0266 |
| supply_current_corners | stretch | 5.103 to 13.05 uA | 5.103 to 13.05 uA | 5.103 to 13.05 uA | 5.103 to 13.05 uA |

The mismatch rows and output_spread move only where a unit is added, and K at 5 um in its slot leaves them unchanged to the printed digit. K carries no current in the on state, so the shift is read as the fixed-seed draw giving other random values to the devices once an instance is added.

## 6. Layout

The outlines below are those of the GDS that the generator wrote for each variant in its scratch copy.

| variant | ptat_bias_nmos um | ptat_bias um |
|---|---|---|
| baseline, k5, S, R and U variants | 103.74 x 16.35 | 133.16 x 49.51 |
| k10, k10_s0p42, k10_sr0p42, k10_sr2 | 109.61 x 16.35 | 133.16 x 49.51 |

K at 5 um fills the 5 um slot that it already occupies, and S and R at 2 um stay inside theirs, so these changes only redraw fingers. A second K unit lengthens the NMOS bank by one unit pitch (5.87 um). The generator built ptat_bias with the longer bank without error and inside the same outline (6593 um2 against the 12000 um2 of cell_area).

## 7. Finding

The detector's turn-off is the lever on the peak. Two K units of 5 um (k10) bring the worst peak from 363.1 % to 177.5 % at ss, -40 C, 1.98 V, below 200 %, and every row of every ptat_bias bench is still met on the schematic. The price is start-up margin. The worst startup_time rises from 6.32 us to 10.9 us against 20 us and moves to ff, 125 C, 1.62 V, while startup_settling improves from 13.5 us to 11.0 us. K at 5 um in its own slot (k5) costs no area and reaches 217.5 % with startup_time 8.50 us. A narrower S or R raises the peak (374 % and 429 %), and U does not bear on it. With two K units, S and R at 2 um keep the peak (176.7 %) and take startup_time back to 8.29 us at no further area.

The change that meets the 200 % aim is the second K unit, which costs one 5.87 um unit pitch in the NMOS bank and no cell area. S and R at 2 um can be added in their slots to restore start-up margin. K at 5 um alone is the choice if the bank is not to change.

## 8. Runs

Every figure of sections 2 to 6 is reproduced by the command below, run from the top of the checkout. It clones commit 81f480e of the checkout into `/tmp/overshoot/source`, makes one copy per variant with the edit of `oshprim/layout/mirror.py`, runs `.venv/bin/python -m oshprim.views --out build` there, and writes its tables to `/tmp/overshoot/tables.md`. The whole run takes about 15 minutes on three cores.

```
.venv/bin/python studies/startup_overshoot/run.py
```

The runs that the script makes are listed below. The figures above come from commit 81f480e, which holds 2a4a379 and the high_state bench, with no other change in the working tree. An earlier pass on 2a4a379 with the high_state bench still uncommitted gave the same startup, zero_state and high_state figures for every variant that it held (all but sr2 and k10_sr2).

| figures | command, in `/tmp/overshoot/VARIANT` |
|---|---|
| sections 4 and 6 | `signoff sim signoff/ptat_bias.toml startup zero_state high_state --schematic --out /tmp/overshoot/VARIANT/states -j 3` |
| section 5 | `signoff sim signoff/ptat_bias.toml startup zero_state high_state dvbe supply line mismatch psrr compliance stability --schematic --out /tmp/overshoot/VARIANT/full -j 3` |
| sections 2, 3 and 4 (traces) | `ngspice -b run.sp` in `wave_POINT` or `wave_POINT_zero`, from `states/spec/startup/POINT/restored` with the probes and `wrdata` added |

The following were not run. No variant was extracted, so the figures are those of the schematic and the extracted peak of 346.8 % was not reproduced. DRC, LVS, the guard-ring check and the faults were not run on any variant. The mirror_nmos rows were not run, because they test the start-up device of mirror_nmos and not that of ptat_bias. Mismatch used signoff's fixed draw of 30 samples only.

## 9. Change taken into the design

K at 5 um in its own slot (variant k5) was taken into ptat_bias. The two-unit variant k10 was built and extracted in `/work/main` and run through `signoff run signoff/ptat_bias.toml -v`, where the spec ended in error. After extraction its DC benches found no operating point at -40 C in several runs: dvbe, supply, psrr and stability at ss, line at three points, and 27 of 270 mismatch samples at tt, whose Newton iterations overflowed in the xhigh_po body expression. The schematic of the same variant converged everywhere (section 5), so the failure belongs to the extracted netlist and was not studied further.

The start-up bench was also changed after the runs above. It now holds every node of its node sets at 0 V for the ramp (section 3), so its schematic figures start from the state that the deck describes. On the extracted netlists the change moved no start-up figure of the drawn cell past rounding. The table below gives the start-up rows of the extracted cell as drawn before and with K at 5 um, both with the changed bench, from `signoff sim signoff/ptat_bias.toml startup` in a clone of 81f480e and from `signoff run signoff/ptat_bias.toml -v` on commit ca129fb, which takes K at 5 um.

| row | K 2.5 um, extracted | K 5 um, extracted | limit |
|---|---|---|---|
| startup_peak | 346.82 % (ss, -40 C, 1.98 V) | 200.07 % (ss, -40 C, 1.98 V) | none |
| startup_settling | 13.33 us (ss, -40 C, 1.62 V) | 11.63 us (ss, -40 C, 1.62 V) | 20 us |
| startup_time | 5.999 us (ss, 125 C) | 10.27 us (ff, 125 C) | 20 us |
| startup_time_supply | 6.559 us (ss, 125 C, 1.62 V) | 11.55 us (ff, 125 C, 1.62 V) | 20 us |

With K at 5 um the dvbe deck found no operating point at reltol 1e-6 on the extracted 1:7 fault at tt and ss, -40 C, so that deck now runs at 1e-5 with a 1e15 ohm shunt on every node (`studies/tolerance/dvbe.md`).
