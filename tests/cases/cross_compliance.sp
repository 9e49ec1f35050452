** ptat_bias compliance cross-check
* ============================================================================
* cross_compliance.sp    output currents at three voltages, each its own op
* ============================================================================
* Run through oshprim.bench with temp_c and edge set, edge being the
* compliance voltage that benches/compliance.sp reported. The node sets
* and tolerances are those of that bench.

.param hold_v=0.6
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd   0    {vdd}
vhold hold  0    {hold_v}
vout0 out0  hold 0
vout1 out1  hold 0
vout2 out2  hold 0
vout3 out3  hold 0

.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

.options reltol=1e-6 abstol=1e-15 vntol=1e-8

.control
op
foreach output 0 1 2 3
  let current = i(vout$output)
  echo "on$output = $&current"
end

* at the reported voltage
alterparam hold_v={edge}
reset
op
echo "edge_v = $&v(hold)"
foreach output 0 1 2 3
  let current = i(vout$output)
  echo "edge$output = $&current"
end

* 20 mV above it
alterparam hold_v={edge + 0.02}
reset
op
echo "above_v = $&v(hold)"
foreach output 0 1 2 3
  let current = i(vout$output)
  echo "above$output = $&current"
end
.endc
.end
