# Operating-point tolerance of the mismatch bench after extraction

This page is written by `studies/tolerance/compare.py` and is replaced on every run.

The DC benches ask for reltol 1e-6 on the schematic, where the figures differ by parts in 1e4. The extracted netlist of ptat_bias holds about 3,000 resistors, some of a few hundredths of an ohm. Each sample deck of the mismatch row is rerun below with only its `.options` line changed (abstol 1e-15 and vntol 1e-8 kept), and once more at 1e-6 with a node set on every node of the cell at the 1e-3 point. A run counts only when ngspice reports no failure, source stepping included, and every node lies within the supply.

## 1. Run

The sample folders come from the signoff command below.

| item | value |
|---|---|
| samples | `signoff sim signoff/ptat_bias.toml mismatch --samples 30` |
| folders | 30, `build/signoff/ptat_bias.sim.mismatch/spec/mismatch/` |
| rerun | `.venv/bin/python studies/tolerance/compare.py signoff sim signoff/ptat_bias.toml mismatch --samples 30 -- FOLDERS` |
| simulator | ngspice-45 : Circuit level simulation program |

## 2. Convergence and agreement

The table gives, for each setting, the samples that converged and the largest difference of any output's deviation from the run at reltol 1e-5 of the same sample, in points.

| setting | converged | largest difference |
|---|---|---|
| 1e-3 | 30 of 30 | 4.5e-05 |
| 1e-4 | 30 of 30 | 1e-06 |
| 1e-5 | 30 of 30 | 0 |
| 2e-6 | 29 of 30 | 1e-06 |
| 1e-6 | 23 of 30 | 1e-06 |
| 1e-6 from node sets | 24 of 30 | 1e-06 |

## 3. Runs without a trusted point

The runs below are void, each with the line that voided it.

| sample | setting | line |
|---|---|---|
| ss_temp_-40_sample_16 | 2e-6 | source stepping failed |
| ss_temp_-40_sample_1 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_8 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_14 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_15 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_16 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_23 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_29 | 1e-6 | source stepping failed |
| ss_temp_-40_sample_1 | 1e-6 from node sets | source stepping failed |
| ss_temp_-40_sample_8 | 1e-6 from node sets | source stepping failed |
| ss_temp_-40_sample_14 | 1e-6 from node sets | source stepping failed |
| ss_temp_-40_sample_15 | 1e-6 from node sets | source stepping failed |
| ss_temp_-40_sample_16 | 1e-6 from node sets | source stepping failed |
| ss_temp_-40_sample_26 | 1e-6 from node sets | source stepping failed |

## 4. Finding

- At reltol 1e-6, 7 of 30 samples gave no trusted operating point, and 6 of 30 gave none with every node set at the 1e-3 point.
- At reltol 1e-5, 0 of 30 samples failed.
- Where a run converged, its deviations lie within 4.5e-05 points of the 1e-5 run of the same sample, against a limit of 3 %. The figures are printed to six digits, so 1e-06 is one step of the last digit.
