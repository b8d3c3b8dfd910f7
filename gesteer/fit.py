"""The generator's check of a cell."""
import math

from . import circuits, design, layout, verilog
from .params import (DEFAULTS, EPS, ITAIL_MAX_PER_EMITTER, ITAIL_MIN, ITAIL_STEP, LEVELS,
                     SWING_STEP, TAKES, TREES, CellParams, ParamError, cell_name,
                     rail_capacity, si)

BIAS_MAX_SEGMENTS = 8          # gs_bias: series segments of Rref (rppd at Iref 100 uA takes 3)

# itail values tried across its range when a cell does not build
HINT_POINTS = 25


def check(given: dict) -> CellParams:
    """The CellParams of `given` (keys and values as CellParams.checked takes them) once the
    generator has made its circuit and drawn its layout in memory. Nothing is written. A set
    that does not build raises ParamError with the cell's name, the part that does not fit
    and what would fit."""
    p = CellParams.checked(**given)
    values = p.as_dict()
    problem, hint = reference_problem(p), True
    if problem is None:
        problem, hint = _problem(p)
        if problem is None:
            return p
    name = cell_name(values)
    text = problem if problem.startswith(f"{name}: ") else f"{name}: {problem}"
    if hint:
        text += "".join(f"; {h}" for h in _hints(values))
    raise ParamError(text)


def reference_problem(p: CellParams):
    """Why the reference resistor of gs_bias, which swing and itail do not size, does not
    fit in BIAS_MAX_SEGMENTS series segments, or None when it fits or p is no gs_bias."""
    if p.type != "bias":
        return None
    b = design.bias_sizes(p)
    if b.rref_segments <= BIAS_MAX_SEGMENTS:
        return None
    length = design.res_length(b.rref, p.load)
    return (f"load {p.load}: the reference resistor of gs_bias, {b.rref:.0f} ohm, would be "
            f"{length:.3f} um long, {b.rref_segments} segments of {b.rref_seg_l:g} um, over "
            f"the {BIAS_MAX_SEGMENTS} that fit the cell")


def _problem(p: CellParams):
    """What stops the generator drawing p and whether another value could help, or
    (None, False) when it draws."""
    try:
        layout.generate(circuits.make(p), p)
        verilog.write(p)
    except NotImplementedError as e:
        return str(e), False
    except (ValueError, RuntimeError) as e:
        return str(e), True
    return None, False


def _builds(values: dict) -> bool:
    try:
        p = CellParams(**values)
    except ParamError:
        return False
    return reference_problem(p) is None and _problem(p)[0] is None


def _hints(values: dict) -> list:
    """What would fit: the nearest itail that builds with the other values, and the single
    changes that make the asked set build."""
    out = []
    if values["type"] not in TAKES:
        out.append(_itail_hint(values))

    # one value changed
    changes = []
    if values["nx"] != 1:
        changes.append(("nx 1", {"nx": 1}))
    if values["swing"] != DEFAULTS["swing"]:
        changes.append(("swing 300 mV", {"swing": DEFAULTS["swing"]}))
    other = "rppd" if values["load"] == "rsil" else "rsil"
    changes.append((f"load {other}", {"load": other}))
    if values["switch"]:
        changes.append(("the switch off", {"switch": False}))
    takes = TAKES.get(values["type"], tuple(DEFAULTS))
    fits = [text for text, change in changes
            if all(k in takes for k in change) and _builds(dict(values, **change))]
    if fits:
        at = "" if values["type"] in TAKES else f"at {si(values['itail'], 'A')} "
        out.append(f"{at}it builds with {' or with '.join(fits)}")
    return out


def _itail_hint(values: dict) -> str:
    """The itail next to the asked one where the cell starts or stops building, found on a
    grid across the range and then in whole uA between the asked value and the nearest
    grid point that builds."""
    lo = round(ITAIL_MIN / ITAIL_STEP)
    top = min(ITAIL_MAX_PER_EMITTER * values["nx"], rail_capacity() / TREES[values["type"]])
    hi = math.floor(top / ITAIL_STEP * (1 + EPS))
    asked = round(values["itail"] / ITAIL_STEP)
    others = _others(values)

    def builds(ua):
        return _builds(dict(values, itail=ua / 1e6))

    # grid across the range
    grid = sorted({round(lo * (hi / lo) ** (k / (HINT_POINTS - 1))) for k in range(HINT_POINTS)}
                  - {asked})
    good = [ua for ua in grid if builds(ua)]
    if not good:
        return (f"none of {len(grid)} values of itail from {si(lo * ITAIL_STEP, 'A')} to "
                f"{si(hi * ITAIL_STEP, 'A')} builds {others}")
    near = min(good, key=lambda ua: abs(math.log(ua / asked)))

    # whole uA between the asked value and the nearest that builds
    fails, works = asked, near
    while abs(works - fails) > 1:
        mid = (works + fails) // 2
        if builds(mid):
            works = mid
        else:
            fails = mid
    return (f"itail {si(works * ITAIL_STEP, 'A')} builds {others}, "
            f"{si(fails * ITAIL_STEP, 'A')} does not")


def _others(values: dict) -> str:
    parts = [f"nx {values['nx']}", f"swing {round(values['swing'] / SWING_STEP)} mV",
             f"load {values['load']}"]
    if len(LEVELS[values["type"]]) > 1:
        parts.append(f"levels {values['levels']}")
    return f"with {', '.join(parts)} and the switch {'on' if values['switch'] else 'off'}"
