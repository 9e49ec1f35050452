* ============================================================================
* pnp_array.spice    common-centroid PNP array, Q1 to Q2 of {{ ratio }}
* ============================================================================
* Written by oshprim/layout/pnp_array.py from its template; do not edit.

.subckt pnp_array E1 E2 VSS
{%- for unit in units %}
X{{ unit.name }} VSS VSS {{ unit.emitter }} sky130_fd_pr__pnp_05v5_W3p40L3p40
{%- endfor %}
.ends pnp_array
