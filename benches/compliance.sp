** ptat_bias compliance testbench
* ============================================================================
* compliance.sp    highest output voltage within 1 % of the current at 0.6 V
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd   0    {vdd}
vhold hold  0    0.6
vout0 out0  hold 0
vout1 out1  hold 0
vout2 out2  hold 0
vout3 out3  hold 0

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

* figures of a few parts in 1e4 need more than the default tolerance. reltol
* is held at 1e-5, because at 1e-6 the extracted netlist (3,076 resistors)
* found no operating point in 7 of 30 mismatch samples at ss, -40 C, node
* sets at a first solution included, while their deviations at 1e-4 to 1e-6
* agree to one step of the sixth digit (studies/tolerance/report.md)
.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
* on-state currents, the reference of every reading
op
print all > rails.txt
let on0 = i(vout0)
set on0 = "$&on0"
let on1 = i(vout1)
set on1 = "$&on1"
let on2 = i(vout2)
set on2 = "$&on2"
let on3 = i(vout3)
set on3 = "$&on3"

let supply = v(vdd)
set supply = "$&supply"
dc vhold 0.6 $supply 0.01
let points = length(v(hold))
let index = vector(points)
let bad = 0 * index
let bad = bad + (abs(i(vout0) / $on0 - 1) gt 0.01)
let bad = bad + (abs(i(vout1) / $on1 - 1) gt 0.01)
let bad = bad + (abs(i(vout2) / $on2 - 1) gt 0.01)
let bad = bad + (abs(i(vout3) / $on3 - 1) gt 0.01)
let failing = bad gt 0
let first = vecmin(failing * index + (1 - failing) * points)
if first ge points
  let compliance_v = v(hold)[points - 1]
else
  let compliance_v = v(hold)[first - 1]
end
echo "compliance_v = $&compliance_v"
.endc
.end
