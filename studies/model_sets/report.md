# ptat_bias under the kit's two model sets

This page is written by `studies/model_sets/compare.py` and is replaced on every run.

The output current of ptat_bias is (kT/q) ln 8 / R, so its slope over temperature follows the temperature coefficient of the xhigh_po body. The kit carries that coefficient differently in its two model sets. In `libs.tech/combined`, which signoff loads, it sits on a model that ngspice leaves unused, and `oshprim.bench` restores it (tc1 = -2.47e-3 at the typical sheet). In `libs.tech/ngspice` it is an instance parameter of the body (tc1 = -1.47e-3, tc2 = 2.7e-6), which ngspice applies.

## 1. Run

The table below names the runs.

| set | run |
|---|---|
| libs.tech/combined, restored | `signoff sim signoff/ptat_bias.toml supply --schematic --out /work/main/build/model_sets/signoff -j 1 --at temp=-40,27,125` |
| libs.tech/ngspice, as ngspice applies it | `benches/supply.sp` on the same schematic netlist (`cells.spice` of each point, not restored), header `.lib libs.tech/ngspice/sky130.lib.spice CORNER` |

## 2. Output current

The table gives the mean of the four outputs at 1.8 V, each output held at 0.6 V.

| corner | temperature (C) | combined (uA) | ngspice (uA) | ngspice / combined |
|---|---|---|---|---|
| ss | -40 | 0.6605 | 0.7105 | 1.0758 |
| tt | 27 | 0.9969 | 1.0116 | 1.0147 |
| ff | 125 | 1.6870 | 1.5113 | 0.8959 |
