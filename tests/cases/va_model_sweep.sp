** ptat_bias model over the whole supply and output range
* ============================================================================
* va_model_sweep.sp    model currents from reversed to doubled supply
* ============================================================================
* Outputs 0 and 1 sit at 0 V and 0.6 V, output 2 tracks the supply and
* output 3 sits 0.3 V above it.

xdut vdd 0 out0 out1 out2 out3 ptat_bias

vsup  vdd  0   1.8
vout0 out0 0   0
vout1 out1 0   0.6
vout2 out2 vdd 0
vout3 out3 vdd 0.3

.control
dc vsup -0.5 3.6 0.005
wrdata sweep.txt i(vout0) i(vout1) i(vout2) i(vout3) i(vsup)
let points = length(v(vdd))
echo "points = $&points"
.endc
.end
