** ptat_bias unused output testbench
* ============================================================================
* unused_output.sp    IOUT3 left open or tied to VSS
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

.param supply={vdd} hold3=0.6 series3=1m
xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 {supply}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3  out3    drive3  0
rout3  drive3  source3 {series3}
vhold3 source3 0       {hold3}

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(xdut.pg)={supply - 0.82} v(xdut.pc)={supply - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={supply - 0.80}

* reltol as in the mismatch deck. The 1e15 ohm shunt on every node, as in the
* dvbe deck, is needed for the open case: without it the extracted netlist
* found no operating point at ss, -40 C, and the shunts draw about 7 pA.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 rshunt=1e15

.control
* every output at 0.6 V, the reference of every reading. Each case keeps its
* currents as vectors of its own plot (op1 to op3), because a string copy
* holds six digits and the shifts lie below 1e-6
op
print all > rails_1.txt
let out0 = i(vout0)
let out1 = i(vout1)
let out2 = i(vout2)
let out3 = i(vout3)
let supply = -i(vsup)

* IOUT3 open: 1e15 ohm to its source, so the node keeps a DC path for the
* solver and carries no more than 2 fA
alterparam series3=1e15
reset
op
print all > rails_2.txt
let out0 = i(vout0)
let out1 = i(vout1)
let out2 = i(vout2)
let supply = -i(vsup)
let output3 = v(out3)

* IOUT3 tied to VSS
alterparam series3=1m
alterparam hold3=0
reset
op
print all > rails_3.txt
let out0 = i(vout0)
let out1 = i(vout1)
let out2 = i(vout2)
let out3 = i(vout3)
let supply = -i(vsup)

* largest shift of IOUT0 to IOUT2 of either sign
let open_shift_pct = 0
let shift = 100 * (op2.out0 / op1.out0 - 1)
if abs(shift) gt abs(open_shift_pct)
  let open_shift_pct = shift
end
let shift = 100 * (op2.out1 / op1.out1 - 1)
if abs(shift) gt abs(open_shift_pct)
  let open_shift_pct = shift
end
let shift = 100 * (op2.out2 / op1.out2 - 1)
if abs(shift) gt abs(open_shift_pct)
  let open_shift_pct = shift
end

let tied_shift_pct = 0
let shift = 100 * (op3.out0 / op1.out0 - 1)
if abs(shift) gt abs(tied_shift_pct)
  let tied_shift_pct = shift
end
let shift = 100 * (op3.out1 / op1.out1 - 1)
if abs(shift) gt abs(tied_shift_pct)
  let tied_shift_pct = shift
end
let shift = 100 * (op3.out2 / op1.out2 - 1)
if abs(shift) gt abs(tied_shift_pct)
  let tied_shift_pct = shift
end

let open_supply_change_ua = 1e6 * (op2.supply - op1.supply)
let tied_supply_change_ua = 1e6 * (op3.supply - op1.supply)
let held_supply_ua = 1e6 * op1.supply
let held_output3_ua = 1e6 * op1.out3
let tied_output3_ua = 1e6 * op3.out3
let open_output_v = op2.output3
echo "open_shift_pct = $&open_shift_pct"
echo "tied_shift_pct = $&tied_shift_pct"
echo "open_supply_change_ua = $&open_supply_change_ua"
echo "tied_supply_change_ua = $&tied_supply_change_ua"
echo "held_supply_ua = $&held_supply_ua"
echo "held_output3_ua = $&held_output3_ua"
echo "tied_output3_ua = $&tied_output3_ua"
echo "open_output_v = $&open_output_v"
.endc
.end
