** ptat_bias mismatch testbench
* ============================================================================
* mismatch.sp    deviation of each output from the mean of four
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

* figures of a few parts in 1e4 need more than the default tolerance. reltol
* is held at 1e-5, because at 1e-6 the extracted netlist (3,076 resistors)
* found no operating point in 7 of 30 samples at ss, -40 C, node sets at a
* first solution included, while the deviations at 1e-4 to 1e-6 agree to one
* step of the sixth digit (studies/tolerance/report.md)
.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
op
print all > rails.txt
let mean = (i(vout0) + i(vout1) + i(vout2) + i(vout3)) / 4
let output0_deviation_pct = 100 * (i(vout0) / mean - 1)
let output1_deviation_pct = 100 * (i(vout1) / mean - 1)
let output2_deviation_pct = 100 * (i(vout2) / mean - 1)
let output3_deviation_pct = 100 * (i(vout3) / mean - 1)
let output0_current_ua = 1e6 * i(vout0)
echo "output0_deviation_pct = $&output0_deviation_pct"
echo "output1_deviation_pct = $&output1_deviation_pct"
echo "output2_deviation_pct = $&output2_deviation_pct"
echo "output3_deviation_pct = $&output3_deviation_pct"
echo "output0_current_ua = $&output0_current_ua"
.endc
.end
