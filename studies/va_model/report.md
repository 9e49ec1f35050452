# ptat_bias model at low supply and at its output knee

This page is written by `studies/va_model/sweep.py` and is replaced on every run. It compares `va/ptat_bias.va` with the extracted cell where the cell leaves its nominal range, which the comparison of `tests/test_va_model.py` does not reach.

## 1. Runs

The supply bench figures, headers and restored netlists come from the run below, on commit 315afe1. Each sweep is a DC sweep of ngspice on that netlist, with the node sets of the benches, ngspice's default tolerances and a 1e15 ohm shunt on every node (rshunt), and the same deck without node sets on the model. At the compliance bench's tolerances (reltol 1e-5) sweeps of this kind at -40 C and 27 C fell back on transient operating points, which the project does not trust, while the default tolerances judge a 1 % point to 0.1 %. Without the shunt the sweep at 27 C with outputs at 0 V stopped on an overflow of the kit's xhigh_po body expression during gmin stepping.

    signoff sim signoff/ptat_bias.toml supply --corner tt --out /work/wt/va/build/va_sweep/signoff -j 2 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98

The supply sweeps run from 1.98 V down to 0.3 V in 10 mV steps with every output held at 0 V or at 0.6 V. The output sweep holds VDD at 1.8 V and moves the four outputs together from 0.6 V to 1.9 V. A point of the cell's supply sweep with PG outside the supply, or whose supply current leaves the ratio to the output current that it has at 1.98 V by more than 25% while the outputs have 0.6 V of headroom, or exceeds its value at 1.98 V by a fifth, lies in the state with PG near VSS or at a false solution of the sweep. Such a point is run again as a single operating point with the node sets at its own supply, and left out when that is false too. A single point whose output leaves both its neighbours by a tenth of the output at the top, such as a point in the all-off state, is left out as well.

## 2. Supply where the cell holds

The table gives the lowest supply above which output 0 stays within 1 % of its current at 1.98 V, and the points left out of the cell's sweep after their second run.

| temperature (C) | outputs at (V) | cell (V) | model (V) | cell points left out (V) |
|---|---|---|---|---|
| -40 | 0 | 1.24 | 1.24 | 1.67 |
| -40 | 0.6 | 1.25 | 1.24 | 1.67 |
| 27 | 0 | 1.16 | 1.18 | none |
| 27 | 0.6 | 1.16 | 1.18 | none |
| 125 | 0 | 1.06 | 1.10 | none |
| 125 | 0.6 | 1.12 | 1.16 | none |

## 3. Output current below that supply

The table gives output 0 over its value at 1.98 V, outputs at 0 V, cell / model.

| VDD (V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1.3 | 0.9975 / 0.9989 | 0.9992 / 0.9992 | 1.0001 / 0.9993 |
| 1.2 | 0.9559 / 0.9642 | 0.9971 / 0.9952 | 1.0001 / 0.9984 |
| 1.1 | 0.5710 / 0.5714 | 0.9243 / 0.9142 | 0.9987 / 0.9917 |
| 1 | 0.1968 / 0.2070 | 0.6131 / 0.5911 | 0.9343 / 0.9325 |
| 0.9 | 0.0339 / 0.0361 | 0.3116 / 0.2998 | 0.7124 / 0.7224 |
| 0.8 | 0.0037 / 0.0018 | 0.1127 / 0.1118 | 0.4788 / 0.4807 |
| 0.7 | 0.0003 / 0.0000 | 0.0252 / 0.0238 | 0.2841 / 0.2858 |
| 0.6 | 0.0000 / 0.0000 | 0.0037 / 0.0023 | 0.1416 / 0.1440 |
| 0.5 | 0.0000 / 0.0000 | 0.0004 / 0.0001 | 0.0542 / 0.0555 |

## 4. Output knee

The table gives output 0 over its value at 0.6 V against the headroom VDD - IOUT at 1.8 V, cell / model. Above VDD the output takes current back into the cell.

| headroom (V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 0.5 | 0.9991 / 0.9994 | 0.9985 / 0.9979 | 0.9872 / 0.9881 |
| 0.4 | 0.9983 / 0.9986 | 0.9934 / 0.9928 | 0.9548 / 0.9678 |
| 0.3 | 0.9922 / 0.9932 | 0.9693 / 0.9718 | 0.8605 / 0.9128 |
| 0.2 | 0.9496 / 0.9574 | 0.8559 / 0.8896 | 0.6749 / 0.7741 |
| 0.1 | 0.6963 / 0.7440 | 0.5466 / 0.6112 | 0.3888 / 0.4741 |
| 0.05 | 0.4099 / 0.4462 | 0.3037 / 0.3412 | 0.2073 / 0.2521 |
| 0 | -0.0001 / -0.0000 | -0.0001 / -0.0000 | -0.0001 / -0.0000 |
| -0.05 | -0.5503 / -0.4461 | -0.3741 / -0.3412 | -0.2389 / -0.2521 |

The headroom at which the output falls 1 %, interpolated between sweep points, is given below.

| temperature (C) | cell (V) | model (V) |
|---|---|---|
| -40 | 0.286 | 0.279 |
| 27 | 0.372 | 0.376 |
| 125 | 0.520 | 0.517 |

## 5. Parameters taken from the cell

i0 is the mean of the four outputs at 27 C and 1.8 V in the supply bench, and quiescent the rest of the supply current over it. quiescent_line is the change of that rest from 1.62 V to 1.98 V over its value at 1.8 V and per volt. out_slope is the fall of output 0 from 0.6 V to 1 V in the output sweep at 27 C, and line the change of the outputs over the same supply span less out_slope.

The drop parameters are fitted by least squares, in log and linear measure, to the cell's supply sweeps with outputs at 0 V where output 0 lies between 0.003 and 0.9995 of its value at the top, at all three temperatures at once. The headroom is the cell's at 27 C, and its slope a least-squares line through that point.

The table gives the value of this run and the value that `va/ptat_bias.va` carries.

| parameter | this run | model |
|---|---|---|
| i0 | 9.905e-07 | 9.905e-07 |
| quiescent | 3.736 | 3.736 |
| line | 0.0001927 | 0.0002 |
| out_slope | 0.0006396 | 0.00063 |
| quiescent_line | 0.008777 | 0.0088 |
| drop_vt | 0.6569 | 0.657 |
| drop_vt_tc | -0.002953 | -0.00295 |
| drop_vov | 0.4459 | 0.446 |
| drop_vov_tc | 0.001811 | 0.00181 |
| drop_n | 1.216 | 1.22 |
| drop_knee | 8.436 | 8.44 |
| headroom | 0.3723 | 0.372 |
| headroom_tc | 0.001437 | 0.00144 |
