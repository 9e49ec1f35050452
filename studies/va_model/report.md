# ptat_bias model at low supply and at its output knee

This page is written by `studies/va_model/sweep.py` and is replaced on every run. It compares `va/ptat_bias.va` with the extracted cell where the cell leaves its nominal range, which the comparison of `tests/test_va_model.py` does not reach.

## 1. Runs

The headers and restored netlists come from the run below, on commit 273aff4. Each sweep is a DC sweep of ngspice on that netlist, with the node sets of the benches, ngspice's default tolerances and a 1e15 ohm shunt on every node (rshunt), and the same deck without node sets on the model. At the compliance bench's tolerances (reltol 1e-5) sweeps of this kind at -40 C and 27 C fell back on transient operating points, which the project does not trust, while the default tolerances judge a 1 % point to 0.1 %. Without the shunt the sweep at 27 C with outputs at 0 V stopped on an overflow of the kit's xhigh_po body expression during gmin stepping.

    signoff sim signoff/ptat_bias.toml supply --corner tt --out /work/wt/va/build/va_sweep/signoff -j 2 --at temp=-40,27,125 --at vdd=1.98

The supply sweeps run from 1.98 V down to 0.3 V in 10 mV steps with every output held at 0 V or at 0.6 V. The output sweep holds VDD at 1.8 V and moves the four outputs together from 0.6 V to 1.9 V. A point of the cell's supply sweep with PG outside the supply, or whose supply current leaves the ratio to the output current that it has at 1.98 V by more than 25%, or exceeds its value at 1.98 V by a fifth, lies in the state with PG near VSS or at a false solution of the sweep. Such a point is run again as a single operating point with the node sets at its own supply, and left out when that is false too. A single point whose output leaves both its neighbours by a tenth of the output at the top, such as a point in the all-off state, is left out as well.

## 2. Supply where the cell holds

The table gives the lowest supply above which output 0 stays within 1 % of its current at 1.98 V, and the points left out of the cell's sweep after their second run.

| temperature (C) | outputs at (V) | cell (V) | model (V) | cell points left out (V) |
|---|---|---|---|---|
| -40 | 0 | 1.24 | 1.23 | 1.67 |
| -40 | 0.6 | 1.25 | 1.23 | 1.67 |
| 27 | 0 | 1.16 | 1.18 | none |
| 27 | 0.6 | 1.16 | 1.18 | none |
| 125 | 0 | 1.06 | 1.10 | none |
| 125 | 0.6 | 1.12 | 1.16 | 0.71, 0.7, 0.69, 0.68, 0.67, 0.66, 0.65, 0.64, 0.63, 0.62, 0.61 |

## 3. Output current below that supply

The table gives output 0 over its value at 1.98 V, outputs at 0 V, cell / model.

| VDD (V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1.3 | 0.9975 / 0.9989 | 0.9992 / 0.9992 | 1.0001 / 0.9993 |
| 1.2 | 0.9559 / 0.9654 | 0.9971 / 0.9951 | 1.0001 / 0.9984 |
| 1.1 | 0.5710 / 0.5666 | 0.9243 / 0.9138 | 0.9987 / 0.9912 |
| 1 | 0.1968 / 0.1974 | 0.6131 / 0.5898 | 0.9343 / 0.9307 |
| 0.9 | 0.0339 / 0.0296 | 0.3116 / 0.2974 | 0.7124 / 0.7222 |
| 0.8 | 0.0037 / 0.0010 | 0.1127 / 0.1083 | 0.4788 / 0.4826 |
| 0.7 | 0.0003 / 0.0000 | 0.0252 / 0.0208 | 0.2841 / 0.2883 |
| 0.6 | 0.0000 / 0.0000 | 0.0037 / 0.0015 | 0.1416 / 0.1456 |
| 0.5 | 0.0000 / 0.0000 | 0.0004 / 0.0001 | 0.0542 / 0.0553 |

## 4. Output knee

The table gives output 0 over its value at 0.6 V against the headroom VDD - IOUT at 1.8 V, cell / model. Above VDD the output takes current back into the cell.

| headroom (V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 0.5 | 0.9991 / 0.9994 | 0.9985 / 0.9978 | 0.9872 / 0.9876 |
| 0.4 | 0.9983 / 0.9984 | 0.9934 / 0.9922 | 0.9548 / 0.9665 |
| 0.3 | 0.9922 / 0.9925 | 0.9693 / 0.9703 | 0.8605 / 0.9103 |
| 0.2 | 0.9496 / 0.9545 | 0.8559 / 0.8857 | 0.6749 / 0.7701 |
| 0.1 | 0.6963 / 0.7363 | 0.5466 / 0.6052 | 0.3888 / 0.4703 |
| 0.05 | 0.4099 / 0.4393 | 0.3037 / 0.3370 | 0.2073 / 0.2498 |
| 0 | -0.0001 / -0.0000 | -0.0001 / -0.0000 | -0.0001 / -0.0000 |
| -0.05 | -0.5503 / -0.4393 | -0.3741 / -0.3370 | -0.2389 / -0.2498 |

The headroom at which the output falls 1 %, interpolated between sweep points, is given below.

| temperature (C) | cell (V) | model (V) |
|---|---|---|
| -40 | 0.286 | 0.284 |
| 27 | 0.372 | 0.381 |
| 125 | 0.520 | 0.522 |

## 5. Fitted parameters

The drop parameters are fitted by least squares, in log and linear measure, to the cell's supply sweeps with outputs at 0 V where output 0 lies between 0.003 and 0.9995 of its value at the top, at all three temperatures at once. The headroom is the cell's at 27 C, and its slope a least-squares line through that point. The table gives the fit of this run and the value that `va/ptat_bias.va` carries.

| parameter | fit | model |
|---|---|---|
| drop_vt | 0.6569 | 0.658 |
| drop_vt_tc | -0.002953 | -0.00302 |
| drop_vov | 0.4459 | 0.445 |
| drop_vov_tc | 0.001811 | 0.00189 |
| drop_n | 1.216 | 1.1 |
| drop_knee | 8.436 | 8.4 |
| headroom | 0.3723 | 0.377 |
| headroom_tc | 0.001437 | 0.00144 |
