** ptat_bias line testbench
* ============================================================================
* line.sp    output change over the supply range
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

.param supply={vdd}
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {supply}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={supply - 0.82} v(xdut.pc)={supply - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={supply - 0.80}

* figures of a few parts in 1e4 need more than the default tolerance
.options reltol=1e-6 abstol=1e-15 vntol=1e-8

.control
alterparam supply=1.62
reset
op
print all > rails_1.txt
let current = i(vout0)
set supply1_0 = "$&current"
let current = i(vout1)
set supply1_1 = "$&current"
let current = i(vout2)
set supply1_2 = "$&current"
let current = i(vout3)
set supply1_3 = "$&current"

alterparam supply=1.98
reset
op
print all > rails_2.txt
let current = i(vout0)
set supply2_0 = "$&current"
let current = i(vout1)
set supply2_1 = "$&current"
let current = i(vout2)
set supply2_2 = "$&current"
let current = i(vout3)
set supply2_3 = "$&current"

alterparam supply=1.8
reset
op
print all > rails_3.txt
let current = i(vout0)
set supply3_0 = "$&current"
let current = i(vout1)
set supply3_1 = "$&current"
let current = i(vout2)
set supply3_2 = "$&current"
let current = i(vout3)
set supply3_3 = "$&current"

let line_sensitivity_pct_per_v = 0
let change = 100 * abs($supply2_0 - $supply1_0) / $supply3_0 / 0.36
if change gt line_sensitivity_pct_per_v
  let line_sensitivity_pct_per_v = change
end
let change = 100 * abs($supply2_1 - $supply1_1) / $supply3_1 / 0.36
if change gt line_sensitivity_pct_per_v
  let line_sensitivity_pct_per_v = change
end
let change = 100 * abs($supply2_2 - $supply1_2) / $supply3_2 / 0.36
if change gt line_sensitivity_pct_per_v
  let line_sensitivity_pct_per_v = change
end
let change = 100 * abs($supply2_3 - $supply1_3) / $supply3_3 / 0.36
if change gt line_sensitivity_pct_per_v
  let line_sensitivity_pct_per_v = change
end
echo "line_sensitivity_pct_per_v = $&line_sensitivity_pct_per_v"
.endc
.end
