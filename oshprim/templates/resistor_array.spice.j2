* ============================================================================
* {{ name }}.spice    xhigh_po units in one row, {{ pattern }}
* ============================================================================
* Written by oshprim/layout/resistor_array.py from its template; do not edit.

.subckt {{ name }} {{ ports | join(" ") }}
{%- for unit in units %}
X{{ unit.name }} {{ unit.first }} {{ unit.second }} VSS {{ device }} l={{ length }}
{%- endfor %}
.ends {{ name }}
