** ptat_bias psrr testbench
* ============================================================================
* psrr.sp    supply rejection of the outputs at 1 MHz
* ============================================================================
* Run through oshprim.bench, which sets temp_c for the node sets.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0 dc {vdd} ac 1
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

* figures of a few parts in 1e4 need more than the default tolerance
.options reltol=1e-6 abstol=1e-15 vntol=1e-8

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
ac lin 1 1meg 1meg
let rejection0 = real(20 * log10((1 / $supply) / (abs(i(vout0)) / $on0)))
let rejection1 = real(20 * log10((1 / $supply) / (abs(i(vout1)) / $on1)))
let rejection2 = real(20 * log10((1 / $supply) / (abs(i(vout2)) / $on2)))
let rejection3 = real(20 * log10((1 / $supply) / (abs(i(vout3)) / $on3)))
let psrr_1mhz_db = rejection0
if rejection1 lt psrr_1mhz_db
  let psrr_1mhz_db = rejection1
end
if rejection2 lt psrr_1mhz_db
  let psrr_1mhz_db = rejection2
end
if rejection3 lt psrr_1mhz_db
  let psrr_1mhz_db = rejection3
end
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
