** ptat_bias dvbe testbench
* ============================================================================
* dvbe.sp    dVBE and the voltage across R against (kT/q) ln 8
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup vdd  0 {vdd}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

* simulated temperature, read back from the simulator
btemp celsius 0 v=temper

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

* figures of a few parts in 1e4 need more than the default tolerance. reltol
* is held at 1e-5 with a 1e15 ohm shunt on every node, because the extracted
* netlist of the 1:7 fault found no operating point at -40 C without the
* shunt, and at 1e-6 with it; the clean cell's figures move by under 0.001
* points (studies/tolerance/dvbe.md)
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 rshunt=1e15

.control
op
print all > rails.txt
let kelvin = v(celsius) + 273.15
let thermal = 1.380649e-23 * kelvin / 1.602176634e-19
let ideal = thermal * ln(8)
let dvbe = v(xdut.e1) - v(xdut.e2)
let across = v(xdut.s2) - v(xdut.e2)
let dvbe_error_pct = 100 * abs(dvbe / ideal - 1)
let dvbe_signed_pct = 100 * (dvbe / ideal - 1)
let resistor_voltage_error_pct = 100 * abs(across / ideal - 1)
let resistor_voltage_signed_pct = 100 * (across / ideal - 1)
let output0_ua = 1e6 * i(vout0)
let veb1_v = v(xdut.e1)
let veb2_v = v(xdut.e2)
let pg_v = v(xdut.pg)
let pc_v = v(xdut.pc)
let nb_v = v(xdut.nb)
let tail_v = v(xdut.tail)
let det_v = v(xdut.det)
echo "dvbe_error_pct = $&dvbe_error_pct"
echo "dvbe_signed_pct = $&dvbe_signed_pct"
echo "resistor_voltage_error_pct = $&resistor_voltage_error_pct"
echo "resistor_voltage_signed_pct = $&resistor_voltage_signed_pct"
echo "output0_ua = $&output0_ua"
echo "veb1_v = $&veb1_v"
echo "veb2_v = $&veb2_v"
echo "pg_v = $&pg_v"
echo "pc_v = $&pc_v"
echo "nb_v = $&nb_v"
echo "tail_v = $&tail_v"
echo "det_v = $&det_v"
.endc
.end
