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
LI_WIDTH      = 0.17    # li.1
LI_SPACE      = 0.17    # li.3
M1_WIDTH      = 0.14    # met1.1
M1_WIDE_SPACE = 0.28    # met1.3b, next to metal1 wider than 3 um
M2_WIDTH      = 0.14    # met2.1
M2_WIDE_SPACE = 0.28    # met2.3b, next to metal2 wider than 3 um
M3_WIDTH      = 0.30    # met3.1
M3_WIDE_SPACE = 0.40    # met3.3d, next to metal3 wider than 3 um
M4_WIDTH      = 0.30    # met4.1
M4_WIDE_SPACE = 0.40    # met4.5a, next to metal4 wider than 3 um
