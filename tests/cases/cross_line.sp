** ptat_bias line cross-check
* ============================================================================
* cross_line.sp    output currents over one DC sweep of VDD
* ============================================================================
* Run through oshprim.bench with temp_c set. The node sets are those of
* benches/line.sp at the first point of the sweep, 1.62 V.

.param supply=1.62
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {supply}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

.nodeset v(xdut.pg)={supply - 0.82} v(xdut.pc)={supply - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={supply - 0.80}

.options reltol=1e-6 abstol=1e-15 vntol=1e-8

.control
dc vsup 1.62 1.98 0.01
let last = length(v(vdd)) - 1
let low_v = v(vdd)[0]
let middle_v = v(vdd)[18]
let high_v = v(vdd)[last]
echo "low_v = $&low_v"
echo "middle_v = $&middle_v"
echo "high_v = $&high_v"

* the change is taken here, because echo keeps only six digits
foreach output 0 1 2 3
  let change = i(vout$output)[last] - i(vout$output)[0]
  let middle = i(vout$output)[18]
  echo "change$output = $&change"
  echo "middle$output = $&middle"
end
.endc
.end
