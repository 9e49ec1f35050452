* ============================================================================
* toy_dvbe.spice    emitter and resistor voltages set by sources
* ============================================================================
* The testbench places .param lines for veb1, dvbe and across, in volts,
* ahead of this file.

.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* Q1 emitter, Q2 emitter dVBE under it, S2 the voltage across R above E2
ve1 E1 VSS {veb1}
ve2 E2 VSS {veb1 - dvbe}
vs2 S2 VSS {veb1 - dvbe + across}

* outputs
iout0 VDD IOUT0 1.0u
iout1 VDD IOUT1 1.1u
iout2 VDD IOUT2 0.9u
iout3 VDD IOUT3 1.2u

* other nodes that the benches set
bpg   PG   VSS v = v(VDD) - 0.82
rpc   PC   VSS 1meg
rnb   NB   VSS 1meg
rtail TAIL VSS 1meg
rdet  DET  VSS 1meg
routa OUTA VSS 1meg
.ends ptat_bias
