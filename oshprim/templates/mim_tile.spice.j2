* ============================================================================
* {{ name }}.spice    {{ columns }} x {{ rows }} abutted cap_mim_m3_1 tiles
* ============================================================================
* Written by oshprim/layout/mim_tile.py from its template; do not edit.

.subckt {{ name }} TOP BOT
{%- for tile in tiles %}
X{{ tile.name }} TOP BOT {{ device }} w={{ width }} l={{ length }}
{%- endfor %}
.ends {{ name }}
