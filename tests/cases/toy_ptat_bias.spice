* ============================================================================
* toy_ptat_bias.spice    outputs following PG through a second-order lag
* ============================================================================
* The testbench places .param lines for zeta and sense ahead of this file.
* With sense=1 the outputs fall as PG rises, as PMOS outputs on PG do.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* ringing section at 100 kHz with damping zeta
.param ring_w={2 * 3.141592653589793 * 100k}
.param ring_c=1n
.param ring_l={1 / (ring_w * ring_w * ring_c)}
.param ring_r={2 * zeta * sqrt(ring_l / ring_c)}

* PG 0.82 V under VDD through 1 Mohm, so 2 nA moves it by 2 mV
bpgref pgref VSS v = v(VDD) - 0.82
rpg    PG    pgref 1meg

* change of PG through the ringing section
epg   drive VSS PG pgref 1
rring drive ring  {ring_r}
lring ring  resp  {ring_l}
cring resp  VSS   {ring_c}

* outputs, 5 /V of their own current on the filtered PG
bout0 VDD IOUT0 i = 1.0u * (1 - {sense} * 5 * v(resp))
bout1 VDD IOUT1 i = 1.1u * (1 - {sense} * 5 * v(resp))
bout2 VDD IOUT2 i = 0.9u * (1 - {sense} * 5 * v(resp))
bout3 VDD IOUT3 i = 1.2u * (1 - {sense} * 5 * v(resp))

* other nodes that the benches set
rpc   PC   VSS 1meg
re1   E1   VSS 1meg
rs2   S2   VSS 1meg
re2   E2   VSS 1meg
rnb   NB   VSS 1meg
rtail TAIL VSS 1meg
rdet  DET  VSS 1meg
routa OUTA VSS 1meg
.ends ptat_bias
