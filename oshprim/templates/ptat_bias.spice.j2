* ============================================================================
* {{ name }}.spice    self-starting PTAT reference with four outputs
* ============================================================================
* Written by oshprim/layout/ptat_bias.py from its template; do not edit.

.subckt {{ name }} VDD VSS IOUT0 IOUT1 IOUT2 IOUT3

* Q1 on E1, eight Q2 units on E2, R from S2 down to E2
XPNP E1 E2 VSS pnp_array
XRES S2 E2 VSS resistor_array

* core sources, tail copy and outputs on PG, cascoded from PC
XPMOS {{ ports.ptat_bias_pmos | join(" ") }} ptat_bias_pmos

* OTA load, cascode-bias diode and detector pull-up
XLOAD {{ ports.ptat_bias_load | join(" ") }} ptat_bias_load

* OTA pair and tail, detector, start-up on PG and PC, cascode-bias sink
XNMOS {{ ports.ptat_bias_nmos | join(" ") }} ptat_bias_nmos

* kick on the detector, decoupling of PC and PG, top plates on the node
XKICK DET VDD mim_tile
{%- for tile in range(pc_tiles) %}
XCPC{{ tile }} PC VDD mim_tile
{%- endfor %}
{%- for tile in range(pg_tiles) %}
XCPG{{ tile }} PG VDD mim_tile
{%- endfor %}
.ends {{ name }}
