** mirror testbench
* ============================================================================
* mirror.sp    four cascoded outputs against the diode-connected input
* ============================================================================
* Run through oshprim.bench --core-current, which sets core_current to the
* current of one core source at this temperature.

.param core_scale=1 hold_at_input=1

xdut vdd out0 out1 out2 out3 pc pg mirror

vsup   vdd   0   {vdd}
vinput pg    feed 0
iin    feed  0   {core_current * core_scale}

* cascode gate 0.1 V under PG, which keeps both devices of the input
* saturated from ss, -40 C to ff, 125 C
bpc pc 0 v = v(pg) - 0.1

* outputs at the input's drain voltage, or at 0.6 V as in the core
bout0 hold0 0 v = hold_at_input * v(pg) + (1 - hold_at_input) * 0.6
bout1 hold1 0 v = hold_at_input * v(pg) + (1 - hold_at_input) * 0.6
bout2 hold2 0 v = hold_at_input * v(pg) + (1 - hold_at_input) * 0.6
bout3 hold3 0 v = hold_at_input * v(pg) + (1 - hold_at_input) * 0.6
vsense0 out0 hold0 0
vsense1 out1 hold1 0
vsense2 out2 hold2 0
vsense3 out3 hold3 0

.control
op
let input = i(vinput)
let input_vsg_v = vdd - v(pg)
set input = "$&input"
set input_vsg_v = "$&input_vsg_v"
let input_vsd_v = vdd - v(xdut.i0_c)
let cascode_vsd_v = v(xdut.i0_c) - v(pg)
let current0 = i(vsense0)
let current1 = i(vsense1)
let current2 = i(vsense2)
let current3 = i(vsense3)
let mean = (current0 + current1 + current2 + current3) / 4
let output0_deviation_pct = 100 * (current0 / mean - 1)
let output1_deviation_pct = 100 * (current1 / mean - 1)
let output2_deviation_pct = 100 * (current2 / mean - 1)
let output3_deviation_pct = 100 * (current3 / mean - 1)
let output0_error_pct = 100 * (current0 / input - 1)
let output1_error_pct = 100 * (current1 / input - 1)
let output2_error_pct = 100 * (current2 / input - 1)
let output3_error_pct = 100 * (current3 / input - 1)
let output0_ua = 1e6 * current0
echo "input_vsg_v = $&input_vsg_v"
echo "input_vsd_v = $&input_vsd_v"
echo "cascode_vsd_v = $&cascode_vsd_v"
echo "output0_ua = $&output0_ua"
echo "output0_deviation_pct = $&output0_deviation_pct"
echo "output1_deviation_pct = $&output1_deviation_pct"
echo "output2_deviation_pct = $&output2_deviation_pct"
echo "output3_deviation_pct = $&output3_deviation_pct"
echo "output0_error_pct = $&output0_error_pct"
echo "output1_error_pct = $&output1_error_pct"
echo "output2_error_pct = $&output2_error_pct"
echo "output3_error_pct = $&output3_error_pct"

* gm/ID of the input from a 1 % step of its current
alterparam core_scale=1.01
reset
op
let input_gm_id = ln(1.01) / (vdd - v(pg) - $input_vsg_v)
echo "input_gm_id = $&input_gm_id"

* outputs at 0.6 V
alterparam core_scale=1
alterparam hold_at_input=0
reset
op
let output0_error_0v6_pct = 100 * (i(vsense0) / $input - 1)
let output1_error_0v6_pct = 100 * (i(vsense1) / $input - 1)
let output2_error_0v6_pct = 100 * (i(vsense2) / $input - 1)
let output3_error_0v6_pct = 100 * (i(vsense3) / $input - 1)
echo "output0_error_0v6_pct = $&output0_error_0v6_pct"
echo "output1_error_0v6_pct = $&output1_error_0v6_pct"
echo "output2_error_0v6_pct = $&output2_error_0v6_pct"
echo "output3_error_0v6_pct = $&output3_error_0v6_pct"
.endc
.end
