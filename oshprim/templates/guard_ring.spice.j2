* ============================================================================
* guard_ring.spice    PMOS diode in an n+ ring, inside a p+ ring
* ============================================================================
* Written by oshprim/layout/guard_ring.py from its template; do not edit.

.subckt guard_ring D VDD VSS
XM1 D D VDD VDD {{ device }} w=2 l=1
.ends guard_ring
