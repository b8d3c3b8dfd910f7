"""Sizing of the cells."""
import math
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
# In a chain the inner upper heads keep 0.22 um (M1.e) off the VCC rail: rppd heads reach
# 0.43 um past the body, rsil heads 0.33 um.
RES_CHAIN_SEG_L = {"rppd": 5.2, "rsil": 5.3}
COLUMN_MAX_SEG_L = 12.0        # longest segment in a full-height column (gs_bias's Rref)
RE_MAX_SEG_L = 10.0            # longest degeneration segment: a column above the tail's emitter
RES_MIN_L = {"rppd": 0.5, "rsil": 0.5}   # um, the kit's shortest body (Rppd.e, Rsil.f)

SWITCH_W = 2.0e-6              # per drive unit
SWITCH_L = 0.13e-6
SWITCH_NG = 1

# supply filter of every switching cell: VCC -Rf- VCCI, Cf from VCCI to VEE
V_FILTER = 0.05                # Vf, the same drop in every cell, so that L1 levels match
RC_FMAX_MIN = 0.8              # Rf Cf x fmax that keeps the ripple at 5 %
RC_FMAX_AIM = 2.0              # Rf Cf x fmax aimed at
CMIM_DENSITY = 1.5e-3          # F/m2 of cap_cmim
CMIM_MIN_W = 1.14              # um, MIM.a

# Hand model of the top rate: a stage reaches 80 % of its swing in 3.3 of its delays,
# and the delay is 0.69 RL CL. CL holds the output's wiring and junctions per emitter
# (from the second opinions on gs_buf_1's extracted netlist) and the next stage's
# diffusion capacitance, tf Ic / VT with the kit model's tf.
CL_PER_EMITTER = 9.8e-15
TF = 2.08e-13
VT = 0.02585
FMAX_FACTOR = 0.87             # the bench's fmax at tt over the hand estimate, gs_buf_1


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
    # The loads end on VCCI below the VCC rail, so a single segment keeps the chain's bound.
    rl = p.swing / p.itail
    n, l = segments(rl, p.load, RES_CHAIN_SEG_L[p.load], chain_l=RES_CHAIN_SEG_L[p.load])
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


@dataclass(frozen=True)
class FilterSizes:
    vf: float                  # V
    rf: float                  # ohm
    rf_w: float                # um
    rf_l: float                # um
    fmax: float                # Hz, the hand estimate at tt
    cf: float                  # F
    cf_w: float                # um, MIM width
    cf_l: float                # um, MIM height


def fmax_estimate(p: CellParams) -> float:
    """The cell's top rate at tt by the hand model."""
    load = p.swing / p.itail
    cl = CL_PER_EMITTER * p.nx + TF * (p.itail / 2) / VT
    return FMAX_FACTOR / (2 * 3.3 * 0.69 * load * cl)


def filter_sizes(p: CellParams, mim_l: float) -> FilterSizes:
    """Rf drops Vf at the cell's current; Cf, a MIM mim_l um high, makes Rf Cf the aimed
    multiple of the top rate's period. An Rf too short for the kit at the plain width is
    drawn wider."""
    rf = V_FILTER / p.cell_current
    w = RES_W["rppd"]
    shortest = (2 * HEAD["rppd"] + SHEET["rppd"] * RES_MIN_L["rppd"]) / rf
    if shortest > w:
        w = round(math.ceil(round(shortest / 0.005, 6)) * 0.005, 3)
    l = res_length(rf, "rppd", w)
    fmax = fmax_estimate(p)
    cf = RC_FMAX_AIM / (fmax * rf)
    cf_w = max(CMIM_MIN_W, round(math.ceil(round(cf / (CMIM_DENSITY * mim_l * 1e-12) / 0.005, 6))
                                 * 0.005, 3))
    return FilterSizes(vf=V_FILTER, rf=rf, rf_w=w, rf_l=l, fmax=fmax,
                       cf=CMIM_DENSITY * cf_w * mim_l * 1e-12, cf_w=cf_w, cf_l=mim_l)
