** mim_tile testbench
* ============================================================================
* mim_tile.sp    capacitance between the plates at 1 MHz
* ============================================================================

xdut top bot mim_tile

* the current is taken on the bottom plate, at 0 V, to leave out
* the top plate's capacitance to the substrate
vtop top 0 dc 0 ac 1
vbot bot 0 0

.control
ac lin 1 1meg 1meg
let capacitance_ff = 1e15 * abs(imag(i(vbot))) / (2 * pi * 1e6)
echo "capacitance_ff = $&capacitance_ff"
.endc
.end
