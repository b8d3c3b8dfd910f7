"""Sizing of the cells."""
from dataclasses import dataclass

from .params import CellParams, DRIVE_UNIT

VCC = 2.5                      # typical supply
V_RE = 0.2                     # degeneration drop of every tail on a VB rail (0.15 .. 0.3 V)
VBE_100U_25C = 0.792           # npn13G2 Nx=1 at 100 uA and 25 C, kit model
V_SWITCH = 0.03                # drop of the tree switch at drive 1 (sg13_lv_nmos, Vgs 1.2 V)
IREF = DRIVE_UNIT              # reference current of gs_bias

# Resistors: R = Rsh * l / w + 2 * Rhead / w   (l, w in um)
# These are first-order values from the kit's model card. The benches measure the real
# resistance at each corner.
SHEET = {"rppd": 260.0, "rsil": 7.0}
HEAD = {"rppd": 35.0, "rsil": 0.0}
RES_W = {"rppd": 0.5, "rsil": 0.5}
RES_MAX_SEG_L = {"rppd": 5.6, "rsil": 5.6}      # longest segment that fits the tile's load band
# In a chain the inner upper heads keep 0.22 um (M1.e) off the VCC rail: rppd heads reach
# 0.43 um past the body, rsil heads 0.33 um.
RES_CHAIN_SEG_L = {"rppd": 5.2, "rsil": 5.3}
COLUMN_MAX_SEG_L = 12.0        # longest segment in a full-height column (gs_bias's Rref)
RE_MAX_SEG_L = 10.0            # longest degeneration segment: a column above the tail's emitter
RES_MIN_L = {"rppd": 0.5, "rsil": 0.5}   # um, the kit's shortest body (Rppd.e, Rsil.f)

SWITCH_W = 2.0e-6              # per drive unit
SWITCH_L = 0.13e-6
SWITCH_NG = 1


def snap(x: float, grid: float = 0.005) -> float:
    return round(round(x / grid) * grid, 3)


def res_length(r_ohm: float, load: str, w: float = None) -> float:
    """Body length (um) of one resistor segment of r_ohm."""
    w = w or RES_W[load]
    body = r_ohm - 2 * HEAD[load] / w
    if body <= 0:
        raise ValueError(f"{r_ohm:.0f} ohm is below the heads' resistance of {load}")
    return snap(body * w / SHEET[load])


@dataclass(frozen=True)
class Sizes:
    rl: float                  # load resistor, ohm
    rl_segments: int           # series segments of the load (1 for the default cells)
    rl_l: float                # length of one segment, um
    re: float                  # tail degeneration, ohm
    re_segments: int           # odd: the chain ends on an upper head, beside the switch
    re_l: float
    switch: bool
    switch_w: float            # m
    switch_ng: int
    nx: int


def segments(r_ohm: float, load: str, max_l: float, odd: bool = False, chain_l: float = None):
    """The fewest series segments (odd ones only, if asked) of at most max_l um that make
    r_ohm, and the length of each; segments of a chain (more than one) at most chain_l."""
    n = 1
    while True:
        l = res_length(r_ohm / n, load)
        if l <= (max_l if n == 1 or chain_l is None else chain_l):
            return n, l
        n += 2 if odd else 1


def tail_sizes(p: CellParams) -> Sizes:
    """A tree's load, degeneration and switch. Without the switch, the degeneration also
    drops the switch's share, so that VB stays common to every tail of the row."""
    rl = p.swing / p.itail
    n, l = segments(rl, p.load, RES_MAX_SEG_L[p.load], chain_l=RES_CHAIN_SEG_L[p.load])
    switch = bool(getattr(p, "switch", True))
    re = (V_RE if switch else V_RE + V_SWITCH) / p.itail
    n_re, re_l = segments(re, "rppd", RE_MAX_SEG_L, odd=True)
    if re_l < RES_MIN_L["rppd"]:
        # Refuse it. A wider degeneration resistor would serve, but the layout does not draw one.
        raise ValueError(f"itail {p.itail * 1e3:.3g} mA: the degeneration of {re:.0f} ohm would "
                         f"be {re_l} um of rppd, under the kit's {RES_MIN_L['rppd']} um (Rppd.e)")
    k = p.itail / DRIVE_UNIT
    return Sizes(rl=rl, rl_segments=n, rl_l=l, re=re, re_segments=n_re, re_l=re_l,
                 switch=switch, switch_w=SWITCH_W * max(1.0, k), switch_ng=SWITCH_NG, nx=p.nx)


@dataclass(frozen=True)
class BiasSizes:
    iref: float
    vb: float                  # expected VB at tt
    rref: float
    rref_segments: int
    rref_seg_l: float
    re_ref: float
    re_ref_l: float


def bias_sizes(p: CellParams) -> BiasSizes:
    """gs_bias: Rref (load type) from VCC to the diode-connected reference npn13G2, whose
    emitter resistor drops V(Re) plus the tail switch's drop, so that VB matches a tail."""
    vb = VBE_100U_25C + V_RE + V_SWITCH
    rref = (VCC - vb) / IREF
    # an odd count, so that the chain from the VCC rail ends on a lower head, beside QR
    n, l = segments(rref, p.load, COLUMN_MAX_SEG_L, odd=True)
    re_ref = (V_RE + V_SWITCH) / IREF
    return BiasSizes(iref=IREF, vb=vb, rref=rref, rref_segments=n, rref_seg_l=l,
                     re_ref=re_ref, re_ref_l=res_length(re_ref, "rppd"))
