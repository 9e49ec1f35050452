** ptat_bias loop gain testcase
* ============================================================================
* loop_gain.sp    loop gains of the ptat_bias core, broken at two gates
* ============================================================================
* Run through oshprim.core_analysis.run_deck, which places the kit header and
* the core's subcircuits ahead of this deck and sets vdd and temp_c.
*
* Two breaks, each a 0 V source in series with a gate, so that the DC operating
* point is the closed loop's:
*   vbreak, iinject  at the gates of the PMOS units on PG. The OTA output and
*                    the gate line both carry capacitance, so neither a
*                    voltage nor a current injection alone is exact there.
*                    Middlebrook's double injection, one AC run with each
*                    source, gives the loop gain T exactly.
*   vinject          at the gates of the OTA's B pair (E1 side). E1 is a
*                    26 kohm node and the gates a capacitance, so a voltage
*                    injection there is good to 1e-6 at 1 Hz. With the S2
*                    side still closed through the OTA, v(e1) / v(e1_gates)
*                    is the positive-feedback ratio dVE1 / dVS2.
* An inductor and capacitor break is not used at the B gates: the 1 F to an
* idle source would hold the gates at AC ground through the runs at PG.

.subckt loop_core vdd vss iout0 iout1 iout2 iout3 pg pg_gates e1 e1_gates
xpnp  e1 e2 vss pnp_array
xres  s2 e2 vss resistor_array
xpmos vdd e1 iout0 iout1 iout2 iout3 nb pc pg_gates s2 ptat_bias_pmos
xload vdd det nb outa pc pg ptat_bias_load
xnmos vss det e1_gates nb outa pc pg s2 tail ptat_bias_nmos
xkick det vdd mim_tile
xcpc0 pc vdd mim_tile_2x2
xcpg0 pg vdd mim_tile
.ends loop_core

xdut vdd 0 out0 out1 out2 out3 pg pg_gates e1 e1_gates loop_core

vsup  vdd  0 {vdd}
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6

vbreak  pg_gates pg dc 0 ac 0
iinject 0 pg_gates dc 0 ac 0
vinject e1_gates e1 dc 0 ac 0

* near the on state at this supply and temperature, away from the state
* with PG near VSS
.nodeset v(pg)={vdd - 0.82} v(xdut.pc)={vdd - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={vdd - 0.80}

.control
op
print all > rails.txt
let output0_ua = 1e6 * i(vout0)
echo "output0_ua = $&output0_ua"

* positive-feedback ratio
alter vinject acmag=1
ac lin 1 1 1
let ratio = v(e1) / v(e1_gates)
let feedback_ratio = real(ratio)
let feedback_phase = imag(ratio) / real(ratio)
echo "feedback_ratio = $&feedback_ratio"
echo "feedback_phase_rad = $&feedback_phase"
alter vinject acmag=0

* double injection at PG: voltage, then current
alter vbreak acmag=1
ac dec 50 1 100meg
let voltage_ratio = -v(pg) / v(pg_gates)
alter vbreak acmag=0
alter iinject acmag=1
ac dec 50 1 100meg
let forward = -i(vbreak)
let current_ratio = -forward / (forward + 1)
let tv = ac2.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_real loop_imag
.endc
.end
