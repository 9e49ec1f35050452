** ptat_bias startup testbench
* ============================================================================
* startup.sp    output rise, settling and peak after a VDD ramp
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 dc {vdd} pwl(0 0 10u {vdd})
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

* Under uic ngspice starts the transient from the node sets, so every node
* that they name is held at 0 V here; the operating point ignores .ic
.ic v(xdut.pg)=0 v(xdut.pc)=0 v(xdut.e1)=0 v(xdut.s2)=0 v(xdut.e2)=0 v(xdut.nb)=0
.ic v(xdut.tail)=0 v(xdut.det)=0 v(xdut.outa)=0

* Gear and a 20 ns step limit, because trapezoidal integration rings on the
* held output currents
.options method=gear maxord=2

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

* ramp from all nodes at 0 V, over twice the time allowed
tran 20n 40u 0 20n uic
let points = length(time)
let index = vector(points)
let worst = 0
let below0 = i(vout0) lt (0.9 * $on0)
let last0 = vecmax(below0 * (index + 1))
let reached0 = time[points - 1]
if last0 lt points
  let reached0 = time[last0]
end
if reached0 gt worst
  let worst = reached0
end
let below1 = i(vout1) lt (0.9 * $on1)
let last1 = vecmax(below1 * (index + 1))
let reached1 = time[points - 1]
if last1 lt points
  let reached1 = time[last1]
end
if reached1 gt worst
  let worst = reached1
end
let below2 = i(vout2) lt (0.9 * $on2)
let last2 = vecmax(below2 * (index + 1))
let reached2 = time[points - 1]
if last2 lt points
  let reached2 = time[last2]
end
if reached2 gt worst
  let worst = reached2
end
let below3 = i(vout3) lt (0.9 * $on3)
let last3 = vecmax(below3 * (index + 1))
let reached3 = time[points - 1]
if last3 lt points
  let reached3 = time[last3]
end
if reached3 gt worst
  let worst = reached3
end
let startup_time_us = 1e6 * worst
let window_us = 1e6 * time[points - 1]

* settling: from the last point of any output outside 10 % of its on-state
* current, so an overshoot or a latched high state reads late
let settled = 0
let outside0 = abs(i(vout0) / $on0 - 1) gt 0.1
let lastout0 = vecmax(outside0 * (index + 1))
let settled0 = time[points - 1]
if lastout0 lt points
  let settled0 = time[lastout0]
end
if settled0 gt settled
  let settled = settled0
end
let outside1 = abs(i(vout1) / $on1 - 1) gt 0.1
let lastout1 = vecmax(outside1 * (index + 1))
let settled1 = time[points - 1]
if lastout1 lt points
  let settled1 = time[lastout1]
end
if settled1 gt settled
  let settled = settled1
end
let outside2 = abs(i(vout2) / $on2 - 1) gt 0.1
let lastout2 = vecmax(outside2 * (index + 1))
let settled2 = time[points - 1]
if lastout2 lt points
  let settled2 = time[lastout2]
end
if settled2 gt settled
  let settled = settled2
end
let outside3 = abs(i(vout3) / $on3 - 1) gt 0.1
let lastout3 = vecmax(outside3 * (index + 1))
let settled3 = time[points - 1]
if lastout3 lt points
  let settled3 = time[lastout3]
end
if settled3 gt settled
  let settled = settled3
end
let settling_time_us = 1e6 * settled

* highest output against its on-state current
let peak_output_pct = 0
let peak0 = 100 * vecmax(i(vout0)) / $on0
if peak0 gt peak_output_pct
  let peak_output_pct = peak0
end
let peak1 = 100 * vecmax(i(vout1)) / $on1
if peak1 gt peak_output_pct
  let peak_output_pct = peak1
end
let peak2 = 100 * vecmax(i(vout2)) / $on2
if peak2 gt peak_output_pct
  let peak_output_pct = peak2
end
let peak3 = 100 * vecmax(i(vout3)) / $on3
if peak3 gt peak_output_pct
  let peak_output_pct = peak3
end

* a latched state would also hold 90 %, so the end of the window is
* reported against the on-state currents too
let end_error_pct = 0
let error0 = abs(100 * i(vout0)[points - 1] / $on0 - 100)
if error0 gt end_error_pct
  let end_error_pct = error0
end
let error1 = abs(100 * i(vout1)[points - 1] / $on1 - 100)
if error1 gt end_error_pct
  let end_error_pct = error1
end
let error2 = abs(100 * i(vout2)[points - 1] / $on2 - 100)
if error2 gt end_error_pct
  let end_error_pct = error2
end
let error3 = abs(100 * i(vout3)[points - 1] / $on3 - 100)
if error3 gt end_error_pct
  let end_error_pct = error3
end
echo "startup_time_us = $&startup_time_us"
echo "window_us = $&window_us"
echo "settling_time_us = $&settling_time_us"
echo "peak_output_pct = $&peak_output_pct"
echo "end_error_pct = $&end_error_pct"
let start_pg_v = v(xdut.pg)[0]
let start_pc_v = v(xdut.pc)[0]
let start_nb_v = v(xdut.nb)[0]
let start_det_v = v(xdut.det)[0]
echo "start_pg_v = $&start_pg_v"
echo "start_pc_v = $&start_pc_v"
echo "start_nb_v = $&start_nb_v"
echo "start_det_v = $&start_det_v"

* waveform of the datasheet's plot, written after every figure; the on-state
* columns hold the same six-digit copies that the readings above use
let on_state0 = 0 * time + $on0
let on_state1 = 0 * time + $on1
let on_state2 = 0 * time + $on2
let on_state3 = 0 * time + $on3
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) i(vout0) i(vout1) i(vout2) i(vout3) on_state0 on_state1 on_state2 on_state3
.endc
.end
