"""Measured tables and datasheets."""
import argparse
import csv
import importlib.util
import io
import itertools
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, design, layout, measure, spice, tech
from .circuits import make as make_circuit
from .params import si

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "gesteer.datasheet"
CONFIG = "signoff/gesteer.toml"
RUNS = "build/signoff/gesteer.sim.{cell}/spec/{cell}"
TABLE = "reports/{cell}.csv"
SHEET = "doc/datasheets/{cell}.md"
BUILD = "build/datasheets"
CORNERS = ("tt", "ss")

KIT_CELL = "sg13g2_buf_1"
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
ROW_H = 0.0155                 # a table row, fraction of the page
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
    path = Path(path)
    try:
        doc = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None
    included = doc.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(ROOT / name if not Path(name).is_absolute() else name)
        for key, value in other.items():
            if isinstance(value, list):
                doc[key] = doc.get(key, []) + value
            else:
                doc.setdefault(key, value)
    return doc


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


def kit_abstract() -> Abstract:
    return read_lef(tech.pdk_root() / KIT_LEF, KIT_CELL)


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
            Row("soa_ratio", "Worst HBT voltage over the kit model's limit"),
            Row("soa_hi_ratio", "Worst HBT voltage over the kit model's limit, VCC + 5 %"),
            Row("mos_ratio", "Worst MOS terminal voltage over 1.65 V"),
            Row("runs", "ngspice runs of the bench"),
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


def description(params) -> list:
    """Paragraphs of plain text on what the cell does."""
    if params.type == "buf":
        tail, swing = si(params.itail, "A"), f"{params.swing:g} V"
        drop = f"{design.V_FILTER * 1e3:g} mV"
        circuit = make_circuit(params)
        rf, cf = circuit.device("RF"), circuit.device("CF")
        cf_w, cf_l = cf.params["w"] * 1e6, cf.params["l"] * 1e6
        farad = design.CMIM_DENSITY * cf_w * cf_l * 1e-12
        lines = [
            f"{params.name} is a current-mode logic (CML) buffer. Its differential input A "
            f"(A_P, A_N) steers a {tail} tail current through a pair of npn13G2 into one of "
            f"two {params.load} load resistors, so the output Y (Y_P, Y_N) follows A with a "
            f"swing of {swing}. Inputs and outputs are at level L1, high at VCC - {drop} and "
            f"low at VCC - {drop} - {swing}, and you can drive an input from any L1 output. "
            f"The tail current source mirrors the VB rail, which the row's gs_bias drives by "
            f"abutment. For an inverter, cross the outputs in your netlist.",
            f"The loads hang from an inner supply node VCCI, which Rf (an rppd of "
            f"{design.V_FILTER / params.cell_current:.0f} ohm, {rf.params['w'] * 1e6:g} um "
            f"wide) feeds from VCC with a drop of {drop}, and which Cf (a cap_cmim of "
            f"{farad * 1e12:.2f} pF, {cf_w:g} um x {cf_l:g} um, over the cell on Metal5 and "
            f"TopMetal1) holds. The charge that the pair and its tail draw at each crossing "
            f"comes from Cf, so the current at the VCC pin stays nearly constant."]
        note = layout.generate(circuit, params).note
        if note:
            lines.append(f"The cell is {note}.")
        if params.switch:
            lines.append(
                f"EN is a CMOS input (0 or {bench.EN_HIGH:g} V) on the NMOS switch at the foot "
                f"of the current tree. EN low turns the tree off, and both outputs then go to "
                f"VCC (Y_P = Y_N = 1).")
        return lines
    if params.type == "bias":
        sizes = design.bias_sizes(params)
        return [
            f"{params.name} sets the VB rail of a row of CML cells. A reference current of "
            f"{si(sizes.iref, 'A')} flows from VCC through Rref ({sizes.rref / 1e3:.3g} kohm "
            f"of {params.load} in {sizes.rref_segments} segments) into a diode-connected "
            f"npn13G2 with an rppd emitter resistor. Every tail current source on the rail "
            f"mirrors this diode. VB joins the tails of the row by abutment.",
            f"Rref is of the cells' load type, so a cell's swing (tail current times load "
            f"resistance) follows the ratio of its load to Rref over corner and temperature. "
            f"{params.name} has no logic and no counterpart among the kit's standard cells."]
    raise DatasheetError(f"{GENERATOR} has no datasheet for cell type {params.type} yet")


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
        elif kind == "out":
            text = "L1"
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
    kit_area: Abstract = None

    @property
    def has_kit(self) -> bool:
        return any(row.kit for row in self.rows)


def build_sheet(cell: str, table: Table, source: str) -> Sheet:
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
    return Sheet(cell=cell, subtitle=subtitle, source=source, table=table,
                 paragraphs=description(params), pins=pin_table(params, verilog, abstract),
                 params=param_table(params), rows=rows, area=abstract,
                 method=method(params, bench_module(cell)),
                 kit_area=kit_abstract() if any(row.kit for row in rows) else None)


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
        header += [f"{KIT_CELL} {c}" for c in CORNERS]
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
               if sheet.has_kit else "The layout picture is")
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
    return "\n".join(lines) + "\n"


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
    """Supply current of the cell and of the kit's buffer in the bench's chain, toggling at
    `rate` at tt: {name: (time, current)} over the last WAVE_SHOWN periods."""
    module = bench_module(cell)
    setup = bench.local_setup(cell, WAVE_CORNER, folder)
    params = bench.cell_params(cell)
    sub = bench.read_subckt(setup.netlists[cell], cell)
    runner = spice.Runner(folder)
    period = 1 / rate

    # the cell at its own supply pin
    print(f"{GENERATOR}: {cell} chain at {rate / 1e9:.4g} GHz, {WAVE_CORNER}", flush=True)
    record, _ = module.toggle(setup, runner, params, sub, setup.vdd, period, WAVE_PERIODS,
                              "wave")
    waves = {cell: (record["time"], record["icc"])}

    # the kit's buffer in the same chain
    print(f"{GENERATOR}: {KIT_CELL} chain at {rate / 1e9:.4g} GHz, {WAVE_CORNER}", flush=True)
    body, analysis = module.kit_chain(period, WAVE_PERIODS)
    control = "\n".join([analysis, "let ikit = -i(vddkd)", "wrdata kit_wave.txt ikit"])
    runner.run("kit_wave", setup.deck(f"{KIT_CELL} chain kit_wave", body, control))
    kit = measure.read_wrdata(runner.folder / "kit_wave.txt", ["ikit"])
    waves[KIT_CELL] = (kit["time"], kit["ikit"])

    start = (WAVE_PERIODS - WAVE_SHOWN) * period
    for name, (time, current) in waves.items():
        keep = time >= start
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
        text = textwrap.fill(paragraph, 118)
        fig.text(left, y, text, size=8, va="top", linespacing=1.35)
        y -= 0.0125 * (text.count("\n") + 1) + 0.008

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
        note += f" {KIT_CELL} runs at {KIT_VDD:g} V in the same chain."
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
        caption = (f"Toggling at {rate / 1e9:.3g} GHz (fmax at tt), {WAVE_CORNER}, the last "
                   f"{WAVE_SHOWN} of {WAVE_PERIODS} periods of a local run on build/pex")
        fig.text(0.56, y - 0.018, textwrap.fill(caption, 66), size=7, va="top")
        ax = fig.add_axes([0.62, bottom + 0.03, 0.32, y - bottom - 0.085])
        for name, (time, current) in waves.items():
            ax.plot(time * 1e12, current * 1e6, linewidth=0.9, label=name)
        ax.set_xlabel("time (ps)", size=8)
        ax.set_ylabel("supply current (uA)", size=8)
        ax.tick_params(labelsize=7)
        ax.grid(linewidth=0.3)
        ax.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2,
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
    if sheet.has_kit:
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
