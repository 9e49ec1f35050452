* ============================================================================
* toy_zero_state.spice    outputs rising through first-order lags from PG at VDD
* ============================================================================
* The testbench places .param lines for lag0 to lag3, the time constants
* of the four outputs, ahead of this file.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* PG, PC and NB carry no capacitance, so each leaves its initial condition
* on the first time step and the lags below start from there
bpgref pgref VSS v = v(VDD) - 0.82
rpg    PG    pgref 1meg
rpc    PC    VSS   1meg
rnb    NB    VSS   1meg

* share of the on state, 0 with PG at VDD and 1 with PG 0.82 V under it
bshare drive VSS v = (v(VDD) - v(PG)) / 0.82
rlag0  drive lag0 1meg
rlag1  drive lag1 1meg
rlag2  drive lag2 1meg
rlag3  drive lag3 1meg
clag0  lag0  VSS  {lag0 / 1meg}
clag1  lag1  VSS  {lag1 / 1meg}
clag2  lag2  VSS  {lag2 / 1meg}
clag3  lag3  VSS  {lag3 / 1meg}

* outputs
bout0 VDD IOUT0 i = 1.0u * v(lag0)
bout1 VDD IOUT1 i = 1.1u * v(lag1)
bout2 VDD IOUT2 i = 0.9u * v(lag2)
bout3 VDD IOUT3 i = 1.2u * v(lag3)

* other nodes that the benches set
re1   E1   VSS 1meg
rs2   S2   VSS 1meg
re2   E2   VSS 1meg
rtail TAIL VSS 1meg
rdet  DET  VSS 1meg
routa OUTA VSS 1meg
.ends ptat_bias
