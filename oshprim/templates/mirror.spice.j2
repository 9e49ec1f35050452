* ============================================================================
* {{ name }}.spice    matched MOS units in one row, {{ pattern }}
* ============================================================================
* Written by oshprim/layout/mirror.py from its template; do not edit.

.subckt {{ name }} {{ ports | join(" ") }}
{%- for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ number(device.width * device.fingers) }} l={{ number(device.length) }}{% if fingers > 1 %} nf={{ fingers }}{% endif %}
{%- endfor %}
.ends {{ name }}
