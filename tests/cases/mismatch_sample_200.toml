# ============================================================================
# mismatch_sample_200.toml    figures of the 200th mismatch sample at ss, -40 C
# ============================================================================
# Copied from the command.log of the folder ss_temp_-40.0_sample_200, whose
# header sets .option seed=200, of these two runs on commit 2a4a379 with
# benches/mismatch.sp as committed there:
#   signoff sim signoff/ptat_bias.toml mismatch --corner ss --samples 300 --at temp=-40 --schematic
#   signoff sim signoff/ptat_bias.toml mismatch --corner ss --samples 300 --at temp=-40
# The two views place their devices in another order, so one seed draws
# other mismatch on each, and the figures differ.

[schematic]
output0_deviation_pct = -0.0695664
output1_deviation_pct = 0.295477
output2_deviation_pct = -0.331729
output3_deviation_pct = 0.105818
output0_current_ua    = 0.665634

[extracted]
output0_deviation_pct = -0.700199
output1_deviation_pct = -0.4492
output2_deviation_pct = 0.467439
output3_deviation_pct = 0.68196
output0_current_ua    = 0.619124
