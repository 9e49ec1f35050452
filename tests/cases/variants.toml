# ============================================================================
# variants.toml    DRC and LVS of generator sizes other than the defaults
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.8
temp    = 27

[library]
cells     = ["mim_small", "mim_wide", "res_five", "res_long", "bank_stacked", "bank_fingers",
             "pair_stacked", "pnp_array", "resistor_array", "mim_tile", "ptat_bias_pmos", "ptat_bias_load",
             "ptat_bias_nmos", "ptat_bias_bare", "ptat_bias_one"]
layout    = "build/variants/gds/{cell}.gds"
schematic = "build/variants/spice/{cell}.spice"
