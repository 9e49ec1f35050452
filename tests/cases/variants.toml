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
             "pair_stacked"]
layout    = "build/variants/gds/{cell}.gds"
schematic = "build/variants/spice/{cell}.spice"
