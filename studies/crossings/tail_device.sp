** ptat_bias OTA tail device testbench
* ============================================================================
* tail_device.sp    VDS and VDS,sat of the OTA tail device
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets. The tail
* device is named as the schematic places it (XNMOS, unit XT0_0), so the
* deck runs only with signoff sim --schematic.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {vdd}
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

* the tolerance of benches/mismatch.sp, which converges on every sample
.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
op
print all > rails.txt
let tail_v = v(xdut.tail)
let nb_v = v(xdut.nb)
let e1_v = v(xdut.e1)
let s2_v = v(xdut.s2)
let pg_v = v(xdut.pg)
let output0_ua = 1e6 * i(vout0)
let kelvin = v(celsius) + 273.15
let ideal = 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)
let resistor_voltage_error_pct = 100 * abs((v(xdut.s2) - v(xdut.e2)) / ideal - 1)
let offset_mv = 1e3 * (v(xdut.s2) - v(xdut.e1))
echo "tail_v = $&tail_v"
echo "nb_v = $&nb_v"
echo "e1_v = $&e1_v"
echo "s2_v = $&s2_v"
echo "pg_v = $&pg_v"
echo "output0_ua = $&output0_ua"
echo "resistor_voltage_error_pct = $&resistor_voltage_error_pct"
echo "offset_mv = $&offset_mv"
let tail_vds_v = @m.xdut.xnmos.xt0_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let tail_vdsat_v = @m.xdut.xnmos.xt0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_id_ua = 1e6 * @m.xdut.xnmos.xt0_0.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_margin_mv = 1e3 * (tail_vds_v - tail_vdsat_v)
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_id_ua = $&tail_id_ua"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
