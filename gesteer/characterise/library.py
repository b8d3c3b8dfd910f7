"""Characterise the cells of a library at its corners and write one Liberty a corner."""
import re
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import circuits, liberty, spice
from ..library import load
from ..measure import MeasureError
from . import arcs, energy, grid, latch
from .setup import ROOT, Cell, Corner, SetupError, cell as config_cell, corners, read

TYPES = ("buf", "ef", "mux2", "dlat")
# Fifty points in one run took three times as long as five runs of ten.
CHUNK = 10                     # points a run
EN_HELD = re.compile(r"(^|&)\s*EN\s*($|&)")
LEVEL_NAMES = {"L1": "cml_l1", "L2": "cml_l2", "cmos": "cmos", "out": "cml_l1_out",
               "out2": "cml_l2_out"}
READ_BAND = 0.1                # share of the swing at each end that an input still reads
# VB is the tail bias that the row's gs_bias sets: no supply and no signal, so a bias pg_pin
PG_TYPES = {"VCC": "primary_power", "VEE": "primary_ground", "VB": "pwell"}
OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
            "non_unate": "non_unate", "combinational": "combinational",
            "rising_edge": "falling_edge", "falling_edge": "rising_edge"}


@dataclass
class Job:
    """One ngspice job: a transient over a plan's points, an operating point over the
    states, or the latch's constraint search (several runs)."""
    kind: str                  # arcs, static, setup or hold
    corner: Corner
    cell: Cell
    name: str
    outputs: tuple
    plan: object = None
    points: list = None


def library_cells(path: Path = ROOT / "library.toml") -> list:
    """The checked parameters of the cells with logic, in the library's order."""
    return [params for params in load(path) if params.type in TYPES]


def logic_of(params, cell: Cell) -> arcs.Logic:
    names, function = arcs.FUNCTIONS[params.type]
    en = "EN" in cell.ports and not EN_HELD.search(cell.legal)
    return arcs.Logic(names, function, ("Y_P", "Y_N"), en)


def chunks(plan_: arcs.Plan) -> list:
    pieces = []
    for start in range(0, len(plan_.points), CHUNK):
        piece = arcs.Plan(spacing=plan_.spacing)
        for point in plan_.points[start:start + CHUNK]:
            piece.add(point, plan_.roles[point.name])
        pieces.append(piece)
    return pieces


def jobs(doc: dict, corner_names, params_list) -> list:
    """Every run of the characterisation, the latch's searches as one job a corner."""
    found = []
    for corner_name in corner_names:
        corner = corners(doc)[corner_name]
        for params in params_list:
            cell = config_cell(doc, params.name)
            if params.type == "dlat":
                plans, outputs = latch.plans(cell, corner), latch.OUTPUTS
                states = arcs.static_points(cell, corner, ("D", "CK"), False)
            else:
                logic = logic_of(params, cell)
                plans, outputs = arcs.plans(cell, corner, logic), logic.outputs
                states = arcs.static_points(cell, corner, logic.inputs, logic.en)
            number = 0
            for plan_ in plans:
                for piece in chunks(plan_):
                    found.append(Job("arcs", corner, cell, f"{params.name}_{number}", outputs,
                                     plan=piece))
                    number += 1
            found.append(Job("static", corner, cell, f"{params.name}_static", outputs,
                             points=states))
            if params.type == "dlat":
                found += [Job(kind, corner, cell, f"{params.name}_{kind}", outputs)
                          for kind in ("setup", "hold")]
    return found


def run_count(job_list) -> int:
    """ngspice runs of a job list: one a job, the latch's search its steps and one."""
    return sum(latch.STEPS + 1 if job.kind in ("setup", "hold") else 1 for job in job_list)


def netlists(cell: Cell) -> list:
    paths = [cell.extracted]
    if "gs_bias" in cell.fixture:
        paths.append(ROOT / "build" / "pex" / "gs_bias.spice")
    for path in paths:
        if not path.is_file():
            raise SetupError(f"{path} is missing: run make pex first")
    return [str(path) for path in paths]


def execute(job: Job, folder: Path):
    """Run one job in a folder of its own; its results and its run count."""
    runner = spice.Runner(folder / job.corner.name / job.name)
    if job.kind in ("setup", "hold"):
        return latch.search(job.cell, job.corner, job.kind, runner, netlists(job.cell)), \
            runner.runs
    results = arcs.Results()
    if job.kind == "static":
        arcs.static(job.cell, job.corner, job.points, job.outputs, runner, netlists(job.cell),
                    job.name, results)
        return results, runner.runs
    data = arcs.simulate(job.cell, job.corner, job.plan, job.outputs, runner,
                         netlists(job.cell), job.name)
    arcs.measure(job.plan, job.outputs, job.cell, job.corner, data, results)
    return results, runner.runs


def characterise(corner_names, params_list, folder: Path, workers: int, log=print) -> dict:
    """{corner: Liberty text} of the cells, after every run."""
    doc = read()
    job_list = jobs(doc, corner_names, params_list)
    log(f"characterise: {len(job_list)} jobs, {run_count(job_list)} ngspice runs, "
        f"{workers} at a time")
    start = time.time()
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(execute, job, folder)) for job in job_list]
        runs = 0
        for job, future in futures:
            outcome, count = future.result()
            runs += count
            results.setdefault((job.corner.name, job.cell.name), []).append((job, outcome))
            log(f"  {job.corner.name} {job.name}: done at {time.time() - start:.0f} s")
    log(f"characterise: {runs} ngspice runs in {time.time() - start:.0f} s")

    texts = {}
    for corner_name in corner_names:
        corner = corners(doc)[corner_name]
        for params in params_list:
            energy_check(params, corner, results[(corner_name, params.name)], log)
        views = [view(params, config_cell(doc, params.name), corner,
                      results[(corner_name, params.name)]) for params in params_list]
        bias = [volts for params in params_list
                for volts in merged(results[(corner_name, params.name)])[0].rails.get("VB", [])]
        texts[corner_name] = liberty.text(library_view(corner, views, doc,
                                                       _mean(bias, "VB")))
    return texts


FUNCTIONS = {
    "buf": "A_P",
    "ef": "A_P",
    "mux2": "((A_P & !S_P) | (B_P & S_P))",
}
TEMPLATES = {
    "delay_cml": ("input_net_transition", grid.SLEWS, "total_output_net_capacitance",
                  grid.LOADS),
    "delay_en": ("input_net_transition", grid.EN_SLEWS, "total_output_net_capacitance",
                 grid.LOADS),
    "energy_cml": ("input_transition_time", grid.SLEWS, "total_output_net_capacitance",
                   grid.LOADS),
    "energy_en": ("input_transition_time", grid.EN_SLEWS, "total_output_net_capacitance",
                  grid.LOADS),
    "constraint_3x3": ("constrained_pin_transition", grid.CONSTRAINT_SLEWS,
                       "related_pin_transition", grid.CONSTRAINT_SLEWS),
}


def _grid(slews, value) -> list:
    """Rows of input transition, columns of load, each from VALUE(slew, load)."""
    return [[value(slew, load) for load in grid.LOADS] for slew in slews]


def _mean(items, what):
    if not items:
        raise MeasureError(f"no measurement of {what}")
    return statistics.fmean(items)


def level_of(cell: Cell, pin: str, kind: str, corner: Corner) -> liberty.Level:
    """A pin's voltage group from the configuration's levels: an input reads within a tenth
    of its swing of each driven level, an output's reads are its own levels."""
    low, high = cell.level(pin, corner.vdd)
    swing = high - low
    if kind in ("out", "out2"):
        return liberty.Level(LEVEL_NAMES[kind], low - swing / 8, high + swing / 8, low, high)
    return liberty.Level(LEVEL_NAMES[kind], low, high, low + READ_BAND * swing,
                         high - READ_BAND * swing)


def merged(outcomes) -> tuple:
    """(Results, Constraints) of one cell's jobs at one corner."""
    results, constraints = arcs.Results(), latch.Constraints()
    for job, outcome in outcomes:
        if isinstance(outcome, latch.Constraints):
            constraints.searches += outcome.searches
        else:
            results.merge(outcome)
    return results, constraints


def energy_check(params, corner: Corner, outcomes, log=print):
    """The cell's own supply charge per edge against C dV; a violation raises."""
    rows = energy.check(merged(outcomes)[0], params, corner)
    worst = max(measured / bound for what, measured, bound in rows
                if bound > 0 and "at least" not in what)
    log(f"  {params.name} {corner.name}: {len(rows)} supply-charge comparisons, the worst at "
        f"{worst:.2f} of its bound")


def view(params, cell: Cell, corner: Corner, outcomes) -> liberty.CellView:
    """One cell's Liberty group from its jobs' measurements."""
    results, constraints = merged(outcomes)
    kinds = dict(circuits.make(params).pins)
    levels = {}
    pins = []
    outputs = [pin for pin in cell.ports if kinds.get(pin) in ("out", "out2")]
    sequential = params.type == "dlat"
    en = "EN" in kinds and not EN_HELD.search(cell.legal)

    # inputs
    for pin in cell.ports:
        kind = kinds.get(pin)
        if kind not in ("L1", "L2", "cmos"):
            continue
        if kind == "cmos":
            level = liberty.Level(LEVEL_NAMES[kind], 0.0, arcs.EN_HIGH, 0.3 * arcs.EN_HIGH,
                                  0.7 * arcs.EN_HIGH)
        else:
            level = level_of(cell, pin, kind, corner)
        levels[level.name] = level
        capacitance = tuple(_mean(results.charges.get((pin, rising), []),
                                  f"{cell.name} {pin} charge") for rising in (True, False))
        slews = grid.EN_SLEWS if pin == "EN" else grid.SLEWS
        entry = liberty.Pin(pin, "input", level.name, capacitance, max(slews))
        if sequential and pin == "D_P":
            entry.constraints = _constraints(constraints)
        pins.append(entry)

    # outputs
    for out in outputs:
        level = level_of(cell, out, kinds[out], corner)
        levels[level.name] = level
        if sequential:
            function = "IQ" if out.endswith("_P") else "IQN"
        else:
            base = FUNCTIONS[params.type]
            function = base if out.endswith("_P") else f"!{base}"
            if en:
                function = f"({function} | !EN)"
        entry = liberty.Pin(out, "output", level.name, function=function,
                            max_capacitance=max(grid.LOADS))
        for (pin, target), senses in sorted(results.senses.items()):
            if target != out:
                continue
            related = pin if pin == "EN" else f"{pin}_P"
            entry.arcs.append(_arc(results, pin, out, related, senses, sequential))
            entry.powers.append(_power(results, pin, out, related))
        pins.append(entry)

    pins = paired(pins)

    # leakage of the working cell, EN high
    static = {key: _mean(items, key) for key, items in results.static.items()}
    when, off = {}, None
    if en:
        on = _mean([v for k, v in static.items() if "EN=1" in k.split()], "EN high")
        off = _mean([v for k, v in static.items() if "EN=0" in k.split()], "EN low")
        when, leakage = {"EN": on}, on
    else:
        leakage = _mean(list(static.values()), f"{cell.name} static power")
    area = liberty.area_from_lef(ROOT / "lef" / f"{cell.name}.lef")
    latch_group = {"enable": "CK_P", "data_in": "D_P"} if sequential else None
    pg_pins = [liberty.PgPin(port, kind) for port, kind in PG_TYPES.items() if port in cell.ports]
    return liberty.CellView(cell.name, area, leakage, when, pins, latch_group, pg_pins,
                            off), levels


def partner(name: str) -> str:
    """The other pin of a pair: A_P for A_N and A_N for A_P; None for a single pin."""
    for mine, other in (("_P", "_N"), ("_N", "_P")):
        if name.endswith(mine):
            return name[:-len(mine)] + other
    return None


def paired(pins: list) -> list:
    """The pins with each _N input given the arcs, internal power and constraints of its _P
    partner. The pair always moves together, so an edge of X_N is the opposite edge of X_P.
    The delay tables and the output's rise and fall energies therefore stay as they are, the
    sense and the clock edge turn over, and a constraint's rise and fall tables swap."""
    names = {pin.name for pin in pins if pin.direction == "input"}

    def with_partners(items, turned):
        found = []
        for item in items:
            found.append(item)
            if item.related.endswith("_P") and partner(item.related) in names:
                found.append(turned(item, partner(item.related)))
        return found

    found = [replace(pin,
                     arcs=with_partners(pin.arcs, lambda arc, other: replace(
                         arc, related=other, sense=OPPOSITE[arc.sense],
                         kind=OPPOSITE[arc.kind])),
                     powers=with_partners(pin.powers,
                                          lambda power, other: replace(power, related=other)))
             for pin in pins]

    # constraints of the data pair
    for pin in found:
        source = next((item for item in found if item.name == partner(pin.name)), None)
        if pin.name.endswith("_N") and pin.name in names and source is not None:
            pin.constraints = pin.constraints or [
                replace(item, rise=item.fall, fall=item.rise) for item in source.constraints]
    return found


def _arc(results, pin, out, related, senses, sequential) -> liberty.Arc:
    template = "delay_en" if pin == "EN" else "delay_cml"
    slews = grid.EN_SLEWS if pin == "EN" else grid.SLEWS
    arc = liberty.Arc(related, _sense(senses), template=template)
    if sequential and pin == "CK":
        arc.kind, arc.sense = "rising_edge", "non_unate"
    for rising in (True, False):
        table = results.tables.get((pin, out, rising))
        if table is None:
            continue
        delays = _grid(slews, lambda slew, load: table.worst((slew, load))[0])
        transitions = _grid(slews, lambda slew, load: table.worst((slew, load))[1])
        if rising:
            arc.rise, arc.rise_slew = delays, transitions
        else:
            arc.fall, arc.fall_slew = delays, transitions
    return arc


def _sense(senses) -> str:
    if senses == {1}:
        return "positive_unate"
    if senses == {-1}:
        return "negative_unate"
    return "non_unate"


def _power(results, pin, out, related) -> liberty.Power:
    slews = grid.EN_SLEWS if pin == "EN" else grid.SLEWS
    template = "energy_en" if pin == "EN" else "energy_cml"
    rows = {}
    for rising in (True, False):
        by_entry = results.energies.get((pin, out, rising), {})
        rows[rising] = _grid(slews, lambda slew, load: _mean(
            by_entry.get((slew, load), []), f"{pin} to {out} energy"))
    return liberty.Power(related, template, rows[True], rows[False])


def _constraints(constraints) -> list:
    found = []
    for kind in ("setup", "hold"):
        rows = {rising: [[constraints.value(kind, rising, data, clock)
                          for clock in grid.CONSTRAINT_SLEWS]
                         for data in grid.CONSTRAINT_SLEWS] for rising in (True, False)}
        found.append(liberty.Constraint("CK_P", f"{kind}_falling", rows[True], rows[False]))
    return found


def library_view(corner: Corner, views, doc, bias: float = None) -> liberty.Library:
    """The library of the cell views; BIAS is the VB that the fixture's gs_bias set (V)."""
    levels = {}
    for _, found in views:
        for name, level in found.items():
            if name in levels and levels[name] != level:
                raise SetupError(f"voltage group {name} differs between cells")
            levels[name] = level
    rails = {"VCC": corner.vdd, "VEE": 0.0}
    if any(pg.name == "VB" for cell, _ in views for pg in cell.pg_pins):
        if bias is None:
            raise SetupError("the cells have a VB pin, and no VB voltage was measured")
        rails["VB"] = round(bias, 3)
    return liberty.Library(f"gesteer_{corner.name}", corner.vdd, corner.temp,
                           [levels[name] for name in sorted(levels)], TEMPLATES,
                           [cell for cell, _ in views], rails)
