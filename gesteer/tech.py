"""SG13G2 layers and the design rules the generator uses."""
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# (layer, datatype) as in the kit's KLayout technology (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
}

# rule values in um from the kit DRC deck (rule_decks/sg13g2_tech_default.json)
GRID = 0.005
ACT_MIN_W = 0.15          # Act.a
ACT_SPACE = 0.21          # Act.b
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
ACT_ENC_CONT = 0.07       # Cnt.c
GAT_ENC_CONT = 0.07       # Cnt.d
CONT_GAT_TO_ACT = 0.14    # Cnt.e
GAT_SPACE = 0.18          # Gat.b
GAT_END = 0.18            # Gat.c
GAT_SPACE_ACT = 0.07      # Gat.d
PSD_ENC_ACT = 0.03        # pSD.c1 (ptap)
PSD_SPACE_NACT = 0.18     # pSD.d
PSD_SPACE_NGATE = 0.30    # pSD.j
SAL_SPACE = 0.20          # Sal.d
M1_W = 0.16               # M1.a
M1_SPACE = 0.18           # M1.b
M1_ENC_CONT_END = 0.05    # M1.c1
M1_SPACE_WIDEST = 0.60    # M1.f: beside metal over 10 um wide, parallel run over 10 um
VIA = 0.19                # V1.a, Vn.a
VIA_SPACE = 0.22          # V1.b
M1_ENC_V1 = 0.01          # V1.c
M1_ENC_V1_END = 0.05      # V1.c1
MN_W = 0.20               # Metal2..5 width (M2.a)
MN_SPACE = 0.21           # M2.b
MN_ENC_V = 0.005          # Vn.c
MN_ENC_V_END = 0.05       # Vn.c1
M1_AREA = 0.09            # M1.d
MN_AREA = 0.144           # M2.d, Mn.d
MN_SPACE_WIDE = 0.24      # Mn.e: beside metal over 0.39 wide, parallel run over 1 um
TV1 = 0.42                # TV1.a
M5_ENC_TV1 = 0.10         # TV1.c
TM1_ENC_TV1 = 0.42        # TV1.d
TM1_W = 1.64              # TM1.a
TM1_SPACE = 1.64          # TM1.b
M5_ENC_MIM = 0.60         # MIM.c
TM1_MIM_SPACE = 0.60      # MIM.e
MIM_ENC_TV1 = 0.36        # MIM.d

# Current densities at 105 C (the kit's process specification, section 2.15). The metals
# keep 20 % back for 125 C.
M1_MA_PER_UM = 0.8
CONT_MA = 0.3
VIA_MA = 0.4


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"PDK_ROOT={root} holds no {KIT} kit")
    return kit
