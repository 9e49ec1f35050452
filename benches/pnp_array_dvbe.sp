** pnp_array_dvbe testbench
* ============================================================================
* pnp_array_dvbe.sp    dVBE of the PNP array against (kT/q) ln 8
* ============================================================================

xdut e1 e2 0 pnp_array

* forced emitter currents
ie1 0 e1 1u
ie2 0 e2 1u

* simulated temperature, read back from the simulator
btemp celsius 0 v=temper

.control
op
let kelvin = v(celsius) + 273.15
let thermal = 1.380649e-23 * kelvin / 1.602176634e-19
let dvbe = v(e1) - v(e2)
let ideal = thermal * ln(8)
let error = 100 * abs(dvbe / ideal - 1)
let signed = 100 * (dvbe / ideal - 1)
let dvbe_mv = 1000 * dvbe
echo "dvbe_error_pct = $&error"
echo "dvbe_signed_pct = $&signed"
echo "dvbe_mv = $&dvbe_mv"
echo "temp_c = $&v(celsius)"
.endc
.end
