# ============================================================================
# rules.py    SKY130 layers and rule values shared by generators and checks
# ============================================================================

# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "psdm":   (94, 20),
    "nsdm":   (93, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "met5":   (72, 20),
    "capm":   (89, 44),
}

# ----------------------------------------------------------------------------
# Rule values, um
# ----------------------------------------------------------------------------
GRID          = 0.005
TAP_SPACING   = 0.27    # diff/tap.3
CONTACT       = 0.17    # licon, mcon
TAP_WIDTH     = 0.41    # licon plus 0.12 on both sides
NWELL_TAP_ENC = 0.18    # nwell.5
CAPM_SPACING  = 0.84    # capm.2a
CAPM_M3_SPACE = 1.34    # capm.11 in the kit's Magic rules, to unrelated metal3
M3_SPACE      = 0.30    # met3.2
M4_WIDTH      = 0.30    # met4.1
M4_WIDE_SPACE = 0.40    # met4.5a, next to metal4 wider than 3 um
