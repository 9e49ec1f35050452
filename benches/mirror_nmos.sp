** mirror_nmos testbench
* ============================================================================
* mirror_nmos.sp    amplifier pair, tail copy and start-up device
* ============================================================================
* Run through oshprim.bench --core-current, which sets core_current to the
* current of one core source at this temperature.

.param step=0 detector_on=0

xdut 0 det ina inb nb outa outb pg tail mirror_nmos

vsup vdd 0 {vdd}

* tail diode fed one unit's current, as the tail copy of the PMOS bank gives it
inb vdd nb {core_current}

* inputs at the emitter voltage of Q1, half a millivolt either side when stepped
iemitter vdd emitter {core_current}
xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
bina ina 0 v = v(emitter) + step / 2
binb inb 0 v = v(emitter) - step / 2

* pair drains and the start-up drain where PG sits
vouta outa 0 1.0
voutb outb 0 1.0
vpg   pg   0 1.0
vdet  det  0 {detector_on * vdd}

.control
op
let current_a = -i(vouta)
let current_b = -i(voutb)
let tail_ua = 1e6 * (current_a + current_b)
let tail_error_pct = 100 * ((current_a + current_b) / (0.5 * @inb[dc]) - 1)
let tail_v = v(tail)
let input_v = v(emitter)
let startup_leakage_pct = 100 * (-i(vpg)) / @inb[dc]
let imbalance = current_a - current_b
set imbalance = "$&imbalance"
echo "tail_ua = $&tail_ua"
echo "tail_error_pct = $&tail_error_pct"
echo "tail_v = $&tail_v"
echo "input_v = $&input_v"
echo "startup_leakage_pct = $&startup_leakage_pct"

* offset from the change of imbalance over a 1 mV step
alterparam step=1m
reset
op
let pair_offset_mv = -$imbalance / ((-i(vouta) + i(voutb)) - $imbalance)
echo "pair_offset_mv = $&pair_offset_mv"

* start-up device switched on
alterparam step=0
alterparam detector_on=1
reset
op
let startup_current_ua = 1e6 * (-i(vpg))
echo "startup_current_ua = $&startup_current_ua"
.endc
.end
