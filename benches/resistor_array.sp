** resistor_array testbench
* ============================================================================
* resistor_array.sp    resistance of R with its current forced through it
* ============================================================================

xdut a0 a1 0 resistor_array

* low end where the top of Q2 sits in the core
vlow a1 0 0.7
iforce 0 a0 1u

.control
op
let force_ua = 1e6 * i(vlow)
let low_end_v = v(a1)
let resistance_a_kohm = (v(a0) - v(a1)) / i(vlow) / 1000
echo "force_ua = $&force_ua"
echo "low_end_v = $&low_end_v"
echo "resistance_a_kohm = $&resistance_a_kohm"
.endc
.end
