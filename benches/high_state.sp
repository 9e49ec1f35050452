** ptat_bias high_state testbench
* ============================================================================
* high_state.sp    return from the all-on state at full supply
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets. PG and PC
* start at VSS, so every PMOS source and cascode is fully on, and NB starts
* at VDD, so every NMOS on NB is fully on. A cell with a second, high-current
* equilibrium stays there; a sound one returns to its on state.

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

* the all-on state for the transient; without uic the other nodes settle
* around it, and every extracted piece of a net is reached
.ic v(xdut.pg)=0 v(xdut.pc)=0 v(xdut.nb)={vdd}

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

tran 20n 20u 0 20n
let last = length(time) - 1
let share0 = 100 * i(vout0)[last] / $on0
let share1 = 100 * i(vout1)[last] / $on1
let share2 = 100 * i(vout2)[last] / $on2
let share3 = 100 * i(vout3)[last] / $on3
let end_error_pct = 0
foreach output 0 1 2 3
  if abs(share$output - 100) gt end_error_pct
    let end_error_pct = abs(share$output - 100)
  end
end
let high_state_output_pct = share0
foreach output 1 2 3
  if share$output gt high_state_output_pct
    let high_state_output_pct = share$output
  end
end
let start_pg_v = v(xdut.pg)[0]
let start_nb_v = v(xdut.nb)[0]
echo "end_error_pct = $&end_error_pct"
echo "high_state_output_pct = $&high_state_output_pct"
echo "start_pg_v = $&start_pg_v"
echo "start_nb_v = $&start_nb_v"
.endc
.end
