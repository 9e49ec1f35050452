** ptat_bias stability testbench
* ============================================================================
* stability.sp    output overshoot after a small current step into PG
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

.param pg_step=2n
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {vdd}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

* the step into PG is kept well under 10 nA, so that it probes the loop
* rather than moving the operating point
istep 0 xdut.pg dc 0 pwl(0 0 5u 0 5.1u {pg_step})

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

* a step this small moves an output by a few tenths of a percent, so the
* tolerances are tightened well past the defaults
.options method=gear maxord=2 reltol=1e-6 abstol=1e-16 vntol=1e-9

.control
op
print all > rails.txt
tran 20n 60u 0 20n
let points = length(time)
let before = i(vout0)[vecmax((time le 5u) * vector(points))]
let tail = time ge 55u
let final = mean(tail * i(vout0)) / mean(tail)
let after = time ge 5u
let lowest = vecmin(after * i(vout0) + (1 - after) * final)
let pg_step_overshoot_pct = 100 * (final - lowest) / (before - final)
let pg_step_change_pct = 100 * (final / before - 1)
echo "pg_step_overshoot_pct = $&pg_step_overshoot_pct"
echo "pg_step_change_pct = $&pg_step_change_pct"
.endc
.end
