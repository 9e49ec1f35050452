* ============================================================================
* toy_supply.spice    outputs linear in VDD, with a bleed from VDD
* ============================================================================
* The testbench places .param lines for slope0 to slope3, the change of
* each output per volt of VDD as a share of its current at 1.8 V, ahead of
* this file.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* outputs
bout0 VDD IOUT0 i = 1.0u * (1 + {slope0} * (v(VDD) - 1.8))
bout1 VDD IOUT1 i = 1.1u * (1 + {slope1} * (v(VDD) - 1.8))
bout2 VDD IOUT2 i = 0.9u * (1 + {slope2} * (v(VDD) - 1.8))
bout3 VDD IOUT3 i = 1.2u * (1 + {slope3} * (v(VDD) - 1.8))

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
