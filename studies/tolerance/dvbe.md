# Operating-point tolerance of the dvbe bench after extraction

The dvbe bench reads VEB of Q1 and of the array, and the voltage across R, from one operating point of the extracted cell. It ran at reltol 1e-6 until the detector K of ptat_bias was widened from 2.5 to 5 um. With the 1:7 PNP fault planted in that layout (the fault `pnp_one_to_seven` of `signoff run`), the deck found no operating point at -40 C in one or two of its nine runs, at tt or ss as the extraction of each run named its nodes. Newton, gmin stepping and source stepping failed, and in one run true gmin stepping stopped on a singular matrix between two nodes inside the resistor array. The same deck converged at every point after extraction of the clean cell.

## 1. Runs

Each deck of the fault's last signoff run (`build/signoff/ptat_bias/faults/pnp_one_to_seven/run/spec/dvbe/`) was rerun through `oshprim.spice.ngspice`, one thread as the benches run it, with only its `.options` line changed. Runs of plain `ngspice -b` with the machine's default thread count converged where the single-thread runs failed, so only single-thread runs are counted here. The clean cell's figures come from `signoff sim signoff/ptat_bias.toml dvbe` on the extracted netlist, with only the `.options` line of `benches/dvbe.sp` changed between the runs (abstol 1e-15 and vntol 1e-8 in every run).

## 2. Convergence of the fault

The table gives the settings tried on the failing deck at ss, -40 C, and for the last two on all nine decks.

| setting | ss, -40 C | all nine |
|---|---|---|
| reltol 1e-6 | failed | |
| reltol 1e-5 | failed | |
| reltol 1e-5, itl1 = 500 | failed | |
| reltol 1e-5, itl1 = 500, gminsteps = 50 | failed | |
| reltol 1e-5, gmin = 1e-14 | failed | |
| reltol 1e-4 | 6.4279 % | |
| reltol 1e-5, rshunt = 1e13 to 1e15 | 6.4276 to 6.4279 % | |
| reltol 1e-6, rshunt = 1e15 | 6.4279 % | 8 of 9, tt, -40 C failed |
| reltol 1e-5, rshunt = 1e15 | 6.4279 % | 9 of 9, 6.2255 to 6.4348 % |

A shunt of 1e15 ohm draws 1 fA per volt from each node, at the deck's abstol of 1e-15 A, and removes the singular matrix. The deck now runs at reltol 1e-5 with that shunt, as the mismatch and compliance decks run at 1e-5 (`report.md`).

## 3. Figures of the clean cell

The table gives both figures of the bench at every corner and temperature, in percent, at the old setting and at the new one.

| corner | temperature (C) | dvbe_error, 1e-6 | dvbe_error, 1e-5 and shunt | resistor_voltage_error, 1e-6 | resistor_voltage_error, 1e-5 and shunt |
|---|---|---|---|---|---|
| tt | -40 | 0.074546 | 0.074549 | 0.48771 | 0.4877 |
| tt | 27 | 0.087042 | 0.086324 | 0.37307 | 0.37378 |
| tt | 125 | 0.2957 | 0.2957 | 0.13603 | 0.13603 |
| ss | -40 | 0.078594 | 0.078622 | 0.39665 | 0.39662 |
| ss | 27 | 0.0881 | 0.088101 | 0.30103 | 0.30102 |
| ss | 125 | 0.29597 | 0.29597 | 0.093938 | 0.093936 |
| ff | -40 | 0.068934 | 0.068937 | 0.58329 | 0.58329 |
| ff | 27 | 0.08479 | 0.084792 | 0.45112 | 0.45112 |
| ff | 125 | 0.29443 | 0.29444 | 0.20504 | 0.20504 |

The largest difference is 0.00072 points of dvbe_error and 0.00071 points of resistor_voltage_error (tt, 27 C), against limits of 5 % and a fault that reads 6.2 to 6.5 %. The shunt alone, at reltol 1e-5, moves no figure by more than 1e-5 points, and every node voltage that the bench prints agrees with the 1e-6 run to 1e-5 V.
