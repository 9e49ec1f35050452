* ============================================================================
* toy_high_state.spice    outputs falling through first-order lags from PG at VSS
* ============================================================================
* The testbench places .param lines ahead of this file: lag0 to lag3, the
* time constants of the four outputs, and hold0 to hold3, the share of its
* on-state current that each output keeps above it (or below it, when
* negative) from the first time step on, which stands for a latched state.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* PG, PC and NB carry no capacitance, so each leaves its initial condition
* on the first time step and the lags below start from there
bpgref pgref VSS v = v(VDD) - 0.82
rpg    PG    pgref 1meg
rpc    PC    VSS   1meg
rnb    NB    VSS   1meg

* share of the on state, VDD / 0.82 with PG at VSS and 1 with PG 0.82 V
* under VDD
bshare drive VSS v = (v(VDD) - v(PG)) / 0.82
rlag0  drive lag0 1meg
rlag1  drive lag1 1meg
rlag2  drive lag2 1meg
rlag3  drive lag3 1meg
clag0  lag0  VSS  {lag0 / 1meg}
clag1  lag1  VSS  {lag1 / 1meg}
clag2  lag2  VSS  {lag2 / 1meg}
clag3  lag3  VSS  {lag3 / 1meg}

* outputs; the held share is zero at the operating point, where time is 0,
* and u(0) is one half in ngspice, so the step comes 1 ns later
bout0 VDD IOUT0 i = 1.0u * (v(lag0) + hold0 * u(time - 1n))
bout1 VDD IOUT1 i = 1.1u * (v(lag1) + hold1 * u(time - 1n))
bout2 VDD IOUT2 i = 0.9u * (v(lag2) + hold2 * u(time - 1n))
bout3 VDD IOUT3 i = 1.2u * (v(lag3) + hold3 * u(time - 1n))

* other nodes that the benches set
re1   E1   VSS 1meg
rs2   S2   VSS 1meg
re2   E2   VSS 1meg
rtail TAIL VSS 1meg
rdet  DET  VSS 1meg
routa OUTA VSS 1meg
.ends ptat_bias
