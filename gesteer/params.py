"""Cell parameters and their ranges."""
import math
from dataclasses import dataclass, fields
from decimal import Decimal, InvalidOperation

TYPES = ("bias", "buf", "mux2", "dlat", "ef", "and2", "xor2", "mux4", "dlatc", "msff", "div2",
         "fill")
SITES_MAX = 64                 # fill: width in sites of the gesteer_cml site
LOADS = ("rppd", "rsil")
DRIVE_UNIT = 100e-6            # Itail of drive 1

NX_MIN, NX_MAX = 1, 10
ITAIL_MIN = 20e-6              # A

# Above 1.2 mA per emitter the collector resistance saturates the upper pair.
ITAIL_MAX_PER_EMITTER = 1.2e-3  # A

# A swing of 0.15 V would leave 1.3 % of the current in the off side of a pair at 125 C,
# over the 1 % allowed.
SWING_MIN, SWING_MAX = 0.2, 0.5  # V

# Current trees of each type that conduct at once (the cell's current is itail x trees).
TREES = {"bias": 1, "buf": 1, "mux2": 1, "dlat": 1, "ef": 2, "and2": 1, "xor2": 1,
         "mux4": 1, "dlatc": 1, "msff": 2, "div2": 2, "fill": 0}

# Tree heights each type can have; the first is the default.
LEVELS = {"bias": (1,), "buf": (1,), "ef": (1,), "fill": (1,),
          "mux2": (2,), "dlat": (2,), "and2": (2,), "xor2": (2,), "dlatc": (2,),
          "msff": (2,), "div2": (2,),
          "mux4": (1, 2)}

RES_MAX_SEGMENTS = 4           # series segments a load resistor may take in the tile
BIAS_MAX_SEGMENTS = 8          # gs_bias: series segments of Rref (rppd at Iref 100 uA takes 3)
SWITCH_WORDS = {"on": True, "off": False}

# Relative slack in comparisons, so that a value exactly at a bound (1.2 mA x nx,
# 0.672 mA x 2 trees) is not refused by floating-point rounding.
_EPS = 1e-9

_SI = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
       "u": Decimal("1e-6"), "\u00b5": Decimal("1e-6"), "m": Decimal("1e-3"),
       "k": Decimal("1e3"), "": Decimal(1)}


class ParamError(ValueError):
    """A parameter outside its allowed range; the message names the parameter and range."""


def rail_capacity() -> float:
    """Current (A) that one tile rail carries, 0.8 mA/um of Metal1 x 1.68 um = 1.344 mA."""
    from . import tech, template
    return tech.M1_MA_PER_UM * template.RAIL_W * 1e-3


def parse_number(name: str, value, unit: str = "") -> float:
    """A number from a float, an int or a string with an optional SI suffix and unit
    ("100u", "100uA", "1.2m", "0.3", "300mV"). Raises ParamError naming `name`."""
    if isinstance(value, bool):
        raise ParamError(f"{name} {value!r} is not a number")
    if isinstance(value, (int, float)):
        x = float(value)
    elif isinstance(value, str):
        s = value.strip().replace(" ", "")
        if unit and s.endswith(unit):
            s = s[: -len(unit)]
        suffix = s[-1:] if s[-1:] in _SI and s[-1:] else ""
        mant = s[: -1] if suffix else s
        try:
            x = float(Decimal(mant) * _SI[suffix])
        except (InvalidOperation, ValueError):
            raise ParamError(f"{name} {value!r} is not a number "
                             f"(write it as 100u, 1.2m or 0.0001)") from None
    else:
        raise ParamError(f"{name} {value!r} is not a number")
    if not math.isfinite(x):
        raise ParamError(f"{name} {value!r} is not a finite number")
    return x


def _int(name: str, value) -> int:
    if isinstance(value, bool):
        raise ParamError(f"{name} {value!r} is not a whole number")
    if isinstance(value, int):
        return value
    if isinstance(value, str) and value.strip().lstrip("+-").isdigit():
        return int(value.strip())
    raise ParamError(f"{name} {value!r} is not a whole number")


def si(x: float, unit: str) -> str:
    """x in engineering notation with up to 6 significant digits: 1.9e-05 -> '19 uA'."""
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(x) >= scale * (1 - 1e-12):
            return f"{x / scale:.6g} {prefix}{unit}"
    return f"{x:.6g} {unit}"


def _le(x: float, bound: float) -> bool:
    return x <= bound * (1 + _EPS)


def _ge(x: float, bound: float) -> bool:
    return x >= bound * (1 - _EPS)


@dataclass(frozen=True)
class CellParams:
    type: str
    nx: int = 1
    itail: float = 100e-6      # A
    swing: float = 0.3         # V
    load: str = "rppd"
    levels: int = None         # None: the type's default (LEVELS[type][0])
    switch: bool = True
    sites: int = 1             # fill only: its width in sites

    def __post_init__(self):
        for k, v in _normalise(self).items():
            object.__setattr__(self, k, v)

    @classmethod
    def checked(cls, **kw) -> "CellParams":
        """A CellParams from keyword values (numbers, strings with SI suffixes, "on"/"off"),
        or ParamError for a missing type, an unknown key or a value out of range."""
        known = [f.name for f in fields(cls)]
        for k in kw:
            if k not in known:
                raise ParamError(f"unknown parameter {k!r} (known: {', '.join(known)})")
        if "type" not in kw or kw["type"] is None:
            raise ParamError(f"type is missing (one of {', '.join(TYPES)})")
        return cls(**{k: v for k, v in kw.items() if v is not None})

    @classmethod
    def from_dict(cls, d: dict) -> "CellParams":
        return cls.checked(**dict(d))

    def as_dict(self) -> dict:
        return {f.name: getattr(self, f.name) for f in fields(self)}

    @property
    def trees(self) -> int:
        return TREES[self.type]

    @property
    def cell_current(self) -> float:
        return self.itail * self.trees

    @property
    def drive(self) -> int:
        return int(round(self.itail / DRIVE_UNIT))

    @property
    def name(self) -> str:
        if self.type == "bias":
            return "gs_bias"
        if self.type == "fill":
            return f"gs_fill_{self.sites}"
        return f"gs_{self.type}_{self.drive}"


def _normalise(p: CellParams) -> dict:
    """Checked and converted values of p's fields."""
    t = p.type
    if not isinstance(t, str) or t not in TYPES:
        raise ParamError(f"type {t!r} is not one of {', '.join(TYPES)}")

    nx = _int("nx", p.nx)
    if not NX_MIN <= nx <= NX_MAX:
        raise ParamError(f"nx {nx} is outside {NX_MIN} .. {NX_MAX}")

    itail = parse_number("itail", p.itail, "A")
    imax = ITAIL_MAX_PER_EMITTER * nx
    if not (_ge(itail, ITAIL_MIN) and _le(itail, imax)):
        raise ParamError(f"itail {si(itail, 'A')} is outside {si(ITAIL_MIN, 'A')} .. "
                         f"{si(imax, 'A')} ({si(ITAIL_MAX_PER_EMITTER, 'A')} per emitter "
                         f"x nx {nx})")
    cap = rail_capacity()
    trees = TREES[t]
    if not _le(itail * trees, cap):
        raise ParamError(f"itail {si(itail, 'A')}: the cell current {si(itail * trees, 'A')} "
                         f"({trees} tree{'s' if trees > 1 else ''} of {t}) is over the "
                         f"tile's rail capacity {si(cap, 'A')} (0.8 mA/um x 1.68 um of "
                         f"Metal1); itail of {t} is at most {si(cap / trees, 'A')}")

    swing = parse_number("swing", p.swing, "V")
    if not (_ge(swing, SWING_MIN) and _le(swing, SWING_MAX)):
        raise ParamError(f"swing {swing:.6g} V is outside {SWING_MIN} .. {SWING_MAX} V")

    load = p.load
    if not isinstance(load, str) or load not in LOADS:
        raise ParamError(f"load {load!r} is not one of {', '.join(LOADS)}")

    allowed = LEVELS[t]
    if p.levels is None:
        levels = allowed[0]
    else:
        levels = _int("levels", p.levels)
        if not 1 <= levels <= 2:
            raise ParamError(f"levels {levels} is outside 1 .. 2")
        if levels not in allowed:
            raise ParamError(f"levels {levels} is not allowed for type {t} "
                             f"(allowed: {' or '.join(str(a) for a in allowed)})")

    sw = p.switch
    if isinstance(sw, str) and sw.strip().lower() in SWITCH_WORDS:
        sw = SWITCH_WORDS[sw.strip().lower()]
    if not isinstance(sw, bool):
        raise ParamError(f"switch {sw!r} is not on or off")

    sites = _int("sites", p.sites)
    if t == "fill":
        if not 1 <= sites <= SITES_MAX:
            raise ParamError(f"sites {sites} is outside 1 .. {SITES_MAX}")
    elif sites != 1:
        raise ParamError(f"sites {sites}: only a fill cell takes a width in sites")

    # resistors within the tile
    if t == "bias":
        _check_rref_fits(load, nx)
    elif t != "fill":
        _check_load_fits(load, swing / itail)
    return {"nx": nx, "itail": itail, "swing": swing, "load": load, "levels": levels,
            "switch": sw, "sites": sites}


def _check_load_fits(load: str, r_ohm: float) -> None:
    """The load resistor RL = swing/itail must fit the tile in at most RES_MAX_SEGMENTS
    series segments and be no shorter than the kit allows (Rppd.e, Rsil.f)."""
    from . import design
    seg = design.RES_CHAIN_SEG_L[load]
    longest = seg * RES_MAX_SEGMENTS
    try:
        length = design.res_length(r_ohm, load)
    except ValueError:
        raise ParamError(f"load {load} of {r_ohm:.0f} ohm (swing/itail) is below the "
                         f"resistance of the device's heads") from None
    n, _ = design.segments(r_ohm, load, seg, chain_l=seg)
    if n > RES_MAX_SEGMENTS:
        raise ParamError(f"load {load} of {r_ohm:.0f} ohm (swing/itail) would be "
                         f"{length:.3f} um long, over the {longest:g} um that fit the tile "
                         f"({RES_MAX_SEGMENTS} segments of {seg} um)")
    if length < design.RES_MIN_L[load] - 1e-9:
        raise ParamError(f"load {load} of {r_ohm:.0f} ohm (swing/itail) would be "
                         f"{length:.3f} um long, under the kit's minimum of "
                         f"{design.RES_MIN_L[load]} um"
                         + ("; rsil suits currents near 1 mA" if load == "rppd" else ""))


def _check_rref_fits(load: str, nx: int) -> None:
    """The reference resistor of gs_bias, which swing and itail do not size, must fit in at
    most BIAS_MAX_SEGMENTS series segments."""
    from types import SimpleNamespace
    from . import design
    b = design.bias_sizes(SimpleNamespace(type="bias", load=load, nx=nx))
    if b.rref_segments > BIAS_MAX_SEGMENTS:
        length = design.res_length(b.rref, load)
        raise ParamError(f"load {load}: the reference resistor of gs_bias, {b.rref:.0f} ohm, "
                         f"would be {length:.3f} um long, {b.rref_segments} segments of "
                         f"{b.rref_seg_l:g} um, over the {BIAS_MAX_SEGMENTS} that fit the cell")
