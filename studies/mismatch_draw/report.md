# 300 mismatch samples of ptat_bias at ss, -40 C

The mismatch row takes 30 samples at each corner and temperature. A draw of 300 samples at the point of least current, ss and -40 C, was run on the schematic and on the extracted netlist to show that every sample gives an operating point, and how far the 30-sample rows stand from the limit of 3 %. The bench is `benches/mismatch.sp` at reltol 1e-5, abstol 1e-15 and vntol 1e-8, as committed in 2a4a379.

## 1. Runs

The two draws were run with the commands below, on commit 2a4a379 with the views of `make views`. Each sample's header sets `.option seed=N` for sample N.

| view | command |
|---|---|
| schematic | `signoff sim signoff/ptat_bias.toml mismatch --corner ss --samples 300 --at temp=-40 --schematic` |
| extracted | `signoff sim signoff/ptat_bias.toml mismatch --corner ss --samples 300 --at temp=-40` |

## 2. Convergence

Every sample of both draws printed its four deviations, and the runner found every node of the cell within the supply.

| view | samples with figures | ngspice failures |
|---|---|---|
| schematic | 300 of 300 | none |
| extracted | 300 of 300 | none |

## 3. Spread

The table gives the mean plus or minus 3 sigma that signoff sim printed for each output over the 300 samples, the worst of the two ends.

| output | schematic (%) | extracted (%) |
|---|---|---|
| IOUT0 | 1.7032 | -1.6480 |
| IOUT1 | 1.7333 | 1.6864 |
| IOUT2 | -1.6372 | -1.5326 |
| IOUT3 | -1.6279 | 1.7112 |

The worst end is 1.73 % on the schematic and 1.71 % after extraction, against a limit of 3 %. The sigma of the output current over its mean was 0.0271 on the schematic and 0.0266 after extraction.

## 4. Sample 200

With the deck's first tolerance, reltol 1e-6, sample 200 of the schematic draw found no operating point: Newton, gmin stepping and source stepping failed, and ngspice fell back on a transient operating point, which the runner rejects. The deck has run at reltol 1e-5 since the extraction of the layout, for the reason given in `studies/tolerance/report.md`. The restored deck of sample 200 was rerun at each tolerance with `sweep` of `studies/tolerance/compare.py`, abstol and vntol unchanged. The table gives the deviation of IOUT0 in each run.

| setting | schematic (%) | extracted (%) |
|---|---|---|
| reltol 1e-3 | -0.0695782 | -0.700303 |
| reltol 1e-4 | -0.0695664 | -0.700199 |
| reltol 1e-5, the deck's | -0.0695664 | -0.700199 |
| reltol 2e-6 | -0.0695664 | -0.700199 |
| reltol 1e-6 | source stepping failed | -0.700198 |
| reltol 1e-6, every node set at the 1e-3 point | -0.0695664 | -0.700199 |

At reltol 1e-5 the sample converges on both views and agrees with every converged run at 1e-6 to one step of the sixth digit. On the schematic the two-pass method of the last row also reaches it at 1e-6, but on the extracted netlist that method failed in 6 of 30 samples (`studies/tolerance/report.md`), so the deck keeps the single operating point at 1e-5. `tests/test_mismatch_sample.py` rebuilds sample 200 from the header of signoff sim's first sample with only its seed line changed, runs it on both views and requires every figure, equal to the values above to six digits. The two views place their devices in another order, so the same seed draws other mismatch on each.
