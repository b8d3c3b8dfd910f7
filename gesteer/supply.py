"""Supply study."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design, spice
from .bench import commit_label
from .params import DRIVE_UNIT, si

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_OUT = "reports/supply.md"
DEFAULT_WORK = "build/supply"

NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"
DRIVES = (1, 10)
GATE_HIGH = 1.2                # EN high, the kit's digital supply
GATE_SLOW = 1.08               # the kit's slow digital supply

# Vce,min: the Vce at which the tail's collector current has fallen this far under its
# value at VCE_REF, with the base voltage held
TAIL_DROP = 0.05
VCE_REF = 1.0

# collector sweep of the tail sources, top down
SWEEP_TOP = 1.4
SWEEP_STEP = 0.002
SWEEP_POINTS = round(SWEEP_TOP / SWEEP_STEP) + 1

# The sweep's first point must repeat the operating point at the same collector voltage.
# ngspice prints a NaN warning from the HBT's self-heating during DC sweeps, and this
# check shows that the swept values are still sound.
TOP_MATCH = 1e-4

# a tail source must carry its design current at VCE_REF within this fraction
TAIL_MATCH = 0.05

DRIFT_BUDGET_PCT = 5.0
INPUT_SWING = 0.3              # A_N sits this far under A_P = VCC - Vf
PAPER_VCC = 2.0

TERMS = ("v_filter", "vbe_ef", "vbe_lower", "vce_min", "v_re", "v_switch")
NAN_WARNING = "The temperature limiting function received NaN"


class SupplyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    temp: float
    vcc: float
    label: str


CORNERS = (
    Corner("tt", "tt", spice.CORNER_TEMP["tt"], spice.CORNER_VCC["tt"], "tt"),
    Corner("ss", "ss", spice.CORNER_TEMP["ss"], spice.CORNER_VCC["ss"], "ss"),
    Corner("cold_tt", "tt", -40, spice.CORNER_VCC["ss"], "cold tt"),
    Corner("cold_ss", "ss", -40, spice.CORNER_VCC["ss"], "cold ss"),
)
DRIFT_CORNERS = ("tt", "ss")


def corner(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name:
            return c
    raise SupplyError(f"unknown corner {name!r}")


def tail_current(drive: int) -> float:
    return DRIVE_UNIT * drive


def _is_number(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def vcc_min(terms: dict) -> float:
    """VCC_min: the sum of the tallest stack's drops."""
    total = 0.0
    for name in TERMS:
        if name not in terms:
            raise SupplyError(f"term {name} is missing")
        value = terms[name]
        if not _is_number(value):
            raise SupplyError(f"term {name} is not a number: {value!r}")
        total += value
    return total


def margin(rail: float, minimum: float) -> float:
    return rail - minimum


def least_at(study: dict, names) -> tuple:
    """(corner, drive, margin) of the least margin with EN high over the named corners."""
    cases = [(c, drive, margin(c.vcc, vcc_min(study["results"][c.name][drive])))
             for c in CORNERS if c.name in names for drive in DRIVES]
    if not cases:
        raise SupplyError(f"no corner of {', '.join(names)} in the study")
    return min(cases, key=lambda case: case[2])


def margin_text(rail: float, minimum: float) -> str:
    m = margin(rail, minimum)
    return f"{m:+.3f} V shortfall" if m < 0 else f"{m:+.3f} V"


# ---------------------------------------------------------------- reading ngspice output

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _float(text: str, what: str) -> float:
    if not re.fullmatch(_NUMBER, text):
        raise SupplyError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SupplyError(f"{what}: {text!r} is not finite")
    return value


def read_values(text: str, names) -> dict:
    """Values printed by ngspice as `name = value`; each name exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
        if not lines:
            raise SupplyError(f"ngspice printed no {name}")
        if len(lines) > 1:
            raise SupplyError(f"ngspice printed {name} {len(lines)} times")
        found[name] = _float(lines[0], name)
    return found


def read_sweep(text: str, names, points: int) -> dict:
    """Columns of a sweep printed by ngspice (`print` with nobreak), by name. Every row
    from 0 to points - 1 must be there, in order, with a number in every column."""
    names = list(names)
    header = re.compile(r"^Index\s+v-sweep\s+" + r"\s+".join(map(re.escape, names)) + r"\s*$",
                        re.M)
    heads = list(header.finditer(text))
    if len(heads) != 1:
        raise SupplyError(f"ngspice printed {len(heads)} tables of {' '.join(names)}, not one")
    columns = {name: [] for name in ["sweep"] + names}
    lines = text[heads[0].end():].splitlines()
    row = 0
    for line in lines:
        if re.fullmatch(r"-+\s*", line) or not line.strip():
            if row:
                break
            continue
        fields = line.split()
        if not fields[0].isdigit():
            break
        if int(fields[0]) != row:
            raise SupplyError(f"sweep row {fields[0]} where row {row} was due")
        if len(fields) != len(columns) + 1:
            raise SupplyError(f"sweep row {row} has {len(fields) - 1} values, "
                              f"not {len(columns)}: {line.strip()!r}")
        for key, field in zip(columns, fields[1:]):
            columns[key].append(_float(field, f"sweep row {row}, {key}"))
        row += 1
    if row != points:
        raise SupplyError(f"the sweep has {row} rows, not {points}")
    return columns


# ---------------------------------------------------------------- measures

def vce_min(vce, ic, drop: float = TAIL_DROP, reference: float = VCE_REF) -> float:
    """The Vce under which the collector current falls more than `drop` below its value
    at Vce = reference, scanning down from the reference. Interpolated linearly."""
    points = sorted(zip(vce, ic))
    if len(points) < 2:
        raise SupplyError("a Vce sweep needs two points or more")
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise SupplyError("Vce repeats in the sweep")
    if not xs[0] < reference <= xs[-1]:
        raise SupplyError(f"the sweep ({xs[0]:.3f} .. {xs[-1]:.3f} V) does not reach "
                          f"from below to Vce = {reference} V")
    top = next(i for i, x in enumerate(xs) if x >= reference)
    i_ref = ys[top] if xs[top] == reference else _between(reference, xs[top - 1], xs[top],
                                                          ys[top - 1], ys[top])
    if i_ref <= 0:
        raise SupplyError(f"the collector current at Vce = {reference} V is {i_ref:.3g} A")
    limit = (1 - drop) * i_ref
    if ys[top] < limit:
        raise SupplyError(f"the collector current is already {100 * drop:.0f} % low at "
                          f"Vce = {xs[top]:.3f} V")

    # walk down from the reference to the first point under the limit
    for i in range(top, 0, -1):
        if ys[i - 1] < limit:
            return _between(limit, ys[i - 1], ys[i], xs[i - 1], xs[i])
    raise SupplyError(f"the collector current never fell {100 * drop:.0f} % in the sweep "
                      f"(down to Vce = {xs[0]:.3f} V)")


def _between(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def change_pct(before: float, after: float) -> float:
    if before == 0:
        raise SupplyError("a change from zero has no percentage")
    return 100 * (after - before) / before


# ---------------------------------------------------------------- decks

def stack_deck(c: Corner) -> str:
    lines = [f"* supply study: stack terms, {c.label}, {c.models} models, {c.temp} C",
             spice.models(c.models), f".temp {c.temp}", ""]
    for drive in DRIVES:
        i = tail_current(drive)
        re_ohm = design.V_RE / i
        w = design.SWITCH_W * drive * 1e6
        l = design.SWITCH_L * 1e6
        lines += [
            f"* drive {drive}: Vbe of a diode-connected npn13G2 fed its emitter current",
            f"IE{drive} 0 d{drive} {i:g}",
            f"XQD{drive} d{drive} d{drive} 0 0 {NPN}",
            f"* drive {drive}: tree switch at EN high and at the slow digital supply",
            f"ISH{drive} 0 sh{drive} {i:g}",
            f"XMSH{drive} sh{drive} gh 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1",
            f"ISL{drive} 0 sl{drive} {i:g}",
            f"XMSL{drive} sl{drive} gl 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1",
            f"* drive {drive}: tail source, base held at its reference copy's VB",
            f"IR{drive} 0 r{drive} {i:g}",
            f"XQR{drive} r{drive} r{drive} er{drive} 0 {NPN}",
            f"RR{drive} er{drive} 0 {re_ohm:g}",
            f"EB{drive} bs{drive} 0 r{drive} 0 1",
            f"VBM{drive} bs{drive} b{drive} 0",
            f"VM{drive} s c{drive} 0",
            f"XQT{drive} c{drive} b{drive} e{drive} 0 {NPN}",
            f"RT{drive} e{drive} 0 {re_ohm:g}",
            "",
        ]
    lines += [
        f"VGH gh 0 {GATE_HIGH}",
        f"VGL gl 0 {GATE_SLOW}",
        f"VS s 0 {SWEEP_TOP}",
        ".control",
        "set nobreak",
        "set width=200",
        "op",
    ]
    for drive in DRIVES:
        lines += [f"let vbe_d{drive} = v(d{drive})",
                  f"let vsw_d{drive}_high = v(sh{drive})",
                  f"let vsw_d{drive}_slow = v(sl{drive})",
                  f"let vce_top_d{drive} = v(c{drive}) - v(e{drive})",
                  f"let ic_top_d{drive} = i(vm{drive})"]
    lines.append("print " + " ".join(op_names()))
    lines.append(f"dc vs {SWEEP_TOP} 0 -{SWEEP_STEP}")
    for drive in DRIVES:
        lines += [f"let vce_d{drive} = v(c{drive}) - v(e{drive})",
                  f"let ic_d{drive} = i(vm{drive})",
                  f"let ib_d{drive} = i(vbm{drive})"]
    lines.append("print " + " ".join(sweep_names()))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_names() -> list:
    return [f"{kind}_d{drive}" for drive in DRIVES for kind in ("vce", "ic", "ib")]


def op_names() -> list:
    return [f"{kind}_d{drive}{suffix}" for drive in DRIVES
            for kind, suffix in (("vbe", ""), ("vsw", "_high"), ("vsw", "_slow"),
                                 ("vce_top", ""), ("ic_top", ""))]


def drift_deck(c: Corner) -> str:
    buf = spice.as_subcircuit_calls((ROOT / "cells" / "gs_buf_1.cdl").read_text())
    bias = (ROOT / "cells" / "gs_bias.cdl").read_text()
    return f"""* supply study: bias drift of gs_bias and gs_buf_1, {c.label}, {c.vcc} V, {c.temp} C
{spice.models(c.models)}
{buf}
{bias}
.temp {c.temp}
VCC vcc 0 {c.vcc}
VIREF vcc vccb 0
VAP ap 0 {c.vcc - design.V_FILTER:.4f}
VAN an 0 {c.vcc - design.V_FILTER - INPUT_SWING:.4f}
VEN en 0 {GATE_HIGH}
VTAIL veeb 0 0
XB vb vccb 0 gs_bias
XD ap an yp yn en vb vcc veeb gs_buf_1
.control
op
let itail = i(vtail)
let swing = v(yp) - v(yn)
let iref = i(viref)
let vbias = v(vb)
print itail swing iref vbias
.endc
.end
"""


DRIFT_NAMES = ("itail", "swing", "iref", "vbias")


# ---------------------------------------------------------------- study

def stack_terms(output: str, c: Corner) -> dict:
    """{drive: terms} of one corner's run."""
    values = read_values(output, op_names())
    sweep = read_sweep(output, sweep_names(), SWEEP_POINTS)
    found = {}
    for drive in DRIVES:
        vce, ic, ib = sweep[f"vce_d{drive}"], sweep[f"ic_d{drive}"], sweep[f"ib_d{drive}"]

        # check the sweep against the operating point and the design current
        check_top(vce[0], values[f"vce_top_d{drive}"], f"{c.label}, vce_top_d{drive}")
        check_top(ic[0], values[f"ic_top_d{drive}"], f"{c.label}, ic_top_d{drive}")
        check_tail(_between(VCE_REF, *_bracket(vce, ic, VCE_REF)), drive)

        vmin = vce_min(vce, ic)
        ib_ref = _between(VCE_REF, *_bracket(vce, ib, VCE_REF))
        if ib_ref <= 0:
            raise SupplyError(f"{c.label}, drive {drive}: the tail's base current at "
                              f"Vce = {VCE_REF:g} V is {ib_ref:.3g} A")
        vbe = values[f"vbe_d{drive}"]
        found[drive] = {
            "v_filter": design.V_FILTER,
            "vbe_ef": vbe,
            "vbe_lower": vbe,
            "vce_min": vmin,
            "v_re": design.V_RE,
            "v_switch": values[f"vsw_d{drive}_high"],
            "v_switch_slow": values[f"vsw_d{drive}_slow"],
            "ib_ratio": _between(vmin, *_bracket(vce, ib, vmin)) / ib_ref,
        }
    return found


def check_top(swept: float, op: float, what: str):
    """The sweep's first point must repeat the operating point."""
    if abs(swept - op) > TOP_MATCH * abs(op):
        raise SupplyError(f"{what}: the sweep starts at {swept:.7g}, "
                          f"the operating point has {op:.7g}")


def check_tail(current: float, drive: int):
    """The tail source must carry its design current at VCE_REF."""
    target = tail_current(drive)
    if abs(current / target - 1) > TAIL_MATCH:
        raise SupplyError(f"drive {drive}: the tail source carries {current * 1e6:.1f} uA at "
                          f"Vce = {VCE_REF:g} V, not {target * 1e6:.0f} uA")


def _bracket(xs, ys, x):
    points = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return x0, x1, y0, y1
    raise SupplyError(f"{x} lies outside the sweep")


def drift_figures(output: str) -> dict:
    values = read_values(output, DRIFT_NAMES)
    if values["itail"] <= 0 or values["iref"] <= 0 or values["swing"] <= 0:
        raise SupplyError(f"the bias run has a figure of the wrong sign: {values}")
    return values


def run_study(work: Path) -> dict:
    runner = spice.Runner(work)
    total = len(CORNERS) + len(DRIFT_CORNERS)
    results, drift, warned = {}, {}, []
    for c in CORNERS:
        print(f"supply: run {runner.runs + 1}/{total}: stack terms, {c.label} "
              f"({c.models} models, {c.temp} C)", flush=True)
        output = runner.run(f"stack_{c.name}", stack_deck(c))
        results[c.name] = stack_terms(output, c)
        if NAN_WARNING in output:
            warned.append(f"stack terms at {c.label}")
    for name in DRIFT_CORNERS:
        c = corner(name)
        print(f"supply: run {runner.runs + 1}/{total}: gs_bias and gs_buf_1, {c.label} "
              f"({c.vcc} V, {c.temp} C)", flush=True)
        output = runner.run(f"drift_{name}", drift_deck(c))
        drift[name] = drift_figures(output)
        if NAN_WARNING in output:
            warned.append(f"bias drift at {c.label}")
    if runner.runs != total:
        raise SupplyError(f"{runner.runs} ngspice runs, not {total}")
    return {"results": results, "drift": drift, "runs": runner.runs, "warned": warned}


# ---------------------------------------------------------------- report

def _v(x: float) -> str:
    return f"{x:.3f} V"


def _check_study(study: dict):
    for key in ("results", "drift", "runs", "warned", "command", "commit"):
        if key not in study:
            raise SupplyError(f"the study has no {key}")
    for c in CORNERS:
        if c.name not in study["results"]:
            raise SupplyError(f"the study has no corner {c.label}")
        for drive in DRIVES:
            terms = study["results"][c.name].get(drive)
            if terms is None:
                raise SupplyError(f"the study has no drive {drive} at {c.label}")
            vcc_min(terms)
            vcc_min(slow_gate(terms))
            if not _is_number(terms.get("ib_ratio")):
                raise SupplyError(f"the study has no ib_ratio for drive {drive} at {c.label}")
    for name in DRIFT_CORNERS:
        figures = study["drift"].get(name)
        if figures is None:
            raise SupplyError(f"the study has no bias run at {name}")
        for key in DRIFT_NAMES:
            if not _is_number(figures.get(key)):
                raise SupplyError(f"the bias run at {name} has no {key}")


def slow_gate(terms: dict) -> dict:
    """The terms with the switch's drop at the slow digital supply."""
    return {**terms, "v_switch": terms.get("v_switch_slow")}


def least_margin(study: dict, slow: bool = False) -> tuple:
    """(corner, drive, margin) of the least margin over every corner and drive."""
    cases = []
    for c in CORNERS:
        for drive in DRIVES:
            terms = study["results"][c.name][drive]
            cases.append((c, drive, margin(c.vcc, vcc_min(slow_gate(terms) if slow else terms))))
    return min(cases, key=lambda case: case[2])


def _stack_table(study: dict, drive: int) -> list:
    current = si(tail_current(drive), "A")
    columns = [study["results"][c.name][drive] for c in CORNERS]
    slow = [slow_gate(t) for t in columns]

    def row(label, cells):
        return f"| {label} | " + " | ".join(cells) + " |"

    return [
        "| term | " + " | ".join(f"{c.label}, {c.temp:g} C" for c in CORNERS) + " |",
        "|---|" + "---:|" * len(CORNERS),
        row("Vf, design value", [_v(t["v_filter"]) for t in columns]),
        row(f"Vbe(EF), Ie {current}", [_v(t["vbe_ef"]) for t in columns]),
        row(f"Vbe(lower pair), Ie {current}", [_v(t["vbe_lower"]) for t in columns]),
        row("Vce,min(tail)", [_v(t["vce_min"]) for t in columns]),
        row("tail base current at Vce,min", [f"{t['ib_ratio']:.2f} x" for t in columns]),
        row("V(Re), design value", [_v(t["v_re"]) for t in columns]),
        row(f"V(switch), EN {GATE_HIGH} V", [_v(t["v_switch"]) for t in columns]),
        row("**VCC_min**", [f"**{_v(vcc_min(t))}**" for t in columns]),
        row("rail", [_v(c.vcc) for c in CORNERS]),
        row("margin", [margin_text(c.vcc, vcc_min(t)) for c, t in zip(CORNERS, columns)]),
        row(f"V(switch), EN {GATE_SLOW} V", [_v(t["v_switch"]) for t in slow]),
        row(f"VCC_min, EN {GATE_SLOW} V", [_v(vcc_min(t)) for t in slow]),
        row(f"margin, EN {GATE_SLOW} V",
            [margin_text(c.vcc, vcc_min(t)) for c, t in zip(CORNERS, slow)]),
    ]


def _drift_table(study: dict) -> list:
    tt, ss = study["drift"]["tt"], study["drift"]["ss"]
    rows = [("tail current (gs_buf_1 VEE pin)", "itail", lambda x: f"{x * 1e6:.2f} uA",
             "not budgeted"),
            ("swing V(Y_P) - V(Y_N)", "swing", lambda x: f"{x * 1e3:.1f} mV",
             f"under {DRIFT_BUDGET_PCT:g} %"),
            ("Iref (gs_bias VCC pin)", "iref", lambda x: f"{x * 1e6:.2f} uA", "not budgeted"),
            ("VB", "vbias", lambda x: f"{x:.3f} V", "none")]
    lines = [f"| figure | {_drift_label('tt')} | {_drift_label('ss')} | change | budget |",
             "|---|---:|---:|---:|---|"]
    for label, key, show, budget in rows:
        change = change_pct(tt[key], ss[key])
        if key == "swing":
            budget += ", within" if abs(change) < DRIFT_BUDGET_PCT else ", over"
        lines.append(f"| {label} | {show(tt[key])} | {show(ss[key])} | {change:+.2f} % "
                     f"| {budget} |")
    return lines


def least_text(study: dict, names) -> str:
    c, drive, m = least_at(study, names)
    word = "a shortfall" if m < 0 else "a margin"
    return f"{word} of {abs(m) * 1e3:.0f} mV ({c.label}, drive {drive})"


def _drift_label(name: str) -> str:
    c = corner(name)
    return f"{c.label}, {c.vcc} V, {c.temp:g} C"


def _nan_note(warned: list) -> str:
    check = ("The first point of every collector sweep is checked against a separate operating "
             f"point of the same circuit and must agree within {100 * TOP_MATCH:g} %.")
    if not warned:
        return f"ngspice printed no warning from the HBT's self-heating model. {check}"
    return (f"ngspice printed \"{NAN_WARNING}\", a warning of the HBT's self-heating model, "
            f"in the runs of {', '.join(warned)}. It is printed once a run and does not say "
            f"at which point. {check}")


def format_report(study: dict) -> str:
    """reports/supply.md from the measured terms and bias figures."""
    _check_study(study)

    def verdict(slow):
        c, drive, m = least_margin(study, slow)
        word = "a shortfall" if m < 0 else "a margin"
        return f"{word} of {abs(m) * 1e3:.0f} mV ({c.label}, drive {drive})"

    corner_rows = [f"| {c.label} | {spice.SECTIONS[c.models]['hbt']}, "
                   f"{spice.SECTIONS[c.models]['res']}, {spice.SECTIONS[c.models]['mos']} | "
                   f"{c.temp:g} C | {c.vcc} V |" for c in CORNERS]

    lines = [
        "<!-- Written by gesteer.supply. Run it again rather than editing this file. -->",
        "# Supply",
        "",
        "The tallest stack in the library is a two-level tree whose lower pair is driven by an "
        "emitter follower (EF). The EF's base sits at the high L1 level. That level is VCC - Vf, "
        "because the driving cell's loads hang from its filtered node VCCI, Vf under VCC, and "
        "the off side of a load carries no current. Under it are the EF's Vbe, the lower "
        "pair's Vbe, the tail source's Vce, the degeneration drop and the tree switch, so",
        "",
        "    VCC_min = Vf + Vbe(EF) + Vbe(lower pair) + Vce,min(tail) + V(Re) + V(switch)",
        "",
        f"The specification's rail is 2.5 V +-5 %, so each corner is judged at its own VCC: "
        f"2.5 V at tt and 2.375 V at ss and at the cold points. Over every corner and both "
        f"drives the least headroom is {verdict(False)} with EN at {GATE_HIGH} V, and "
        f"{verdict(True)} with EN at {GATE_SLOW} V.",
        "",
        "## Run",
        "",
        f"The figures come from `{study['command']}` on commit {study['commit']}, which made "
        f"{study['runs']} ngspice runs in one folder, one thread each: one run a corner for "
        f"the stack terms (every operating point and both collector sweeps in one deck) and "
        f"one DC run each at tt and ss for the bias drift. The decks and ngspice's output stay "
        f"in the work folder ({DEFAULT_WORK} unless --work names another). You can run the "
        f"study again from the repository's top folder with `python -m gesteer.supply`, "
        f"which takes a few seconds and writes this file.",
        "",
        "| corner | models (hbt, res, mos) | temperature | rail |",
        "|---|---|---:|---:|",
        *corner_rows,
        "",
        "The cold points (-40 C) are the stretch corner, where Vbe is highest. They are judged "
        "at the bottom of the rail, 2.375 V.",
        "",
        "## Terms",
        "",
        f"Every npn13G2 is Nx = 1, le = 0.9 um, we = 0.07 um. Drive 1 carries "
        f"{si(tail_current(1), 'A')} per emitter (gs_buf_1's tail) and drive 10 carries "
        f"{si(tail_current(10), 'A')} per emitter (the largest cells' current).",
        "",
        "| term | how it is found |",
        "|---|---|",
        f"| Vf | The design value gesteer.design.V_FILTER = {design.V_FILTER} V, the drop of "
        f"every switching cell's supply filter resistor at the cell's current. It is not "
        f"simulated. |",
        "| Vbe(EF) | npn13G2 with its collector on its base, fed the drive's tail current at "
        "the emitter. An EF carries its cell's tail current, and the EF of the same drive as "
        "the tree is assumed. Its collector is on its own cell's VCCI and its base at the L1 "
        "high level, both Vf under VCC, so Vbc = 0 as in this run. |",
        "| Vbe(lower pair) | The conducting side of the pair carries the whole tail current. "
        "Its base is one Vbe(EF) under the L1 high and its collector one Vbe(upper pair) under "
        "it, so Vbc is near 0 and the same run gives its Vbe. |",
        f"| Vce,min(tail) | The Vce at which the tail's collector current has fallen "
        f"{100 * TAIL_DROP:.0f} % below its value at Vce = {VCE_REF:g} V, with the base held at "
        f"the VB of a diode-connected reference copy fed the tail current. Both transistors "
        f"have an ideal emitter resistor of V(Re) / Itail, because the generator cannot yet "
        f"draw drive 10's {design.V_RE / tail_current(10):.0f} ohm in rppd. The collector is "
        f"swept from "
        f"{SWEEP_TOP} V down to 0 V in {SWEEP_STEP * 1e3:g} mV steps. |",
        f"| tail base current at Vce,min | The tail's base current at Vce,min as a multiple "
        f"of its value at Vce = {VCE_REF:g} V. It is not a term of VCC_min. |",
        f"| V(Re) | The design value gesteer.design.V_RE = {design.V_RE} V, common to every "
        f"tail on a VB rail. It is not simulated. |",
        f"| V(switch) | Vds of sg13_lv_nmos, w = {design.SWITCH_W * 1e6:g} um per drive unit "
        f"(20 um at drive 10), l = {design.SWITCH_L * 1e6:g} um, carrying the tail current "
        f"with its gate at {GATE_HIGH} V, and again at {GATE_SLOW} V. |",
        "",
        "Vce,min is a DC limit. At Vce,min the tail's base-collector junction is forward "
        "biased by nearly a Vbe, which stores charge on the tail's collector node, so its "
        "effect on the node's dips and the supply ripple is left to the transient benches.",
        "",
        "A negative margin is a shortfall: the rail at that corner is below VCC_min.",
        "",
    ]
    for drive in DRIVES:
        lines += [f"### Drive {drive}, {si(tail_current(drive), 'A')} per emitter", ""]
        lines += _stack_table(study, drive)
        lines.append("")
    lines += [
        f"Vf takes {design.V_FILTER * 1e3:.0f} mV off every margin. With it, the least margin "
        f"with EN at {GATE_HIGH} V is {least_text(study, ('ss',))} at ss and "
        f"{least_text(study, ('cold_tt', 'cold_ss'))} at the cold points.",
        "",
        _nan_note(study["warned"]),
        "",
        f"For context, *A Scalable 2 V, 20 GHz FPGA using SiGe HBT BiCMOS Technology* "
        f"(section 3) runs its two-level current trees from {PAPER_VCC:.1f} V, in a different "
        f"process.",
        "",
        "## Bias drift from tt to ss",
        "",
        "Each corner has one DC run of the committed schematics cells/gs_bias.cdl and "
        "cells/gs_buf_1.cdl, with gs_bias driving VB of gs_buf_1, EN at "
        f"{GATE_HIGH} V, A_P at VCC - Vf and A_N at VCC - Vf - {INPUT_SWING} V. The tail "
        "current is the "
        "current of a 0 V source in series with the buffer's VEE pin, and Iref that of a 0 V "
        "source in series with the VCC pin of gs_bias, which is the current in Rref.",
        "",
        *_drift_table(study),
        "",
        f"The budget is for Vsw and Itail x RL, which should move under {DRIFT_BUDGET_PCT:g} % "
        "from tt to ss. The swing measured at the outputs is Itail x RL, because the off side "
        "carries almost no current. Itail and Iref have no budget of their own: they are meant "
        "to move with Rref, so that Itail x RL holds.",
        "",
        "These are schematic figures without extraction. The judged figures come from the "
        "benches on the extracted netlists.",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m gesteer.supply",
        description="Measure the terms of VCC_min (the tallest CML stack) and the bias drift "
                    "from tt to ss with ngspice and the kit's models, and write the report.")
    parser.add_argument("--out", default=DEFAULT_OUT,
                        help="report to write (default %(default)s)")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help="folder of the ngspice runs (default %(default)s)")
    args = parser.parse_args(argv)
    command = " ".join(["python -m gesteer.supply", *(sys.argv[1:] if argv is None else argv)])

    try:
        commit = commit_label()
        study = run_study(Path(args.work))
        study.update(command=command, commit=commit)
        text = format_report(study)
    except (SupplyError, spice.SpiceError, RuntimeError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"supply: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
