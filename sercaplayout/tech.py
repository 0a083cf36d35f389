# ----------------------------------------------------------------------
# tech.py  IHP SG13G2 layers and placement rules
# ----------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "MIM":        (36, 0),
    "Substrate":  (40, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "Vmim":       (129, 0),
    "TopVia2":    (133, 0),
    "TopMetal2":  (134, 0),
}

PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ----------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------

RULES = {
    "NW.a":   0.62,   # NWell width
    "NW.b":   0.62,   # NWell space, same net
    "NW.c":   0.31,   # NWell enclosure of P+Activ
    "NW.d":   0.31,   # NWell space to N+Activ
    "NW.e":   0.24,   # NWell enclosure of NWell tie
    "NW.f":   0.24,   # NWell space to substrate tie
    "Act.a":  0.15,   # Activ width
    "Act.b":  0.21,   # Activ space
    "Gat.a":  0.13,   # GatPoly width
    "Gat.b":  0.18,   # GatPoly space
    "Gat.c":  0.18,   # GatPoly end cap over Activ
    "Gat.d":  0.07,   # GatPoly space to Activ
    "pSD.a":  0.31,   # pSD width
    "pSD.b":  0.31,   # pSD space or notch
    "pSD.c":  0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d":  0.18,   # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "Cnt.a":  0.16,   # Cont size
    "Cnt.b":  0.18,   # Cont space
    "Cnt.c":  0.07,   # Activ enclosure of Cont
    "Cnt.d":  0.07,   # GatPoly enclosure of Cont
    "Cnt.e":  0.14,   # Cont on GatPoly space to Activ
    "Cnt.f":  0.11,   # Cont on Activ space to GatPoly
    "M1.a":   0.16,   # Metal1 width
    "M1.b":   0.18,   # Metal1 space
    "M1.c1":  0.05,   # Metal1 endcap enclosure of Cont
    "M1.d":   0.09,   # Metal1 area (um2)
    "M1.e":   0.22,   # Metal1 space, wide lines
    "V1.a":   0.19,   # Via1 size
    "V1.b":   0.22,   # Via1 space
    "V1.c1":  0.05,   # Metal1 endcap enclosure of Via1
    "Mn.a":   0.20,   # Metal2 to Metal5 width
    "Mn.b":   0.21,   # Metal2 to Metal5 space
    "Mn.c1":  0.05,   # Metal(n) endcap enclosure of Via(n-1)
    "Mn.d":   0.144,  # Metal2 to Metal5 area (um2)
    "Mn.e":   0.24,   # Metal2 to Metal5 space, wide lines
    "Vn.a":   0.19,   # Via2 to Via4 size
    "Vn.b":   0.22,   # Via2 to Via4 space
    "LU.a":   20.0,   # P+Activ in NWell to NWell tie, max
    "LU.b":   20.0,   # N+Activ in PWell to substrate tie, max
    "LU.d":   6.0,    # tie Activ beyond Cont, max
}

# ----------------------------------------------------------------------
# Devices that the PCells draw correctly
# ----------------------------------------------------------------------

MOS_MIN_L        = 0.13
MOS_MIN_FINGER_W = 0.30   # narrower fingers get no contacts
MOS_FINGER_STEP  = 0.01   # finger widths off this step get no contacts


def snap(value):
    """Round a coordinate to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def pdk_root():
    """The kit folder, or an error naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set; it must name the folder holding ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SystemExit(f"error: no {KIT} kit under PDK_ROOT ({root})")
    return kit


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"
