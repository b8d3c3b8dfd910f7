"""Measured tables and datasheets."""
import argparse
import csv
import importlib.util
import inspect
import io
import itertools
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, config, design, layout, levels, liberty, measure, spice, tech
from .characterise.library import TYPES as TIMED_TYPES
from .circuits import make as make_circuit
from .params import si
from .verilog import SPECIFY_EN_SLEW, SPECIFY_LOAD, SPECIFY_SLEW

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "gesteer.datasheet"
CONFIG = "signoff/gesteer.toml"
RUNS = "build/signoff/gesteer.sim.{cell}/spec/{cell}"
TABLE = "reports/{cell}.csv"
SHEET = "doc/datasheets/{cell}.md"
LIBERTY = "lib/gesteer_{corner}.lib"
LIBERTY_DOC = "../liberty.md#measurement"
BUILD = "build/datasheets"
CORNERS = ("tt", "ss")

KIT_CELL = "sg13g2_buf_1"
KIT_CELLS = {"buf": KIT_CELL, "mux2": "sg13g2_mux2_1", "ef": KIT_CELL}   # beside each type
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LYP = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_VDD = bench.KIT_VDD

# Each table opens with the supply and temperature of its runs.
CONDITIONS = {"vcc_v": "V", "temp_c": "C"}
SUFFIX_UNITS = {"_pct": "%", "_ps": "ps", "_ghz": "GHz", "_uw": "uW", "_ratio": "ratio",
                "_v": "V"}
COUNTS = ("runs",)
LINE = re.compile(r"(\w+) = (\S+)")

# supply-current waveform of the datasheet: a short run, its last periods shown
WAVE_CORNER = "tt"
WAVE_PERIODS = 8
WAVE_SHOWN = 3

PAGE = (8.27, 11.69)           # A4, inches
ROW_H = 0.0135                 # a table row, fraction of the page
LAYOUT_PX = 1600


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------- run points

@dataclass(frozen=True)
class Point:
    """One run of a bench: its folder, corner, supply and temperature."""
    name: str
    corner: str
    vcc: float
    temp: float


def read_config(path) -> dict:
    """A signoff configuration with its included files, lists joined."""
    try:
        return config.read(path)
    except config.ConfigError as error:
        raise DatasheetError(str(error)) from None


def _word(value) -> str:
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def points(config: dict, cell: str) -> list:
    """The runs that `signoff sim CONFIG CELL` makes: each corner, then each corner at the
    supply and temperature points of the cell's rows, named as signoff names their folders."""
    corners = {}
    for entry in config.get("corner", []):
        corners[entry.get("name")] = {**corners.get(entry.get("name"), {}), **entry}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"the configuration has no corner {', '.join(missing)}")

    def condition(corner, setting, key):
        value = setting.get(key, corners[corner].get(key))
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DatasheetError(f"corner {corner}: {key} {value!r} is not a number")
        return float(value)

    order = [*CORNERS, *(name for name in corners if name not in CORNERS)]
    found = {name: Point(name, name, condition(name, {}, "vdd"), condition(name, {}, "temp"))
             for name in order}
    for row in config.get("spec", []):
        if not str(row.get("figure", "")).startswith(f"{cell}.") or not row.get("at"):
            continue
        keys = sorted(row["at"])
        values = [v if isinstance(v, list) else [v] for v in (row["at"][k] for k in keys)]
        for corner in row.get("corners", order):
            if corner not in corners:
                raise DatasheetError(f"row {row.get('name')}: no corner {corner}")
            for combination in itertools.product(*values):
                setting = dict(zip(keys, combination))
                name = corner + "".join(f"_{k}_{_word(v)}" for k, v in setting.items())
                found.setdefault(name, Point(name, corner, condition(corner, setting, "vdd"),
                                             condition(corner, setting, "temp")))
    return list(found.values())


# ---------------------------------------------------------------- collection

def unit(figure: str) -> str:
    if figure in COUNTS:
        return "count"
    if figure in CONDITIONS:
        return CONDITIONS[figure]
    for suffix, name in SUFFIX_UNITS.items():
        if figure.endswith(suffix):
            return name
    raise DatasheetError(f"figure {figure} has no unit that {GENERATOR} knows (its name must "
                         f"end in {', '.join(SUFFIX_UNITS)})")


def read_log(path: Path) -> dict:
    """The `name = value` lines of one bench run, each value as printed."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{number}: not a `name = value` line: "
                                 f"{line.strip()!r}")
        name, text = match.groups()
        if not measure.NUMBER.fullmatch(text):
            raise DatasheetError(f"{path}:{number}: {name} = {text!r} is not a finite number")
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} is printed twice")
        figures[name] = text
    if not figures:
        raise DatasheetError(f"{path}: no figure printed")
    return figures


def collect(folder: Path, runs: list, needed=()) -> dict:
    """{point name: {figure: value as printed}} from each run's command.log. Every run must
    print every figure that any run printed, and every figure in `needed`."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run signoff sim first")
    expected = {point.name for point in runs}
    stray = sorted(p.name for p in folder.iterdir() if p.is_dir() and p.name not in expected)
    if stray:
        raise DatasheetError(f"{folder}: run folder {', '.join(stray)} is no point of the "
                             f"configuration ({', '.join(sorted(expected))})")
    table = {point.name: read_log(folder / point.name / "command.log") for point in runs}

    names = list(dict.fromkeys([*(n for figures in table.values() for n in figures), *needed]))
    for point, figures in table.items():
        lacking = [name for name in names if name not in figures]
        if lacking:
            raise DatasheetError(f"{folder / point / 'command.log'}: no {', '.join(lacking)}")
    for name in names:
        unit(name)
    return {point: {name: table[point][name] for name in names} for point in table}


def table_text(run: str, runs: list, table: dict) -> str:
    out = io.StringIO()
    out.write(f"# {run}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["figure", "unit", *(point.name for point in runs)])
    writer.writerow(["vcc_v", "V", *(f"{point.vcc:g}" for point in runs)])
    writer.writerow(["temp_c", "C", *(f"{point.temp:g}" for point in runs)])
    for name in table[runs[0].name]:
        writer.writerow([name, unit(name), *(table[point.name][name] for point in runs)])
    return out.getvalue()


def run_label(command: str, commit: str, runs: list) -> str:
    return (f"Generated by {GENERATOR} from the command.log of each run of `{command}` on "
            f"commit {commit}, corners {', '.join(point.name for point in runs)}. Rows "
            f"vcc_v and temp_c hold each run's supply and temperature.")


def write_atomic(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


# ---------------------------------------------------------------- reading a table

RUN = re.compile(rf"# Generated by {re.escape(GENERATOR)} from the command\.log of each run "
                 r"of `(?P<command>[^`]+)` on commit (?P<commit>[^,]+), corners "
                 r"(?P<corners>[\w., ]+?)\. ")


@dataclass
class Table:
    command: str               # the run, as the first line names it
    commit: str
    columns: list              # run folders, tt and ss first
    units: dict                # figure -> unit
    values: dict               # figure -> {column: float}
    conditions: dict = field(default_factory=dict)   # column -> (vcc, temp)

    def value(self, figure: str, column: str) -> float:
        if figure not in self.values:
            raise DatasheetError(f"the table has no figure {figure}")
        return self.values[figure][column]


def read_table(path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make reports first")
    lines = path.read_text().splitlines()
    run = RUN.match(lines[0]) if lines else None
    if not run:
        raise DatasheetError(f"{path}:1: no comment line naming the run")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0][:2] != ["figure", "unit"]:
        raise DatasheetError(f"{path}:2: the header must start with figure,unit")
    columns = rows[0][2:]
    for corner in CORNERS:
        if corner not in columns:
            raise DatasheetError(f"{path}:2: no column {corner}")
    if run["corners"].split(", ") != columns:
        raise DatasheetError(f"{path}: the columns are not the corners of its first line")
    units, values = {}, {}
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(columns) + 2:
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, not {len(columns) + 2}")
        name, row_unit = row[:2]
        if name in values:
            raise DatasheetError(f"{path}:{number}: {name} is there twice")
        for text in row[2:]:
            if not measure.NUMBER.fullmatch(text):
                raise DatasheetError(f"{path}:{number}: {name}: {text!r} is not a number")
        units[name] = row_unit
        values[name] = {column: float(text) for column, text in zip(columns, row[2:])}
    for name in CONDITIONS:
        if name not in values:
            raise DatasheetError(f"{path}: no row {name}")
    conditions = {c: (values["vcc_v"][c], values["temp_c"][c]) for c in columns}
    for name in CONDITIONS:
        del values[name], units[name]
    return Table(run["command"], run["commit"], columns, units, values, conditions)


# ---------------------------------------------------------------- views read for a sheet

@dataclass
class Abstract:
    width: float
    height: float
    pins: dict                 # name -> (direction, use)

    @property
    def area(self) -> float:
        return self.width * self.height


def read_lef(path, macro: str) -> Abstract:
    """Size and pins of one MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    size, pins, inside, pin = None, {}, False, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == ["END", macro]:
            break
        elif words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN" and len(words) > 1:
            pin = words[1]
            pins[pin] = ["", ""]
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif pin and words[0] in ("DIRECTION", "USE") and len(words) > 1:
            pins[pin][0 if words[0] == "DIRECTION" else 1] = words[1].lower()
    if not inside:
        raise DatasheetError(f"{path}: no MACRO {macro}")
    if size is None:
        raise DatasheetError(f"{path}: MACRO {macro} has no SIZE")
    return Abstract(size[0], size[1], {name: tuple(v) for name, v in pins.items()})


def kit_abstract(cell: str = KIT_CELL) -> Abstract:
    return read_lef(tech.pdk_root() / KIT_LEF, cell)


def read_verilog(path) -> tuple:
    """(cell description, {port: direction}) of a cell's Verilog model."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    found = re.search(r"cell_description\s*:\s*(.+)", text)
    if not found:
        raise DatasheetError(f"{path}: no cell_description")
    directions = {}
    for kind, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", text, re.M):
        for name in names.split(","):
            directions[name.strip()] = kind
    return found.group(1).strip(), directions


# ---------------------------------------------------------------- sheet content

@dataclass(frozen=True)
class Row:
    figure: str
    label: str
    kit: str = ""              # the kit cell's figure beside it


LIMIT_ROWS = (
    Row("soa_ratio", "Worst HBT voltage over the kit model's limit"),
    Row("soa_hi_ratio", "Worst HBT voltage over the kit model's limit, VCC + 5 %"),
    Row("mos_ratio", "Worst MOS terminal voltage over 1.65 V"),
    Row("runs", "ngspice runs of the bench"),
)


def rows_of(params) -> list:
    if params.type == "buf":
        return [
            Row("swing_err_pct", f"Output swing against {params.swing:g} V, worst output and "
                                 f"input state"),
            Row("swing_ir_err_pct", "Output swing against tail current times load resistance"),
            Row("off_pct", "Tail current with EN low, over its current with EN high"),
            Row("itail_err_pct", f"Tail current against {si(params.itail, 'A')}"),
            Row("delay_ps", "Delay, A to Y, worst edge, toggling at 1 GHz", "kit_delay_ps"),
            Row("power_1g_uw", "Supply power, toggling at 1 GHz", "kit_power_1g_uw"),
            Row("ripple_1g_pct", "Supply current ripple, toggling at 1 GHz",
                "kit_ripple_1g_pct"),
            Row("fmax_ghz", "Highest toggle rate (fmax) with 80 % of the swing"),
            Row("power_uw", "Supply power, toggling at fmax", "kit_power_uw"),
            Row("ripple_pct", "Supply current ripple, toggling at fmax", "kit_ripple_pct"),
            *LIMIT_ROWS,
        ]
    if params.type == "mux2":
        return [
            Row("swing_err_pct", f"Output swing against {params.swing:g} V, worst output and "
                                 f"state"),
            Row("swing_ir_err_pct", "Output swing against tail current times load resistance"),
            Row("off_pct", "Off current, unselected pair (EN high) or tree (EN low), over tail "
                           "current"),
            Row("itail_err_pct", f"Tail current against {si(params.itail, 'A')}, worst select"),
            Row("delay_ps", "Delay, worst of A, B and S to Y, worst edge", "kit_delay_ps"),
            Row("fmax_ghz", "Highest toggle rate (fmax), slowest input, 80 % swing"),
            Row("power_uw", "Supply power, slowest input toggling at fmax", "kit_power_uw"),
            Row("ripple_pct", "Supply current ripple, slowest input toggling at fmax",
                "kit_ripple_pct"),
            *LIMIT_ROWS,
        ]
    if params.type == "dlat":
        return [
            Row("swing_err_pct", f"Output swing against {params.swing:g} V, worst output and "
                                 f"state"),
            Row("swing_ir_err_pct", "Output swing against tail current times load resistance"),
            Row("off_pct", "Off current, unselected pair (EN high) or tree (EN low), over tail "
                           "current"),
            Row("itail_err_pct", f"Tail current against {si(params.itail, 'A')}, worst state"),
            Row("delay_ps", "Delay, worst of D to Q (transparent) and CK to Q"),
            Row("fmax_ghz", "Highest clock rate (fmax), Q toggling, 80 % swing"),
            Row("power_uw", "Supply power, clocked at fmax"),
            Row("ripple_pct", "Supply current ripple, clocked at fmax, whole Q periods"),
            *LIMIT_ROWS,
        ]
    if params.type == "ef":
        return [
            Row("swing_err_pct", f"Output swing against the {params.swing:g} V L1 swing it "
                                 f"follows"),
            Row("swing_ir_err_pct", "Output swing against the driving gs_buf_1's Itail x RL"),
            Row("high_v", "VCC minus the L2 high level, lower of the two outputs"),
            Row("low_v", "VCC minus the L2 low level, higher of the two outputs"),
            Row("itail_err_pct", f"Source current against {si(params.itail, 'A')}, worst "
                                 f"source and state"),
            Row("off_pct", "Source current with EN low over its least with EN high"),
            Row("delay_ps", "Delay, A to Y, worst edge, toggling at 1 GHz", "kit_delay_ps"),
            Row("power_1g_uw", "Supply power, toggling at 1 GHz", "kit_power_1g_uw"),
            Row("ripple_1g_pct", "Supply current ripple, toggling at 1 GHz",
                "kit_ripple_1g_pct"),
            Row("fmax_ghz", "Highest toggle rate (fmax) with 80 % of the swing"),
            Row("power_uw", "Supply power, toggling at fmax"),
            Row("ripple_pct", "Supply current ripple, toggling at fmax"),
            *LIMIT_ROWS,
        ]
    if params.type == "bias":
        return [
            Row("itail_err_pct", f"Reference current against {si(design.IREF, 'A')}"),
            Row("vb_v", "VB rail voltage"),
            Row("soa_ratio", "Worst HBT voltage over the kit model's limit"),
            Row("soa_hi_ratio", "Worst HBT voltage over the kit model's limit, VCC + 5 %"),
            Row("runs", "ngspice runs of the bench"),
        ]
    raise DatasheetError(f"{GENERATOR} has no datasheet for cell type {params.type} yet")


def needed(cell: str) -> list:
    """The figures a cell's sheet reads."""
    rows = rows_of(bench.cell_params(cell))
    return [name for row in rows for name in (row.figure, row.kit) if name]


def filter_text(params, circuit, hangs: str, draws: str) -> str:
    """The paragraph on the supply filter: what hangs from VCCI and what draws from Cf."""
    drop = f"{design.V_FILTER * 1e3:g} mV"
    rf, caps = circuit.device("RF"), circuit.filter_caps()
    if not caps:
        raise KeyError("CF")
    widths = [c.params["w"] * 1e6 for c in caps]
    cf_l = caps[0].params["l"] * 1e6
    farad = design.CMIM_DENSITY * sum(widths) * cf_l * 1e-12
    if len(caps) == 1:
        what = f"a cap_cmim of {farad * 1e12:.2f} pF, {widths[0]:g} um x {cf_l:g} um"
    else:
        what = (f"{len(caps)} cap_cmim in parallel, {farad * 1e12:.2f} pF in all, "
                f"{' + '.join(f'{w:g}' for w in widths)} um x {cf_l:g} um side by side")
    return (f"{hangs} from an inner supply node VCCI, which Rf (an rppd of "
            f"{design.V_FILTER / params.cell_current:.0f} ohm, {rf.params['w'] * 1e6:g} um "
            f"wide) feeds from VCC with a drop of {drop}, and which Cf ({what}, over the cell "
            f"on Metal5 and TopMetal1) holds. The charge that {draws} draw at each crossing "
            f"comes from Cf, so the current at the VCC pin stays nearly constant.")


def en_text(outputs, lost=False) -> str:
    text = (f"EN is a CMOS input (0 or {bench.EN_HIGH:g} V) on the NMOS switch at the foot of "
            f"the current tree. EN low turns the tree off but for its keeper's trickle (about "
            f"0.4 % of the tail current), and both outputs then go to VCC "
            f"({outputs[0]} = {outputs[1]} = 1)")
    if lost:
        text += (", so the latch loses its state. When EN rises again with CK low, the "
                 "hold pair starts balanced and Q is unknown until CK goes high. The latch's "
                 "logic is therefore judged with EN held high, and only the bench's off run "
                 "turns EN low")
    return text + ". " + EN_SETTING


# how to set EN, the same on every sheet
EN_SETTING = ("Tie EN high while the cell works. In timing and power analysis, set EN to 1 "
              "(set_case_analysis 1 on EN), so that the EN arcs stay out of the data paths. "
              "A power tool reports the EN-high leakage whatever EN is, so for a cell held "
              "off use the EN-low figures of this sheet instead.")


def description(params) -> list:
    """Paragraphs of plain text on what the cell does."""
    if params.type == "bias":
        sizes = design.bias_sizes(params)
        return [
            f"{params.name} sets the VB rail of a row of CML cells. A reference current of "
            f"{si(sizes.iref, 'A')} flows from VCC through Rref ({sizes.rref / 1e3:.3g} kohm "
            f"of {params.load} in {sizes.rref_segments} segments) into a diode-connected "
            f"npn13G2 with an rppd emitter resistor. Every tail current source on the rail "
            f"mirrors this diode. VB joins the tails of the row by abutment.",
            f"Through its base current, each tail on VB lowers every tail current by about "
            f"0.29 % at ss (scripts/bias_load.py --corner ss on build/pex of 092df86), so "
            f"{params.name} may feed at most seven tails of 100 uA, 700 uA in all (gs_ef_1 has "
            f"two), whose current stays within 1.8 % of a lone tail's. For a longer row, place "
            f"another {params.name} on the same VB for every seven tails more.",
            f"Rref is of the cells' load type, so a cell's swing (tail current times load "
            f"resistance) follows the ratio of its load to Rref over corner and temperature. "
            f"{params.name} has no logic and no counterpart among the kit's standard cells."]
    if params.type not in ("buf", "mux2", "dlat", "ef"):
        raise DatasheetError(f"{GENERATOR} has no datasheet for cell type {params.type} yet")
    circuit = make_circuit(params)
    tail, swing = si(params.itail, "A"), f"{params.swing:g} V"
    drop = f"{design.V_FILTER * 1e3:g} mV"
    l1 = f"high at VCC - {drop} and low at VCC - {drop} - {swing}"
    if params.type == "buf":
        lines = [
            f"{params.name} is a current-mode logic (CML) buffer. Its differential input A "
            f"(A_P, A_N) steers a {tail} tail current through a pair of npn13G2 into one of "
            f"two {params.load} load resistors, so the output Y (Y_P, Y_N) follows A with a "
            f"swing of {swing}. Inputs and outputs are at level L1, {l1}, and you can drive an "
            f"input from any L1 output. "
            f"The tail current source mirrors the VB rail, which the row's gs_bias drives by "
            f"abutment. For an inverter, cross the outputs in your netlist.",
            filter_text(params, circuit, "The loads hang", "the pair and its tail")]
        outputs, lost = ("Y_P", "Y_N"), False
    elif params.type == "mux2":
        lines = [
            f"{params.name} is a CML 2-input multiplexer (Y = S ? B : A). Two upper pairs of "
            f"npn13G2, one on A (A_P, A_N) and one on B (B_P, B_N), share one pair of "
            f"{params.load} load resistors. Below them a lower pair on S (S_P, S_N) steers the "
            f"{tail} tail current into pair B while S is high and into pair A while S is low, "
            f"so the output Y (Y_P, Y_N) follows the selected input with a swing of {swing}. "
            f"For an inverting mux, cross the outputs in your netlist.",
            f"A, B and Y are at level L1, {l1}, and you can drive A and B from any L1 output. "
            f"S is at level L2, one Vbe lower, because the lower pair's collectors are the upper "
            f"pairs' emitters. An L2 pin must be driven through a gs_ef_1 and never "
            f"straight from an L1 output. The tail current source mirrors the VB rail, which "
            f"the row's gs_bias drives by abutment.",
            filter_text(params, circuit, "The loads hang", "the three pairs and their tail")]
        outputs, lost = ("Y_P", "Y_N"), False
    elif params.type == "dlat":
        lines = [
            f"{params.name} is a CML D-latch. It holds two upper pairs of npn13G2 on one pair "
            f"of {params.load} load resistors: a data pair on D (D_P, D_N) and a hold pair "
            f"whose bases are the outputs, crossed. A lower pair on CK (CK_P, CK_N) steers "
            f"the {tail} tail current into the data pair while CK is high, so Q (Q_P, Q_N) "
            f"follows D with a swing of {swing}, and into the hold pair while CK is low, so "
            f"Q keeps the value it had when CK fell.",
            f"D and Q are at level L1, {l1}, and you can drive D from any L1 output. CK is at "
            f"level L2, one Vbe lower, because the lower pair's collectors are the upper pairs' "
            f"emitters. An L2 pin must be driven through a gs_ef_1 and never straight "
            f"from an L1 output. The tail current source mirrors the VB rail, which the row's "
            f"gs_bias drives by abutment.",
            filter_text(params, circuit, "The loads hang", "the three pairs and their tail")]
        outputs, lost = ("Q_P", "Q_N"), True
    elif params.type == "ef":
        lines = [
            f"{params.name} is a pair of emitter followers that shifts an L1 signal down one "
            f"Vbe to level L2. Each npn13G2 follower copies one side of the input A (A_P, "
            f"A_N) to its output Y (Y_P, Y_N), and a diode-connected npn13G2 and a {tail} "
            f"current source sit below each output. The diode takes the spare Vbe, so that a "
            f"source's Vce stays near that of a two-level tail. The swing is that of the L1 "
            f"input ({swing}), so the cell misses the 10 % swing limit wherever its driver misses "
            f"it, as behind a gs_buf_1 at ss, 2.375 V, 25 C (gs_buf_1_swing_vcc_lo in "
            f"signoff/pending).",
            f"A is at level L1, {l1}, and you can drive it from any L1 output. Y is at level "
            f"L2, one Vbe lower, and is the only output that can drive an L2 pin (S of "
            f"gs_mux2_1, CK of gs_dlat_1). Both current sources mirror the VB rail, which the "
            f"row's gs_bias drives by abutment.",
            filter_text(params, circuit, "The follower collectors hang",
                        "the followers and their sources")]
        outputs, lost = ("Y_P", "Y_N"), False

    # width note of the layout, then EN
    note = layout.generate(circuit, params).note
    if note:
        lines.append(f"The cell is {note}.")
    if params.switch and params.type == "ef":
        lines.append(
            f"EN is a CMOS input (0 or {bench.EN_HIGH:g} V) on the NMOS switch under both "
            f"current sources. EN low turns both sources off but for their keeper's trickle. A "
            f"follower can then still source current but sinks only that trickle, so the "
            f"outputs have no defined level. "
            f"{EN_SETTING}")
    elif params.switch:
        lines.append(en_text(outputs, lost))
    return lines
    raise DatasheetError(f"{GENERATOR} has no datasheet for cell type {params.type} yet")


def changes_in(changes, name, window, to=None) -> int:
    """How many (slot, input, bit) entries of a delay schedule change NAME inside WINDOW."""
    return sum(1 for slot, which, bit in changes
               if which == name and window[0] <= slot <= window[1] and to in (None, bit))


def method(params, module) -> str:
    """How the cell's bench measures it, from the bench's own constants."""
    cell = params.name
    if params.type == "buf":
        return (f"The DC figures come from the cell loaded by a second {cell}, and the "
                f"transient figures from a chain of {module.STAGES} {cell} with the cell as "
                f"stage {module.DUT}. gs_bias drives VB in both. The kit's {KIT_CELL} is "
                f"measured in the same chain at its own {KIT_VDD:g} V supply, at "
                f"{module.SLOW_HZ / 1e9:g} GHz and at the fmax of {cell} at that corner. "
                f"Ripple is the peak-to-peak over the mean of a cell's own supply current, over "
                f"whole periods after settling.")
    if params.type == "mux2":
        rate = f"{module.SLOW_HZ / 1e9:g} GHz"
        edges = {name: changes_in(module.DELAY_CHANGES, name, window)
                 for name, window in module.DELAY_WINDOWS.items()}
        counts = ", ".join(f"{name} {count}" for name, count in edges.items())
        kit_pins = ", ".join(f"{module.KIT_PINS[name]} for {name}" for name in module.INPUTS)
        return (f"Each input pair of {cell} is driven from its source through two gs_buf_1 "
                f"stages, S through a gs_ef_1 after them, and Y is loaded by one gs_buf_1 "
                f"input. gs_bias drives VB. The DC figures come from {len(module.STATES)} "
                f"states, A or B selected at each output value, with the unselected input "
                f"opposite to the selected one. The delay comes from one run in half periods "
                f"of {rate}, in which each input changes in its own window while the others "
                f"pass it to Y (edges: {counts}). fmax, power and ripple toggle the slowest of "
                f"the three alone, with the other inputs set so that Y follows it, and are "
                f"judged over the last {module.TOGGLE_PERIODS // 2} of "
                f"{module.TOGGLE_PERIODS} periods. The kit's {module.KIT_CELL} ({kit_pins}) "
                f"is measured at its own {KIT_VDD:g} V supply, each input through two "
                f"sg13g2_buf_1 and X loaded by one, through the same delay schedule and at the "
                f"fmax of {cell} at that corner. Ripple is the peak-to-peak over the mean of a "
                f"cell's own supply current, over whole periods after settling.")
    if params.type == "dlat":
        half = 0.5 / module.SLOW_HZ
        data = changes_in(module.DELAY_CHANGES, "D", module.DATA_WINDOW)
        clock = changes_in(module.DELAY_CHANGES, "CK", module.CLOCK_WINDOW, to=1)
        return (f"D of {cell} is driven from its source through two gs_buf_1 stages, CK "
                f"through two gs_buf_1 stages and a gs_ef_1, and Q is loaded by one gs_buf_1 "
                f"input. gs_bias drives VB. The DC figures come from two copies of the "
                f"cell, one storing 1 and one 0, with EN high. The transparent "
                f"states are operating points. An operating point of a held latch lands on "
                f"its balanced point, so the held states are read at the end of a "
                f"{module.HOLD_SLOTS * half * 1e9:g} ns transient in which CK falls and D then "
                f"flips. The delay comes from one run in half periods of "
                f"{module.SLOW_HZ / 1e9:g} GHz, in which D changes {data} times while the "
                f"latch is transparent and CK then passes a new D to Q {clock} times. For "
                f"fmax, power and ripple, D changes in the middle of every low phase of CK, so "
                f"that Q toggles every cycle. Power and ripple are judged over whole periods "
                f"of Q (two clock periods) in the last {module.TOGGLE_PERIODS // 2} of "
                f"{module.TOGGLE_PERIODS} clock periods. Ripple is the peak-to-peak over the "
                f"mean of the cell's own supply current. No kit cell is a latch of this kind, "
                f"so the table has no kit columns.")
    if params.type == "ef":
        stages = inspect.signature(module.kit_chain).parameters
        return (f"The DC figures come from {cell} driven by one {module.DRIVER} and loading "
                f"the {module.LOAD_PAIR} pair of {module.LOAD}, an L2 input. The transient "
                f"figures come from a chain in which two {module.DRIVER} stages drive the "
                f"cell into the same load. gs_bias drives VB in both. The output swing is held "
                f"against the cell's swing parameter, which is that of the L1 signal it "
                f"follows, and against the driving {module.DRIVER}'s tail current times its "
                f"load resistance at the corner, the latter from a separate DC run of the load "
                f"alone. The fmax bisection is bracketed around the slower "
                f"of the driver and the cell, because the follower only copies its input. The "
                f"kit's {KIT_CELL} is measured in a chain of "
                f"{stages['stages'].default} with the metered cell as stage "
                f"{stages['dut'].default}, at its own {KIT_VDD:g} V supply and at "
                f"{module.SLOW_HZ / 1e9:g} GHz only, because it stops toggling well under the "
                f"follower's fmax. Ripple is the peak-to-peak over the mean of a cell's own "
                f"supply current, over whole periods after settling.")
    if params.type == "bias":
        return (f"The bench loads VB with one {module.TAIL} and reads the reference current "
                f"at the VCC pin of {cell}.")
    raise DatasheetError(f"{GENERATOR} has no datasheet for cell type {params.type} yet")


def pin_table(params, verilog: dict, abstract: Abstract) -> list:
    """(pin, direction, level or kind) of each port, in the subcircuit's order."""
    circuit = make_circuit(params)
    stray = [name for name in verilog if name not in circuit.ports]
    if stray:
        raise DatasheetError(f"{params.name}: Verilog port {', '.join(stray)} is no port of "
                             f"the circuit")
    rows = []
    for port in circuit.ports:
        if port not in abstract.pins:
            raise DatasheetError(f"{params.name}: no pin {port} in the LEF")
        lef_direction = abstract.pins[port][0]
        direction = verilog.get(port, lef_direction)
        if direction != lef_direction:
            raise DatasheetError(f"{params.name}: {port} is {direction} in the Verilog and "
                                 f"{lef_direction} in the LEF")
        kind = circuit.pins.get(port)
        if port == circuit.ground:
            text = "ground, 0 V (substrate)"
        elif kind in ("L1", "L2"):
            text = kind
        elif kind in levels.OUTPUTS:
            text = levels.OUTPUTS[kind]
        elif kind == "cmos":
            text = f"CMOS, 0 or {bench.EN_HIGH:g} V"
        elif kind == "bias":
            text = "bias rail, by abutment"
        elif kind == "supply":
            text = f"supply, {spice.CORNER_VCC['tt']:g} V"
        else:
            raise DatasheetError(f"{params.name}: pin {port} has no kind in the circuit")
        rows.append((port, direction, text))
    return rows


def param_table(params) -> list:
    names = {"bias": ("type", "nx", "load"), "fill": ("type", "sites")}.get(
        params.type, ("type", "nx", "itail", "swing", "load", "levels", "switch"))
    shown = {"itail": si(params.itail, "A"), "swing": f"{params.swing:g} V",
             "switch": "on" if params.switch else "off"}
    return [(name, shown.get(name, str(getattr(params, name)))) for name in names]


# ---------------------------------------------------------------- timing from the Liberty

# units of the Liberty tables that the sheet reads
LIBERTY_UNITS = {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"],
                 "leakage_power_unit": "1uW"}
CONSTRAINTS = ("setup_falling", "hold_falling")
DELAY_KINDS = ("combinational", "rising_edge", "falling_edge")


@dataclass
class Timing:
    sources: dict              # corner -> Liberty path as shown
    conditions: dict           # corner -> (voltage, temperature) of the Liberty
    arcs: list                 # (arc, kind, rise and fall at each corner)
    capacitance: list          # (pin, fF at each corner)
    leakage: list              # (state, uW at each corner)
    constraints: list          # (check, rise and fall at each corner)


def liberty_paths() -> dict:
    return {corner: ROOT / LIBERTY.format(corner=corner) for corner in CORNERS}


def _shown(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def liberty_cell(path: Path, cell: str) -> tuple:
    """(library group, cell group) of one cell in a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_shown(path)} is missing: the {cell} sheet takes its timing "
                             f"from it (make lib)")
    try:
        top = liberty.parse(path.read_text())
    except liberty.LibertyError as error:
        raise DatasheetError(f"{_shown(path)}: {error}") from None
    for name, unit_text in LIBERTY_UNITS.items():
        if top.attrs.get(name) != unit_text:
            raise DatasheetError(f"{_shown(path)}: {name} is {top.attrs.get(name)!r}, not "
                                 f"{unit_text!r}")
    cells = top.find("cell", cell)
    if not cells:
        raise DatasheetError(f"{_shown(path)} holds no cell {cell}, and the {cell} sheet takes "
                             f"its timing from it (make lib)")
    if len(cells) > 1:
        raise DatasheetError(f"{_shown(path)} holds {len(cells)} cell groups {cell}")
    return top, cells[0]


def _attribute(path, group: liberty.Group, name: str) -> float:
    value = group.attrs.get(name)
    if not isinstance(value, str) or not measure.NUMBER.fullmatch(value):
        raise DatasheetError(f"{_shown(path)}: {group.kind} {' '.join(group.args)}: {name} "
                             f"is {value!r}, not a number")
    return float(value)


def _table_at(path, top, timing: liberty.Group, table: str, first: float, second: float,
              what: str):
    """A timing group's table at one point in ns, or None when the group has no such
    table."""
    found = timing.find(table)
    if not found:
        return None
    if len(found) > 1:
        raise DatasheetError(f"{_shown(path)}: {what} has {len(found)} {table} tables")
    try:
        return liberty.lookup(top, found[0], first, second)
    except (liberty.LibertyError, measure.MeasureError, KeyError) as error:
        raise DatasheetError(f"{_shown(path)}: {what} {table}: {error}") from None


def _corner_timing(path: Path, cell: str) -> dict:
    """Conditions, arcs, pin capacitances, leakage and constraints of one cell at one
    corner, each keyed so that the two corners can be paired."""
    top, group = liberty_cell(path, cell)
    conditions = (_attribute(path, top, "nom_voltage"), _attribute(path, top, "nom_temperature"))
    load = SPECIFY_LOAD / liberty.CAP
    arcs, capacitance, constraints = {}, {}, {}
    for pin in group.find("pin"):
        name = pin.args[0]
        if pin.attrs.get("direction") == "input":
            capacitance[name] = _attribute(path, pin, "capacitance") * 1e3
        for timing in pin.find("timing"):
            related = timing.attrs.get("related_pin")
            kind = timing.attrs.get("timing_type", "combinational")
            what = f"{cell} {related} to {name}"

            # setup and hold at the data and clock transition of the specify block
            if kind in CONSTRAINTS:
                slew = SPECIFY_SLEW / liberty.TIME
                values = [_table_at(path, top, timing, table, slew, slew, what)
                          for table in ("rise_constraint", "fall_constraint")]
                if None in values:
                    raise DatasheetError(f"{_shown(path)}: {what} {kind} needs a rise and a "
                                         f"fall constraint")
                constraints[(kind, name, related)] = values
                continue

            if kind not in DELAY_KINDS:
                raise DatasheetError(f"{_shown(path)}: {what}: timing type {kind} has no "
                                     f"place in the datasheet")

            # delays at the input transition of the specify block, EN slower
            slew = (SPECIFY_EN_SLEW if related == "EN" else SPECIFY_SLEW) / liberty.TIME
            values = [_table_at(path, top, timing, table, slew, load, what)
                      for table in ("cell_rise", "cell_fall")]
            if values == [None, None]:
                raise DatasheetError(f"{_shown(path)}: {what} has no delay table")
            shown = timing.attrs.get("timing_sense") if kind == "combinational" else kind
            key = (related, name, shown)
            if key in arcs:
                raise DatasheetError(f"{_shown(path)}: {what} ({shown}) is there twice")
            arcs[key] = values

    # leakage by state, else the cell's one value
    leakage = {}
    for state in group.find("leakage_power"):
        when = state.attrs.get("when")
        if not when:
            raise DatasheetError(f"{_shown(path)}: {cell} has a leakage_power group without "
                                 f"when")
        if when in leakage:
            raise DatasheetError(f"{_shown(path)}: {cell} has two leakage_power groups when "
                                 f"{when}")
        leakage[when] = _attribute(path, state, "value")
    if liberty.EN_LOW_LEAKAGE in group.attrs:
        if "!EN" in leakage:
            raise DatasheetError(f"{_shown(path)}: {cell} gives EN low both as a group and as "
                                 f"{liberty.EN_LOW_LEAKAGE}")
        leakage["!EN"] = _attribute(path, group, liberty.EN_LOW_LEAKAGE)
    if not leakage:
        leakage["cell_leakage_power"] = _attribute(path, group, "cell_leakage_power")

    if not arcs:
        raise DatasheetError(f"{_shown(path)}: {cell} has no delay arc")
    latch = group.find("latch")
    if latch:
        data, clock = latch[0].attrs.get("data_in"), latch[0].attrs.get("enable")
        lacking = [kind for kind in CONSTRAINTS if (kind, data, clock) not in constraints]
        if lacking:
            raise DatasheetError(f"{_shown(path)}: {cell} has no {' or '.join(lacking)} of "
                                 f"{data} against {clock}")
    return {"conditions": conditions, "arcs": arcs, "capacitance": capacitance,
            "leakage": leakage, "constraints": constraints}


def state_label(when: str) -> str:
    if when == "cell_leakage_power":
        return "whole cell (cell_leakage_power)"
    match = re.fullmatch(r"(!?)(\w+)", when)
    if match:
        return f"{match[2]} {'low' if match[1] else 'high'}"
    return when


def _delay(value) -> str:
    return "none" if value is None else f"{value * 1e3:.1f}"


def read_timing(cell: str, table: Table, paths: dict = None) -> Timing:
    """The Timing section of a cell with logic from the Liberty of each corner. The corners
    must hold the same arcs, pins and states, at the supply and temperature of the measured
    table."""
    paths = paths or liberty_paths()
    found = {corner: _corner_timing(paths[corner], cell) for corner in CORNERS}
    for corner in CORNERS:
        vcc, temp = table.conditions[corner]
        voltage, temperature = found[corner]["conditions"]
        if abs(voltage - vcc) > 1e-6 or abs(temperature - temp) > 1e-6:
            raise DatasheetError(f"{_shown(paths[corner])} is at {voltage:g} V, "
                                 f"{temperature:g} C, and the {corner} column of the measured "
                                 f"table at {vcc:g} V, {temp:g} C")
    first, second = (found[corner] for corner in CORNERS)
    for part in ("arcs", "capacitance", "leakage", "constraints"):
        if list(first[part]) != list(second[part]):
            raise DatasheetError(f"{cell}: the {part} of {_shown(paths[CORNERS[0]])} and "
                                 f"{_shown(paths[CORNERS[1]])} differ")

    arcs = []
    for key in first["arcs"]:
        related, output, kind = key
        delays = [_delay(value) for corner in CORNERS for value in found[corner]["arcs"][key]]
        arcs.append((f"{related} to {output}", kind, *delays))
    capacitance = [(pin, *(f"{found[corner]['capacitance'][pin]:.2f}" for corner in CORNERS))
                   for pin in first["capacitance"]]
    leakage = [(state_label(when), *(number(found[corner]["leakage"][when])
                                     for corner in CORNERS))
               for when in first["leakage"]]
    constraints = []
    for key in first["constraints"]:
        kind, data, clock = key
        values = [_delay(value) for corner in CORNERS
                  for value in found[corner]["constraints"][key]]
        check = "Setup" if kind == "setup_falling" else "Hold"
        constraints.append((f"{check}, {data} against {clock} falling", *values))
    return Timing({corner: _shown(paths[corner]) for corner in CORNERS},
                  {corner: found[corner]["conditions"] for corner in CORNERS},
                  arcs, capacitance, leakage, constraints)


@dataclass
class Sheet:
    cell: str
    subtitle: str
    source: str                # the table's path, as the first line names it
    table: Table
    paragraphs: list
    pins: list
    params: list
    rows: list
    area: Abstract
    method: str                # how the bench measures the cell
    kit_cell: str = ""
    kit_area: Abstract = None
    timing: Timing = None      # cells with logic only

    @property
    def has_kit(self) -> bool:
        return any(row.kit for row in self.rows)

    @property
    def has_waves(self) -> bool:
        """A switching cell's sheet shows its supply current at fmax."""
        return any(row.figure == "fmax_ghz" for row in self.rows)


def build_sheet(cell: str, table: Table, source: str, libraries: dict = None) -> Sheet:
    params = bench.cell_params(cell)
    subtitle, verilog = read_verilog(ROOT / "verilog" / f"{cell}.v")
    abstract = read_lef(ROOT / "lef" / f"{cell}.lef", cell)
    rows = rows_of(params)
    for row in rows:
        for name in (row.figure, row.kit):
            if name:
                table.value(name, CORNERS[0])
    shown = {name for row in rows for name in (row.figure, row.kit)}
    unshown = [name for name in table.values if name not in shown]
    if unshown:
        raise DatasheetError(f"{source}: figure {', '.join(unshown)} has no row in the "
                             f"{cell} datasheet")
    kit_cell = KIT_CELLS.get(params.type, "") if any(row.kit for row in rows) else ""
    if any(row.kit for row in rows) and not kit_cell:
        raise DatasheetError(f"{cell}: kit rows but no kit cell beside type {params.type}")
    pins = pin_table(params, verilog, abstract)

    # Liberty pins against the cell's own
    timing = read_timing(cell, table, libraries) if params.type in TIMED_TYPES else None
    if timing:
        directions = {pin: direction for pin, direction, _ in pins}
        named = [(row[0], "input") for row in timing.capacitance] + \
            [(row[0].split(" to ")[1], "output") for row in timing.arcs]
        stray = sorted({pin for pin, direction in named if directions.get(pin) != direction})
        if stray:
            raise DatasheetError(f"{cell}: Liberty pin {', '.join(stray)} is no pin of the "
                                 f"cell's Verilog and LEF in that direction")
    return Sheet(cell=cell, subtitle=subtitle, source=source, table=table,
                 paragraphs=description(params), pins=pins,
                 params=param_table(params), rows=rows, area=abstract,
                 method=method(params, bench_module(cell)), kit_cell=kit_cell,
                 kit_area=kit_abstract(kit_cell) if kit_cell else None, timing=timing)


def number(value: float, figure: str = "") -> str:
    if figure in COUNTS:
        return f"{value:.0f}"
    return f"{value:.4g}"


def run_of(table: Table) -> str:
    return f"`{table.command}` on commit {table.commit} (corners {', '.join(table.columns)})"


def corner_heading(table: Table, column: str) -> str:
    vcc, temp = table.conditions[column]
    return f"{column} ({vcc:g} V, {temp:g} C)"


def measured_rows(sheet: Sheet) -> tuple:
    """Header and rows of the measured table: figure, unit, the cell at tt and ss, and the
    kit cell at tt and ss where it was measured."""
    table = sheet.table
    header = ["Figure", "Unit", *(f"{sheet.cell} {c}" for c in CORNERS)]
    if sheet.has_kit:
        header += [f"{sheet.kit_cell} {c}" for c in CORNERS]
    rows = []
    for row in sheet.rows:
        cells = [row.label, table.units[row.figure],
                 *(number(table.value(row.figure, c), row.figure) for c in CORNERS)]
        if sheet.has_kit:
            cells += [number(table.value(row.kit, c), row.kit) if row.kit else ""
                      for c in CORNERS]
        rows.append(cells)
    area = [f"Area, {sheet.area.width:g} um x {sheet.area.height:g} um from the LEF", "um2",
            *([f"{sheet.area.area:.4g}"] * len(CORNERS))]
    if sheet.has_kit:
        area += [f"{sheet.kit_area.area:.4g}"] * len(CORNERS)
    rows.append(area)
    return header, rows


def markdown_table(header, rows) -> list:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def markdown(sheet: Sheet) -> str:
    table = sheet.table
    extra = [c for c in table.columns if c not in CORNERS]
    tt, ss = (corner_heading(table, c) for c in CORNERS)
    lines = [f"<!-- Generated by {GENERATOR} from {sheet.source}, the measured table of "
             f"{run_of(table)}. Run `make reports` and `make datasheets` again rather than "
             f"editing this file. -->",
             f"# {sheet.cell}", "", f"{sheet.subtitle}.", ""]
    for paragraph in sheet.paragraphs:
        lines += [paragraph, ""]
    picture = ("The layout picture and the supply-current waveform are"
               if sheet.has_waves else "The layout picture is")
    lines += [f"{picture} in build/datasheets/{sheet.cell}.pdf, which `make datasheets` "
              f"builds. It is not committed.", ""]

    lines += ["## Pins", ""]
    lines += markdown_table(["Pin", "Direction", "Level or kind"], sheet.pins)
    lines += ["", "## Parameters", "",
              f"These are the cell's entries in library.toml, defaults included.", ""]
    lines += markdown_table(["Parameter", "Value"], sheet.params)

    lines += ["", "## Measured figures", "",
              f"The figures come from benches/{sheet.cell}.py, which signoff ran on the cell's "
              f"klayout-pex netlist (build/pex/{sheet.cell}.spice) at {tt} and at {ss}. The "
              f"ss corner uses the kit's worst-case HBT, resistor and capacitor models and its "
              f"slow MOS models. {sheet.method}"]
    lines += ["", *markdown_table(*measured_rows(sheet)), "",
              f"Figures are rounded to four significant digits. {sheet.source} holds them as "
              f"the bench printed them"
              + (f", and at the supply points {', '.join(extra)} as well." if extra else ".")]
    if sheet.timing:
        lines += ["", *timing_markdown(sheet.timing)]
    return "\n".join(lines) + "\n"


def timing_markdown(timing: Timing) -> list:
    tt, ss = (f"{timing.sources[c]} ({timing.conditions[c][0]:g} V, "
              f"{timing.conditions[c][1]:g} C)" for c in CORNERS)
    lines = ["## Timing", "",
             f"The figures below are read from {tt} and {ss} at an input transition of "
             f"{SPECIFY_SLEW * 1e12:g} ps (EN {SPECIFY_EN_SLEW * 1e12:g} ps) and a load of "
             f"{SPECIFY_LOAD * 1e15:g} fF on each output pin, the point at which the Verilog "
             f"model takes its specify delays. Delays run from the input's 50 % point to the "
             f"output's, single-ended, and the grids of input transition and load are given "
             f"in [Liberty, section Measurement]({LIBERTY_DOC}).", ""]
    delays = [f"{corner} {edge} (ps)" for corner in CORNERS for edge in ("rise", "fall")]
    lines += markdown_table(["Arc", "Sense or type", *delays], timing.arcs)
    lines += ["", *markdown_table(["Input pin", *(f"{c} capacitance (fF)" for c in CORNERS)],
                                  timing.capacitance)]
    lines += ["", *markdown_table(["State", *(f"{c} leakage (uW)" for c in CORNERS)],
                                  timing.leakage)]
    if timing.constraints:
        lines += ["", f"Setup and hold are taken at {SPECIFY_SLEW * 1e12:g} ps on both pins. "
                      f"A rise constraint is that of a rising data edge.", ""]
        lines += markdown_table(["Check", *delays], timing.constraints)
    return lines


# ---------------------------------------------------------------- pictures

def render_layout(gds: Path, png: Path) -> bool:
    """A PNG of a cell's layout; True when the kit's layer properties were loaded."""
    import klayout.lay as lay
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing: run make first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    # Take KLayout's own colours when the kit's layer file is absent or unreadable.
    styled = False
    try:
        lyp = tech.pdk_root() / KIT_LYP
    except RuntimeError:
        lyp = None
    if lyp is not None and lyp.is_file():
        try:
            view.load_layer_props(str(lyp))
            styled = True
        except RuntimeError:
            styled = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # frame the cell with a margin of 2 % of its width
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: the top cell is empty")
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(LAYOUT_PX * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    view.save_image_with_options(str(png), LAYOUT_PX, height, 0, 0, 0, box, False)
    if not png.is_file():
        raise DatasheetError(f"KLayout wrote no {png}")
    return styled


def bench_module(cell: str):
    path = ROOT / "benches" / f"{cell}.py"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"bench_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def waveforms(cell: str, rate: float, folder: Path) -> dict:
    """Supply current of the cell, and of its kit counterpart where it has one, toggling at
    `rate` at tt, from the bench's supply_waves: {name: (time, current)} over the last
    WAVE_SHOWN periods."""
    module = bench_module(cell)
    if not hasattr(module, "supply_waves"):
        raise DatasheetError(f"benches/{cell}.py has no supply_waves")
    print(f"{GENERATOR}: {cell} supply current at {rate / 1e9:.4g} GHz, {WAVE_CORNER}",
          flush=True)
    waves = module.supply_waves(WAVE_CORNER, Path(folder), rate, WAVE_PERIODS)
    if cell not in waves:
        raise DatasheetError(f"benches/{cell}.py: supply_waves gave no wave of {cell}")

    period = 1 / rate
    start = (WAVE_PERIODS - WAVE_SHOWN) * period
    for name, (time, current) in waves.items():
        keep = time >= start
        if keep.sum() < 2:
            raise DatasheetError(f"{name}: no supply current after {start:g} s")
        waves[name] = (time[keep] - start, current[keep])
    return waves


def _table_axes(fig, rect, header, rows, widths, size=7.0):
    ax = fig.add_axes(rect)
    ax.axis("off")
    table = ax.table(cellText=rows, colLabels=header, colWidths=widths, cellLoc="left",
                     colLoc="left", bbox=[0, 0, 1, 1])
    table.auto_set_font_size(False)
    table.set_fontsize(size)
    for (line, _), cell in table.get_celld().items():
        cell.set_edgecolor("#b0b0b0")
        cell.set_linewidth(0.4)
        cell.PAD = 0.03
        if line == 0:
            cell.set_text_props(weight="bold")
            cell.set_facecolor("#eeeeee")
    return ax


def write_pdf(sheet: Sheet, layout_png: Path, styled: bool, waves: dict, rate: float,
              path: Path):
    """One A4 page: text, pins, parameters, measured table, layout and waveform."""
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: run make setup") from None
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    left, width = 0.06, 0.88
    fig = plt.figure(figsize=PAGE)
    y = 0.955
    fig.text(left, y, sheet.cell, size=18, weight="bold", va="top")
    fig.text(left + width, y, sheet.subtitle, size=10, ha="right", va="top")
    y -= 0.04

    # description
    for paragraph in sheet.paragraphs:
        text = textwrap.fill(paragraph, 124)
        fig.text(left, y, text, size=7.5, va="top", linespacing=1.3)
        y -= 0.0113 * (text.count("\n") + 1) + 0.007

    # pins and parameters side by side
    y -= 0.005
    lines = 1 + max(len(sheet.pins), len(sheet.params))
    fig.text(left, y, "Pins", size=10, weight="bold", va="top")
    fig.text(0.56, y, "Parameters (library.toml)", size=10, weight="bold", va="top")
    y -= 0.02
    high = ROW_H * (1 + len(sheet.pins))
    _table_axes(fig, [left, y - high, 0.44, high], ["Pin", "Direction", "Level or kind"],
                sheet.pins, [0.2, 0.25, 0.55])
    high = ROW_H * (1 + len(sheet.params))
    _table_axes(fig, [0.56, y - high, 0.2, high], ["Parameter", "Value"], sheet.params,
                [0.5, 0.5])
    y -= ROW_H * lines + 0.02

    # measured table
    header, rows = measured_rows(sheet)
    header = [header[0], header[1], *(h.replace(" ", "\n", 1) for h in header[2:])]
    fig.text(left, y, "Measured figures", size=10, weight="bold", va="top")
    y -= 0.02
    widths = ([0.44, 0.06] + [0.125] * 4) if sheet.has_kit else [0.6, 0.1, 0.15, 0.15]
    high = ROW_H * (len(rows) + 2)
    _table_axes(fig, [left, y - high, width, high], header, rows, widths)
    y -= high + 0.008
    tt, ss = (corner_heading(sheet.table, c) for c in CORNERS)
    note = f"Extracted netlist, {tt} and {ss}. Rounded to four significant digits."
    if sheet.has_kit:
        note += f" {sheet.kit_cell} runs at its own {KIT_VDD:g} V supply."
    fig.text(left, y, note, size=7, va="top")
    y -= 0.03

    # layout picture and supply-current waveform
    bottom = 0.07
    picture_w = 0.44 if waves else width
    colours = "the kit's layer colours" if styled else "KLayout's default colours"
    fig.text(left, y, "Layout", size=10, weight="bold", va="top")
    fig.text(left, y - 0.018, f"{sheet.area.width:g} um x {sheet.area.height:g} um, "
             f"{colours}", size=7, va="top")
    ax = fig.add_axes([left, bottom, picture_w, y - bottom - 0.035])
    ax.imshow(image.imread(str(layout_png)))
    ax.set_anchor("NW")
    ax.set_axis_off()
    if waves:
        fig.text(0.56, y, "Supply current", size=10, weight="bold", va="top")
        caption = (f"At {rate / 1e9:.3g} GHz, the cell's fmax at {WAVE_CORNER}, the last "
                   f"{WAVE_SHOWN} of {WAVE_PERIODS} periods of a local run on build/pex")
        fig.text(0.56, y - 0.018, textwrap.fill(caption, 66), size=7, va="top")
        ax = fig.add_axes([0.62, bottom + 0.03, 0.32, y - bottom - 0.09])
        for name, (time, current) in waves.items():
            ax.plot(time * 1e12, current * 1e6, linewidth=0.9, label=name)
        ax.set_xlabel("time (ps)", size=8)
        ax.set_ylabel("supply current (uA)", size=8)
        ax.tick_params(labelsize=7)
        ax.grid(linewidth=0.3)
        ax.legend(fontsize=6, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2,
                  frameon=False)

    fig.text(left, 0.02, textwrap.fill(f"Generated by {GENERATOR} from {sheet.source}, the "
                                       f"measured table of {run_of(sheet.table)}.", 150),
             size=6, va="bottom", color="#555555")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- command line

def make_table(cell: str, config: str, runs: Path, out: Path) -> Path:
    command = f"signoff sim {config} {cell}"
    doc = read_config(ROOT / config)
    found = points(doc, cell)
    table = collect(runs, found, needed(cell))
    text = table_text(run_label(command, bench.commit_label(), found), found, table)
    write_atomic(out, text)
    return out


def make_sheet(cell: str, source: str, md: Path, pdf: Path, work: Path):
    table = read_table(ROOT / source)
    sheet = build_sheet(cell, table, source)
    work = Path(work)
    png = work / f"{cell}_layout.png"
    print(f"{GENERATOR}: rendering build/gds/{cell}.gds", flush=True)
    styled = render_layout(ROOT / "build" / "gds" / f"{cell}.gds", png)
    waves, rate = {}, 0.0
    if sheet.has_waves:
        rate = table.value("fmax_ghz", WAVE_CORNER) * 1e9
        waves = waveforms(cell, rate, work / "runs" / cell)
    write_pdf(sheet, png, styled, waves, rate, pdf)
    write_atomic(md, markdown(sheet))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=f"python -m {GENERATOR}",
        description="Collect a cell's measured table from its signoff runs, or write its "
                    "datasheet from that table.")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="reports/CELL.csv from the runs of "
                                              "`signoff sim CONFIG CELL`")
    table.add_argument("cell")
    table.add_argument("--config", default=CONFIG, help="(default %(default)s)")
    table.add_argument("--runs", help=f"run folders (default {RUNS})")
    table.add_argument("--out", help=f"table to write (default {TABLE})")
    sheet = commands.add_parser("sheet", help="doc/datasheets/CELL.md and "
                                              "build/datasheets/CELL.pdf from reports/CELL.csv")
    sheet.add_argument("cell")
    sheet.add_argument("--table", help=f"(default {TABLE})")
    sheet.add_argument("--md", help=f"(default {SHEET})")
    sheet.add_argument("--pdf", help=f"(default {BUILD}/CELL.pdf)")
    sheet.add_argument("--work", default=BUILD, help="pictures and runs (default %(default)s)")
    args = parser.parse_args(argv)
    cell = args.cell

    try:
        if args.command == "table":
            runs = Path(args.runs or ROOT / RUNS.format(cell=cell))
            out = Path(args.out or ROOT / TABLE.format(cell=cell))
            make_table(cell, args.config, runs, out)
            print(f"{GENERATOR}: wrote {out}", flush=True)
        else:
            source = args.table or TABLE.format(cell=cell)
            md = Path(args.md or ROOT / SHEET.format(cell=cell))
            pdf = Path(args.pdf or ROOT / BUILD / f"{cell}.pdf")
            make_sheet(cell, source, md, pdf, ROOT / args.work)
            print(f"{GENERATOR}: wrote {md} and {pdf}", flush=True)
    except (DatasheetError, bench.BenchError, measure.MeasureError, spice.SpiceError,
            RuntimeError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
