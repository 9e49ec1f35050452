** resistor_pair testbench
* ============================================================================
* resistor_pair.sp    both resistors of the interleaved pair and their ratio
* ============================================================================

xdut a0 a1 b0 b1 0 resistor_pair

* low ends where the top of Q2 sits in the core
vlowa a1 0 0.7
vlowb b1 0 0.7
iforcea 0 a0 1u
iforceb 0 b0 1u

.control
op
let force_ua = 1e6 * i(vlowa)
let low_end_v = v(a1)
let resistance_a_kohm = (v(a0) - v(a1)) / i(vlowa) / 1000
let resistance_b_kohm = (v(b0) - v(b1)) / i(vlowb) / 1000
let ratio_error_pct = 100 * (resistance_a_kohm / resistance_b_kohm - 1)
echo "force_ua = $&force_ua"
echo "low_end_v = $&low_end_v"
echo "resistance_a_kohm = $&resistance_a_kohm"
echo "resistance_b_kohm = $&resistance_b_kohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
