* ============================================================================
* toy_unused.spice    outputs that follow the voltage on IOUT3
* ============================================================================
* The testbench places .param lines for pull0 to pull2 ahead of this file:
* the change of each of IOUT0 to IOUT2 per volt on IOUT3 above 0.6 V, as a
* share of its current.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* IOUT3 holds 1.2 uA down to about 10 mV under VDD, so left open it rises to VDD
bout3 VDD IOUT3 i = 1.2u * tanh((v(VDD) - v(IOUT3)) / 0.005)

* the other outputs
bout0 VDD IOUT0 i = 1.0u * (1 + {pull0} * (v(IOUT3) - 0.6))
bout1 VDD IOUT1 i = 1.1u * (1 + {pull1} * (v(IOUT3) - 0.6))
bout2 VDD IOUT2 i = 0.9u * (1 + {pull2} * (v(IOUT3) - 0.6))

* 3 uA at 1.8 V drawn by the rest of the cell
rbleed VDD VSS 600k

* nodes that the benches set, held by sources that draw nothing from VDD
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
