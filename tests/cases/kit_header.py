# ============================================================================
# kit_header.py    model headers in the form that signoff writes
# ============================================================================

import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

FILES = ("continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
         "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
         "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
         "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
         "corners/{corner}.spice", "corners/{corner}/specialized_cells.spice",
         "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")


def write(folder, corner="tt", temp=27, mismatch=False, seed=1, models=None):
    """A header for one corner and temperature; models replaces models_resistors.spice."""
    lines = [f"* {corner} temp={temp}",
             f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in FILES:
        path = KIT / name.format(corner=corner)
        if models is not None and path.name == "models_resistors.spice":
            path = models
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}"]
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header
