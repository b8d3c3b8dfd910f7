"""Sizing of the cells: load and reference resistors, degeneration, mirror, switch.

Design rules (the plan's section 3 and the design review DR-1, DR-2):
- every tail source on one VB rail has the same degeneration drop V_RE;
- a single-level tree drops its spare Vbe in a series diode-connected npn13G2;
- the reference resistor Rref is of the cells' load type and sees VCC - Vbe - V(Re).
Resistor values here are first-order (sheet and head resistance of the kit's model card);
the benches measure the real ones at each corner.
"""
from dataclasses import dataclass

from .params import CellParams, DRIVE_UNIT

VCC = 2.5                      # the specification's rail, typical
V_RE = 0.2                     # degeneration drop of every tail on a VB rail (0.15 .. 0.3 V)
VBE_100U_25C = 0.792           # npn13G2 Nx=1 at 100 uA, 25 C, kit model (kit notes)
V_SWITCH = 0.03                # drop of the tree switch at drive 1 (sg13_lv_nmos, Vgs 1.2 V)
IREF = DRIVE_UNIT              # reference current of gs_bias

# Resistors: R = Rsh * l / w + 2 * Rhead / w   (l, w in um)
SHEET = {"rppd": 260.0, "rsil": 7.0}
HEAD = {"rppd": 35.0, "rsil": 0.0}
RES_W = {"rppd": 0.5, "rsil": 0.5}
RES_MAX_SEG_L = {"rppd": 5.6, "rsil": 5.6}      # longest segment that fits the tile's load band
COLUMN_MAX_SEG_L = 12.0        # longest segment in a full-height column (gs_bias's Rref)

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


def res_value(l: float, load: str, w: float = None) -> float:
    w = w or RES_W[load]
    return SHEET[load] * l / w + 2 * HEAD[load] / w


@dataclass(frozen=True)
class Sizes:
    rl: float                  # load resistor, ohm
    rl_l: float                # its length, um (one segment)
    re: float                  # tail degeneration, ohm
    re_l: float
    switch_w: float            # m
    switch_ng: int
    nx: int


def tail_sizes(p: CellParams) -> Sizes:
    rl = p.swing / p.itail
    re = V_RE / p.itail
    k = p.itail / DRIVE_UNIT
    return Sizes(rl=rl, rl_l=res_length(rl, p.load), re=re, re_l=res_length(re, "rppd"),
                 switch_w=SWITCH_W * max(1.0, k), switch_ng=SWITCH_NG, nx=p.nx)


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
    load = p.load
    w = RES_W[load]
    n = 1
    while True:
        seg = rref / n
        l = res_length(seg, load)
        if l <= COLUMN_MAX_SEG_L:
            break
        n += 1
    re_ref = (V_RE + V_SWITCH) / IREF
    return BiasSizes(iref=IREF, vb=vb, rref=rref, rref_segments=n, rref_seg_l=l,
                     re_ref=re_ref, re_ref_l=res_length(re_ref, "rppd"))
