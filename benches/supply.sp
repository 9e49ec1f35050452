** ptat_bias supply testbench
* ============================================================================
* supply.sp    supply current and each output at the nominal point
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {vdd}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

* figures of a few parts in 1e4 need more than the default tolerance
.options reltol=1e-6 abstol=1e-15 vntol=1e-8

.control
op
print all > rails.txt
let supply_current_ua = -1e6 * i(vsup)
let output0_ua = 1e6 * i(vout0)
let output1_ua = 1e6 * i(vout1)
let output2_ua = 1e6 * i(vout2)
let output3_ua = 1e6 * i(vout3)
echo "supply_current_ua = $&supply_current_ua"
echo "output_current_ua = $&output0_ua"
echo "output_current_ua = $&output1_ua"
echo "output_current_ua = $&output2_ua"
echo "output_current_ua = $&output3_ua"
.endc
.end
