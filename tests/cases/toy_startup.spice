* ============================================================================
* toy_startup.spice    outputs following VDD through first-order lags
* ============================================================================
* The testbench places .param lines ahead of this file: lag0 to lag3, the
* time constants of the four outputs, and bump0 to bump3, the share that each
* output adds from bump_at on, decaying with bump_tau.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* copy of VDD into one RC lag per output
esupply drive VSS VDD VSS 1
rlag0   drive lag0 1meg
rlag1   drive lag1 1meg
rlag2   drive lag2 1meg
rlag3   drive lag3 1meg
clag0   lag0  VSS  {lag0 / 1meg}
clag1   lag1  VSS  {lag1 / 1meg}
clag2   lag2  VSS  {lag2 / 1meg}
clag3   lag3  VSS  {lag3 / 1meg}

* outputs at their full current with the lag at 1.8 V; the bump is zero at
* the operating point, where time is 0
bout0 VDD IOUT0 i = 1.0u * v(lag0) / 1.8 * (1 + bump0 * u(time - bump_at) * exp(-max(time - bump_at, 0) / bump_tau))
bout1 VDD IOUT1 i = 1.1u * v(lag1) / 1.8 * (1 + bump1 * u(time - bump_at) * exp(-max(time - bump_at, 0) / bump_tau))
bout2 VDD IOUT2 i = 0.9u * v(lag2) / 1.8 * (1 + bump2 * u(time - bump_at) * exp(-max(time - bump_at, 0) / bump_tau))
bout3 VDD IOUT3 i = 1.2u * v(lag3) / 1.8 * (1 + bump3 * u(time - bump_at) * exp(-max(time - bump_at, 0) / bump_tau))

* nodes that the benches set
bpg   PG   VSS v = v(VDD) - 0.82
rpc   PC   VSS 1meg
re1   E1   VSS 1meg
rs2   S2   VSS 1meg
re2   E2   VSS 1meg
rnb   NB   VSS 1meg
rtail TAIL VSS 1meg
rdet  DET  VSS 1meg
routa OUTA VSS 1meg
.ends ptat_bias
