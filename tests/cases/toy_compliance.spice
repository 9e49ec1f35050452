* ============================================================================
* toy_compliance.spice    outputs leaving their current above a knee
* ============================================================================
* The testbench places .param lines ahead of this file: edge0 to edge3,
* the output voltage at which each output is exactly 1 % off, and sense0
* to sense3, 1 for a current that falls past the edge and -1 for one that
* rises. Each output moves by 10 %/V above a knee 0.1 V under its edge.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* outputs
bout0 VDD IOUT0 i = 1.0u * (1 - {sense0} * 0.1 * max(v(IOUT0) - {edge0} + 0.1, 0))
bout1 VDD IOUT1 i = 1.1u * (1 - {sense1} * 0.1 * max(v(IOUT1) - {edge1} + 0.1, 0))
bout2 VDD IOUT2 i = 0.9u * (1 - {sense2} * 0.1 * max(v(IOUT2) - {edge2} + 0.1, 0))
bout3 VDD IOUT3 i = 1.2u * (1 - {sense3} * 0.1 * max(v(IOUT3) - {edge3} + 0.1, 0))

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
