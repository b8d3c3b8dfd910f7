"""Cell parameters and their ranges."""
import math
import re
from dataclasses import dataclass, fields
from decimal import Decimal

TYPES = ("bias", "buf", "mux2", "dlat", "ef", "and2", "xor2", "mux4", "dlatc", "msff", "div2",
         "fill")
SITES_MAX = 64                 # fill: width in sites of the gesteer_cml site
LOADS = ("rppd", "rsil")
DRIVE_UNIT = 100e-6            # Itail of drive 1

NX_MIN, NX_MAX = 1, 10
ITAIL_MIN = 20e-6              # A

# The cell's name holds itail in uA and swing in mV, so finer values are refused.
ITAIL_STEP = 1e-6              # A
SWING_STEP = 1e-3              # V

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

# Parameters that the cells without a tree take. gs_bias has its own reference current and
# no tail, and a filler has no devices, so any other parameter off its default is refused:
# it would name a second set with the name of the first.
TAKES = {"bias": ("nx", "load"), "fill": ("sites",)}

SWITCH_WORDS = {"on": True, "off": False}

# Relative slack in comparisons, so that a value exactly at a bound (1.2 mA x nx,
# 0.672 mA x 2 trees) is not refused by floating-point rounding.
EPS = 1e-9

_SI = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
       "u": Decimal("1e-6"), "m": Decimal("1e-3"), "k": Decimal("1e3"), "": Decimal(1)}

# numbers in ASCII: sign, digits, point and exponent
_MANTISSA = r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
_WHOLE = re.compile(r" *[+-]?[0-9]+ *")
_MICRO = ("\u00b5", "\u03bc")   # micro sign, Greek mu


class ParamError(ValueError):
    """A parameter outside its allowed range; the message names the parameter and range."""


def rail_capacity() -> float:
    """Current (A) that one tile rail carries, 0.8 mA/um of Metal1 x 1.68 um = 1.344 mA."""
    from . import tech, template
    return tech.M1_MA_PER_UM * template.RAIL_W * 1e-3


def parse_number(name: str, value, unit: str = "") -> float:
    """A number from a float, an int or a string with an optional SI prefix and unit
    ("100u", "100uA", "1.2m", "0.3", "300mV"). Raises ParamError naming `name`."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ParamError(f"{name} {value!r} is not a number")
    number = _from_text(name, value, unit) if isinstance(value, str) else value
    try:
        x = float(number)
    except OverflowError:
        x = math.inf
    if not math.isfinite(x):
        raise ParamError(f"{name} {value!r} is not a finite number")
    return x


def _from_text(name: str, value: str, unit: str) -> Decimal:
    # refuse characters past ASCII, and write the value again where micro was the one
    if not value.isascii():
        fixed = value
        for sign in _MICRO:
            fixed = fixed.replace(sign, "u")
        if fixed != value and fixed.isascii():
            raise ParamError(f"{name} {value!r} is not a number (write u for micro: "
                             f"{fixed.strip()})")
        raise ParamError(f"{name} {value!r} is not a number (write it in ASCII, as 100u, "
                         f"1.2m or 0.0001)")

    # split the number, its prefix and its unit
    found = re.fullmatch(f" *({_MANTISSA}) *([{''.join(_SI)}]?)(?:{unit})? *", value)
    if not found:
        raise ParamError(f"{name} {value!r} is not a number "
                         f"(write it as 100u, 1.2m or 0.0001)")
    try:
        return Decimal(found[1]) * _SI[found[2]]
    except ArithmeticError:
        return Decimal("Infinity")


def _int(name: str, value) -> int:
    if isinstance(value, bool):
        raise ParamError(f"{name} {value!r} is not a whole number")
    if isinstance(value, int):
        return value
    if isinstance(value, str) and not value.isascii():
        raise ParamError(f"{name} {value!r} is not a whole number (write it in ASCII "
                         f"digits, 0 to 9)")
    if isinstance(value, str) and _WHOLE.fullmatch(value):
        try:
            return int(value)
        except ValueError:
            raise ParamError(f"{name} has {len(value.strip())} digits, too many for a "
                             f"whole number") from None
    raise ParamError(f"{name} {value!r} is not a whole number")


def _keyword(name: str, value, words) -> str:
    """value if it is one of words, else ParamError, which adds the case rule where the
    value differs from a word in case only."""
    if isinstance(value, str) and value in words:
        return value
    text = f"{name} {value!r} is not one of {', '.join(words)}"
    raise ParamError(text + _case_note(value, words))


def _case_note(value, words) -> str:
    return " (keywords are lower case)" if isinstance(value, str) and \
        value.lower() in words else ""


def _steps(name: str, x: float, step: float, unit: str, prefix: str) -> int:
    """x as a whole number of steps, or ParamError naming the two nearest."""
    n = x / step
    whole = round(n)
    if abs(n - whole) > 1e-6:
        lo = math.floor(n)
        raise ParamError(f"{name} {si(x, unit)} is not a whole number of {prefix}{unit}, "
                         f"the step the cell's name holds (write {lo}{prefix} or "
                         f"{lo + 1}{prefix})")
    return whole


def si(x: float, unit: str) -> str:
    """x in engineering notation with up to 6 significant digits: 1.9e-05 -> '19 uA'."""
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(x) >= scale * (1 - 1e-12):
            return f"{x / scale:.6g} {prefix}{unit}"
    return f"{x:.6g} {unit}"


def _le(x: float, bound: float) -> bool:
    return x <= bound * (1 + EPS)


def _ge(x: float, bound: float) -> bool:
    return x >= bound * (1 - EPS)


def drive_text(itail_ua: int) -> str:
    """itail / 100 uA with the digits it needs and p for the point: 50 -> '0p5'."""
    whole, hundredths = divmod(itail_ua, 100)
    if not hundredths:
        return str(whole)
    return f"{whole}p{hundredths:02d}".rstrip("0")


def cell_name(values: dict) -> str:
    """The name of the cell of checked values (the fields of CellParams)."""
    t = values["type"]
    if t == "fill":
        return f"gs_fill_{values['sites']}"
    if t == "bias":
        name = "gs_bias"
    else:
        name = f"gs_{t}_{drive_text(round(values['itail'] / ITAIL_STEP))}"

    # suffixes for values off the default, in this order
    if values["nx"] > 1:
        name += f"_x{values['nx']}"
    swing_mv = round(values["swing"] / SWING_STEP)
    if swing_mv != round(DEFAULTS["swing"] / SWING_STEP):
        name += f"_s{swing_mv}"
    if values["load"] == "rsil":
        name += "_rsil"
    if len(LEVELS[t]) > 1 and values["levels"] != LEVELS[t][0]:
        name += f"_l{values['levels']}"
    if not values["switch"]:
        name += "_nosw"
    return name


@dataclass(frozen=True)
class CellParams:
    type: str
    nx: int = 1
    itail: float = 100e-6      # A, whole uA
    swing: float = 0.3         # V, whole mV
    load: str = "rppd"
    levels: int = None         # None: the type's default (LEVELS[type][0])
    switch: bool = True
    sites: int = 1             # fill only: its width in sites

    def __post_init__(self):
        for k, v in _normalise(self).items():
            object.__setattr__(self, k, v)

    @classmethod
    def checked(cls, **kw) -> "CellParams":
        """A CellParams from keyword values, or ParamError for a missing type, an unknown
        key or a value out of range.

        Keywords (type, load and switch) are lower case, as in the cell names: "buf",
        "rsil", "on", "off". A number is an int, a float or a string in ASCII with an
        optional SI prefix (f, p, n, u, m or k, case-sensitive) and unit, such as "100u",
        "100uA", "1.2m" or "300mV". Spaces may stand around it and before its prefix. Micro
        is written u. nx, levels and sites are whole numbers."""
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
    def drive(self) -> float:
        return round(self.itail / ITAIL_STEP) / 100

    @property
    def name(self) -> str:
        return cell_name(self.as_dict())


DEFAULTS = {f.name: f.default for f in fields(CellParams) if f.name != "type"}


def _normalise(p: CellParams) -> dict:
    """Checked and converted values of p's fields."""
    t = _keyword("type", p.type, TYPES)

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
    itail = _steps("itail", itail, ITAIL_STEP, "A", "u") / 1e6

    swing = parse_number("swing", p.swing, "V")
    if not (_ge(swing, SWING_MIN) and _le(swing, SWING_MAX)):
        raise ParamError(f"swing {swing:.6g} V is outside {SWING_MIN} .. {SWING_MAX} V")
    swing = _steps("swing", swing, SWING_STEP, "V", "m") / 1e3

    load = _keyword("load", p.load, LOADS)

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
    if isinstance(sw, str) and sw in SWITCH_WORDS:
        sw = SWITCH_WORDS[sw]
    if not isinstance(sw, bool):
        raise ParamError(f"switch {sw!r} is not on or off" + _case_note(sw, SWITCH_WORDS))

    sites = _int("sites", p.sites)
    if t == "fill":
        if not 1 <= sites <= SITES_MAX:
            raise ParamError(f"sites {sites} is outside 1 .. {SITES_MAX}")
    elif sites != 1:
        raise ParamError(f"sites {sites}: only a fill cell takes a width in sites")

    values = {"type": t, "nx": nx, "itail": itail, "swing": swing, "load": load,
              "levels": levels, "switch": sw, "sites": sites}

    # parameters that bias and fill do not take stay at their defaults
    if t in TAKES:
        for k in ("nx", "itail", "swing", "load", "switch"):
            if k not in TAKES[t] and values[k] != DEFAULTS[k]:
                raise ParamError(f"{k} {_shown(k, values[k])}: type {t} takes no {k} (it "
                                 f"takes {' and '.join(TAKES[t])} only)")
    return values


def _shown(key: str, value) -> str:
    if key == "itail":
        return si(value, "A")
    if key == "swing":
        return f"{round(value / SWING_STEP)} mV"
    if key == "switch":
        return "on" if value else "off"
    return str(value)
