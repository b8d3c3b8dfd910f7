"""Sizing of the cells."""
import math
from dataclasses import dataclass

from . import tech
from .params import CellParams, DRIVE_UNIT, SWING_MIN

VCC = 2.5                      # typical supply
V_RE = 0.2                     # degeneration drop of every tail on a VB rail (0.15 .. 0.3 V)
VBE_100U_25C = 0.792           # npn13G2 Nx=1 at 100 uA and 25 C, kit model
V_SWITCH = 0.03                # drop of the tree switch at drive 1 (sg13_lv_nmos, Vgs 1.2 V)
IREF = DRIVE_UNIT              # reference current of gs_bias

# Resistors: R = Rsh * l / w + 2 * Rhead / w   (l, w in um)
# These are first-order values from the kit's model card. The benches measure the real
# resistance at each corner.
SHEET = {"rppd": 260.0, "rsil": 7.0}
HEAD = {"rppd": 35.0, "rsil": 4.5}      # ohm um at each end (RCRPPD, RCRSIL)
RES_W = {"rppd": 0.5, "rsil": 0.5}
# In a chain the inner upper heads keep 0.22 um (M1.e) off the VCC rail: rppd heads reach
# 0.43 um past the body, rsil heads 0.33 um.
RES_CHAIN_SEG_L = {"rppd": 5.2, "rsil": 5.3}
COLUMN_MAX_SEG_L = 12.0        # longest segment in a full-height column (gs_bias's Rref)
# Longest degeneration segment. Its upper head then stays under the Metal1 wire that takes
# Y_P under the load band where the loads reach past the pair (layout/buf.py).
RE_MAX_SEG_L = 3.6
RES_MIN_L = {"rppd": 0.5, "rsil": 0.5}   # um, the kit's shortest body (Rppd.e, Rsil.f)
LOAD_MAX_SEGMENTS = 12         # series segments of one load, laid over the npn row

# Current limits from the SG13G2 Process Specification (Rev. 1.2, 11 years at 105 C).
# rppd: IMRPPD, 1.2 mA/um of width (section 2.8). rsil has no body limit there: "limited by
# contacts" (section 2.7), and a contact carries 0.3 mA (section 2.15, tech.CONT_MA).
BODY_MA_PER_UM = {"rppd": 1.2, "rsil": None}
# Each head of an rppd or rsil PCell is one bar contact across the width. It is counted as
# the square contacts that the width holds, as the kit's PCell code counts them
# (utility_functions.CbResCurrent): (w - 2 x 0.07 + 0.18) / 0.34, rounded down.
HEAD_CONT_PITCH = tech.CONT + tech.CONT_SPACE
HEAD_CONT_EDGE = 2 * tech.GAT_ENC_CONT - tech.CONT_SPACE

SWITCH_W = 2.0e-6              # per drive unit
SWITCH_L = 0.13e-6

# Keeper of a switched tail: a diode-connected sg13_lv_nmos from SW to VEE. With EN low it
# holds the tree at a trickle of about 0.4 % of the tail current, so that the tail's
# collector does not float up towards the pair's inputs and overshoot vce_max when EN rises.
# It is 0.15 um x 2 um at one drive unit, wider above it and longer below it. Its current
# grows only as about (W/L)^0.6, because its Vgs is VB less the tail's Vbe at the trickle.
KEEPER_W = 0.15                # um
KEEPER_L = 2.0                 # um
KEEPER_L_POWER = 1.25          # below one drive unit, L grows as drive^-1.25 (15 um at 20 uA)

# The switch stands below the upper head of the last degeneration segment, whose lower edge
# lies SWITCH_HEAD_Y um above the cell's bottom plus the segment's length (layout/buf.py).
# One finger needs 2.24 um under its Activ for the gate contact and the EN pin. Several
# fingers are joined by a poly bar below and a drain bar at the head, and need 1.68 um.
SWITCH_HEAD_Y = 3.44
SWITCH_BELOW_ONE = 2.24
SWITCH_BELOW_FINGERS = 1.68

# supply filter of every switching cell: VCC -Rf- VCCI, Cf from VCCI to VEE
V_FILTER = 0.05                # Vf, the same drop in every cell, so that L1 levels match
RC_FMAX_MIN = 0.8              # Rf Cf x fmax that keeps the ripple at 5 %
RC_FMAX_AIM = 2.0              # Rf Cf x fmax aimed at
CMIM_DENSITY = 1.5e-3          # F/m2 of cap_cmim
CMIM_MIN_W = 1.14              # um, MIM.a
CMIM_MIN_AREA = 1.3            # um2 of one cap_cmim, MIM.f
CMIM_MAX_AREA = 5625.0         # um2 of one cap_cmim, MIM.g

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


def up(x: float, grid: float = 0.005) -> float:
    return round(math.ceil(round(x / grid, 6)) * grid, 3)


def res_length(r_ohm: float, load: str, w: float = None) -> float:
    """Body length (um) of one resistor segment of r_ohm."""
    w = w or RES_W[load]
    body = r_ohm - 2 * HEAD[load] / w
    if body <= 0:
        raise ValueError(f"{r_ohm:.0f} ohm is below the heads' resistance of {load}")
    return snap(body * w / SHEET[load])


def head_contacts(w: float) -> int:
    """Square contacts that a head w um wide counts as."""
    return max(1, math.floor(round((w - HEAD_CONT_EDGE) / HEAD_CONT_PITCH, 6)))


def res_current_limit(load: str, w: float) -> float:
    """Current (A) that one segment w um wide may carry: its body and its head contacts."""
    limit = head_contacts(w) * tech.CONT_MA * 1e-3
    if BODY_MA_PER_UM[load] is not None:
        limit = min(limit, BODY_MA_PER_UM[load] * w * 1e-3)
    return limit


def current_width(load: str, current: float) -> float:
    """The narrowest width (um, at least the plain one) whose segment carries current."""
    w = RES_W[load]
    contacts = math.ceil(round(current / (tech.CONT_MA * 1e-3), 6))
    w = max(w, up(contacts * HEAD_CONT_PITCH + HEAD_CONT_EDGE))
    if BODY_MA_PER_UM[load] is not None:
        w = max(w, up(current * 1e3 / BODY_MA_PER_UM[load]))
    while res_current_limit(load, w) < current * (1 - 1e-9):
        w = round(w + 0.005, 3)
    return w


def min_length_width(r_ohm: float, load: str) -> float:
    """The narrowest width (um) at which one segment of r_ohm is no shorter than the kit's
    minimum body."""
    w = up((2 * HEAD[load] + SHEET[load] * RES_MIN_L[load]) / r_ohm)
    while res_length(r_ohm, load, w) < RES_MIN_L[load] - 1e-9:
        w = round(w + 0.005, 3)
    return w


@dataclass(frozen=True)
class Sizes:
    rl: float                  # load resistor, ohm
    rl_segments: int           # series segments of the load (1 for the default cells)
    rl_l: float                # length of one segment, um
    re: float                  # tail degeneration, ohm
    re_segments: int           # odd: the chain ends on an upper head, beside the switch
    re_l: float
    switch: bool
    switch_w: float            # m, all fingers
    switch_ng: int
    nx: int
    rl_w: float = 0.5          # um
    re_w: float = 0.5          # um
    keeper_w: float = KEEPER_W  # um
    keeper_l: float = KEEPER_L  # um


def segments(r_ohm: float, load: str, max_l: float, odd: bool = False, chain_l: float = None,
             w: float = None):
    """The fewest series segments (odd ones only, if asked) of at most max_l um that make
    r_ohm, and the length of each; segments of a chain (more than one) at most chain_l."""
    n = 1
    while True:
        l = res_length(r_ohm / n, load, w)
        if l <= (max_l if n == 1 or chain_l is None else chain_l):
            return n, l
        n += 2 if odd else 1


def sized_chain(r_ohm: float, load: str, current: float, max_l: float, odd: bool = False,
                chain_l: float = None):
    """(segments, length, width) of a chain of r_ohm carrying current: as wide as the current
    needs, and wider where one segment would be under the kit's minimum length."""
    w = current_width(load, current)
    n, l = segments(r_ohm, load, max_l, odd, chain_l, w)
    if l < RES_MIN_L[load] - 1e-9:
        w = max(w, min_length_width(r_ohm / n, load))
        n, l = segments(r_ohm, load, max_l, odd, chain_l, w)
    return n, l, w


def switch_fingers(total_w: float, re_l: float):
    """(fingers, finger width in um) of a switch total_w um wide below a degeneration
    segment re_l um long. One finger where it fits, else the fewest that fit, each rounded
    up to the grid."""
    head = SWITCH_HEAD_Y + re_l
    if total_w <= head - SWITCH_BELOW_ONE + 1e-9:
        return 1, total_w
    room = head - SWITCH_BELOW_FINGERS
    fewest = max(2, math.ceil(round(total_w / room, 6)))

    # Prefer a count that splits the width exactly on the grid, up to three more fingers.
    for ng in range(fewest, fewest + 4):
        finger = round(total_w / ng, 6)
        if abs(finger - snap(finger)) < 1e-6:
            return ng, snap(finger)
    return fewest, up(total_w / fewest)


def tail_sizes(p: CellParams) -> Sizes:
    """A tree's load, degeneration and switch. Without the switch, the degeneration also
    drops the switch's share, so that VB stays common to every tail of the row."""
    # The loads end on VCCI below the VCC rail, so a single segment keeps the chain's bound.
    # Each load carries the whole tail current when its side is on.
    rl = p.swing / p.itail
    seg = RES_CHAIN_SEG_L[p.load]
    n, l, w = sized_chain(rl, p.load, p.itail, seg, chain_l=seg)
    if n > LOAD_MAX_SEGMENTS:
        raise ValueError(
            f"swing {p.swing * 1e3:.0f} mV: the {p.load} load of {rl:.0f} ohm would be "
            f"{n} segments of {l:g} x {w:g} um (the width that {_ua(p.itail)} needs), over the "
            f"{LOAD_MAX_SEGMENTS} that the cell holds; {swing_that_fits(p, LOAD_MAX_SEGMENTS)}")
    src = source_sizes(p, p.itail)
    return Sizes(rl=rl, rl_segments=n, rl_l=l, re=src.re, re_segments=src.re_segments,
                 re_l=src.re_l, switch=src.switch, switch_w=src.switch_w,
                 switch_ng=src.switch_ng, nx=p.nx, rl_w=w, re_w=src.re_w,
                 keeper_w=src.keeper_w, keeper_l=src.keeper_l)


@dataclass(frozen=True)
class SourceSizes:
    re: float                  # degeneration of each source, ohm
    re_segments: int
    re_l: float
    re_w: float
    switch: bool
    switch_w: float            # m, all fingers
    switch_ng: int
    nx: int
    keeper_w: float            # um
    keeper_l: float            # um


def keeper_size(switched: float) -> tuple:
    """(width, length) in um of the keeper of a switch that carries `switched` (A)."""
    drive = switched / DRIVE_UNIT
    if drive >= 1:
        return up(KEEPER_W * drive), KEEPER_L
    return KEEPER_W, up(KEEPER_L * drive ** -KEEPER_L_POWER)


def source_sizes(p, switched: float) -> SourceSizes:
    """The degeneration of a current source of p.itail and the tree switch that carries
    `switched` (A) at the same drop as a drive-1 switch. Without the switch, the degeneration
    also drops the switch's share, so that VB stays common to every tail of the row."""
    switch = bool(getattr(p, "switch", True))
    re = (V_RE if switch else V_RE + V_SWITCH) / p.itail
    n_re, re_l, re_w = sized_chain(re, "rppd", p.itail, RE_MAX_SEG_L, odd=True)
    switch_w = SWITCH_W * max(1.0, switched / DRIVE_UNIT)
    ng, finger = switch_fingers(round(switch_w * 1e6, 3), re_l)
    if ng > 1:
        switch_w = round(ng * finger, 3) * 1e-6
    keeper_w, keeper_l = keeper_size(switched)
    return SourceSizes(re=re, re_segments=n_re, re_l=re_l, re_w=re_w, switch=switch,
                       switch_w=switch_w, switch_ng=ng, nx=p.nx, keeper_w=keeper_w,
                       keeper_l=keeper_l)


def ef_sizes(p: CellParams) -> SourceSizes:
    """gs_ef: two sources of p.itail on one switch."""
    return source_sizes(p, p.cell_current)


def _ua(current: float) -> str:
    return f"{current * 1e6:.0f} uA"


def largest_swing(p, most: int):
    """The largest swing (whole mV, under p's) whose load takes at most `most` segments at
    p's itail, or None if no swing from SWING_MIN does."""
    seg = RES_CHAIN_SEG_L[p.load]
    for mv in range(round(p.swing * 1e3) - 1, round(SWING_MIN * 1e3) - 1, -1):
        n, _, _ = sized_chain(mv * 1e-3 / p.itail, p.load, p.itail, seg, chain_l=seg)
        if n <= most:
            return mv
    return None


def swing_that_fits(p, most: int) -> str:
    mv = largest_swing(p, most)
    if mv is None:
        return f"at itail {_ua(p.itail)} no swing from {SWING_MIN * 1e3:.0f} mV fits"
    return f"at itail {_ua(p.itail)} the swing can be at most {mv} mV"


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
    cf_widths: tuple           # um, cf_w as the cap_cmim side by side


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
    w = max(min_length_width(rf, "rppd"), current_width("rppd", p.cell_current))
    l = res_length(rf, "rppd", w)
    fmax = fmax_estimate(p)
    cf = RC_FMAX_AIM / (fmax * rf)
    cf_w = max(CMIM_MIN_W, up(cf / (CMIM_DENSITY * mim_l * 1e-12)))
    return FilterSizes(vf=V_FILTER, rf=rf, rf_w=w, rf_l=l, fmax=fmax,
                       cf=CMIM_DENSITY * cf_w * mim_l * 1e-12, cf_w=cf_w, cf_l=mim_l,
                       cf_widths=mim_widths(cf_w, mim_l))


def mim_widths(width: float, height: float) -> tuple:
    """A MIM width um wide and height um high as the fewest cap_cmim side by side that each
    keep within MIM.g. The widths stay on the grid and add up to width exactly."""
    for name, x in (("width", width), ("height", height)):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"MIM {name} {x!r} is not a number")
        if x < CMIM_MIN_W - 1e-9:
            raise ValueError(f"MIM {name} {x:g} um is under MIM.a's {CMIM_MIN_W} um")
        if abs(x / tech.GRID - round(x / tech.GRID)) > 1e-6:
            raise ValueError(f"MIM {name} {x:g} um is off the {tech.GRID} um grid")

    # fewest devices, then the grid steps shared out as evenly as they go
    widest = round(math.floor(round(CMIM_MAX_AREA / height / tech.GRID, 6)) * tech.GRID, 3)
    if widest < CMIM_MIN_W - 1e-9:
        raise ValueError(f"a MIM {height:g} um high is over MIM.g's {CMIM_MAX_AREA:g} um2 "
                         f"at MIM.a's {CMIM_MIN_W} um width")
    steps, widest_steps = round(width / tech.GRID), round(widest / tech.GRID)
    count = math.ceil(steps / widest_steps)
    base, extra = divmod(steps, count)
    widths = tuple(round((base + (k < extra)) * tech.GRID, 3) for k in range(count))

    # every device within MIM.a and MIM.f
    for w in widths:
        if w < CMIM_MIN_W - 1e-9 or w * height < CMIM_MIN_AREA - 1e-9:
            raise ValueError(f"a cap_cmim {w:g} x {height:g} um (of a MIM {width:g} um wide) "
                             f"is under MIM.a or MIM.f")
    return widths
