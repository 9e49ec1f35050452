** ptat_bias psrr cross-check
* ============================================================================
* cross_psrr.sp    output ripple from a 1 MHz sine on VDD
* ============================================================================
* Run through oshprim.bench with temp_c set. The node sets and tolerances
* are those of benches/psrr.sp.

.param ripple=10m
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 dc {vdd} sin({vdd} {ripple} 1meg)
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

.options method=gear maxord=2 reltol=1e-6 abstol=1e-15 vntol=1e-8

.control
op
foreach output 0 1 2 3
  let on = i(vout$output)
  echo "on$output = $&on"
end

* ten whole periods after five for the start to die away, on a 2 ns grid
tran 2n 15u 0 2n
linearize
let window = (time ge 5u) and (time lt 15u)
let sine = sin(2 * pi * 1e6 * time)
let cosine = cos(2 * pi * 1e6 * time)
let weight = mean(window)

* Each mean over the window is taken out first. One sample more or less in
* the window otherwise leaks the DC level into the projections, and for the
* output currents that leak is as large as the ripple itself.
let ripple_v = v(vdd) - mean(window * v(vdd)) / weight
let supply_sine = 2 * mean(window * ripple_v * sine) / weight
let supply_cosine = 2 * mean(window * ripple_v * cosine) / weight
echo "supply_sine = $&supply_sine"
echo "supply_cosine = $&supply_cosine"
foreach output 0 1 2 3
  let ripple_i = i(vout$output) - mean(window * i(vout$output)) / weight
  let in_phase = 2 * mean(window * ripple_i * sine) / weight
  let quadrature = 2 * mean(window * ripple_i * cosine) / weight
  echo "sine$output = $&in_phase"
  echo "cosine$output = $&quadrature"
end
.endc
.end
