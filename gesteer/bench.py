"""Bench parts shared by the cells' benches."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice, tech
from .library import load

ROOT = Path(__file__).resolve().parents[1]
EN_HIGH = 1.2                  # CMOS high of the tree switches
KIT_VDD = 1.2                  # the kit's digital supply
HI_SUPPLY = 1.05               # soa_hi: VCC + 5 %

HBT_MODELS = ("npn13G2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES_MODELS = ("rppd", "rsil")


class BenchError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def of(self, models):
        return [d for d in self.devices if d.model in models]


def read_subckt(text: str, name: str) -> Subckt:
    """The devices of one subcircuit of a flat netlist (X calls and M cards)."""
    lines = logical_lines(text)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = k
            break
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            return Subckt(name, ports, devices)
        if words[0][0] in "XxMm":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise BenchError(f"{name}: unreadable device line: {line}")
            devices.append(Device(words[0], plain[-1], plain[:-1]))
    raise BenchError(f".subckt {name} has no .ends")


def logical_lines(text: str) -> list:
    """The lines of a SPICE text, continuation lines joined, each stripped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass
class Instance:
    """A subcircuit placed in a deck: its name and the outer net of each port."""
    name: str
    sub: Subckt
    nets: list

    def node(self, inner: str) -> str:
        """The ngspice vector of an inner node, or "0" for ground."""
        if inner in self.sub.ports:
            outer = self.nets[self.sub.ports.index(inner)]
            return "0" if outer == "0" else f"v({outer.lower()})"
        return f"v({self.name.lower()}.{inner.lower()})"

    def hbts(self):
        return [(d.name, *(self.node(n) for n in d.nodes[:3])) for d in self.sub.of(HBT_MODELS)]

    def mos(self):
        return [(d.name, *(self.node(n) for n in d.nodes[:3])) for d in self.sub.of(MOS_MODELS)]

    def vectors(self):
        """Every node vector that the HBT and MOS limits need."""
        found = {v for device in self.hbts() + self.mos() for v in device[1:]}
        found.discard("0")
        return sorted(found)

    def line(self) -> str:
        return f"{self.name} {' '.join(self.nets)} {self.sub.name}"


@dataclass
class Setup:
    """Where and how a bench runs: corner, supply, temperature, models and netlists."""
    corner: str
    vdd: float
    temp: float
    header: str
    netlists: dict
    folder: Path

    def deck(self, title: str, body: str, control: str) -> str:
        cells = "\n".join(self.netlists.values())
        return (f"* {title}\n{self.header}\n{cells}\n{body}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def extracted(cell: str) -> Path:
    return ROOT / "build" / "pex" / f"{cell}.spice"


def kit_cells() -> str:
    path = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"the kit's standard-cell netlist {path} is missing")
    return f".include {path}"


def _text(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def signoff_setup(cell: str, others=("gs_bias",)) -> Setup:
    """The setup signoff gives a bench command: its netlist, header and run folder."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlists = {cell: _text(Path(os.environ["SIGNOFF_NETLIST"]))}
    for other in others:
        netlists[other] = _text(extracted(other))
    netlists["kit"] = kit_cells()
    return Setup(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                 temp=float(os.environ["SIGNOFF_TEMP"]),
                 header=_text(Path(os.environ["SIGNOFF_HEADER"])),
                 netlists=netlists, folder=Path(os.environ["SIGNOFF_DIR"]) / "runs")


def local_setup(cell: str, corner: str, folder: Path, vdd=None, temp=None,
                others=("gs_bias",)) -> Setup:
    """The same bench outside signoff, on build/pex, for the datasheets and the tests."""
    vdd = spice.CORNER_VCC[corner] if vdd is None else vdd
    temp = spice.CORNER_TEMP[corner] if temp is None else temp
    header = f"{spice.models(corner)}\n.temp {temp}\n.param vdd={vdd}"
    netlists = {name: _text(extracted(name)) for name in (cell, *others)}
    netlists["kit"] = kit_cells()
    return Setup(corner, vdd, temp, header, netlists, Path(folder))


def cell_params(name: str, library: Path = ROOT / "library.toml"):
    for params in load(library):
        if params.name == name:
            return params
    raise BenchError(f"{name} is not a cell of {library}")


def states(output: str, names) -> dict:
    """Split ngspice's output at the `echo @@ NAME` markers and read each part's prints."""
    parts = re.split(r"^@@ (\S+)\s*$", output, flags=re.M)
    found = {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    result = {}
    for state, vectors in names.items():
        if state not in found:
            raise BenchError(f"ngspice printed no state {state}")
        result[state] = measure.read_prints(found[state], vectors)
    return result


def value(values: dict, vector: str):
    return 0.0 if vector == "0" else values[vector]


def soa(instance: Instance, values: dict, limits: dict):
    """Worst HBT of an instance: (device, ratio, which)."""
    ratios = {}
    for name, c, b, e in instance.hbts():
        ratios[name] = measure.hbt_ratio(value(values, c), value(values, b), value(values, e),
                                         limits)
    return measure.worst(ratios)


def mos(instance: Instance, values: dict, limit=1.65):
    ratios = {}
    for name, d, g, s in instance.mos():
        ratios[name] = (measure.mos_ratio(value(values, d), value(values, g), value(values, s),
                                          limit), "v")
    return measure.worst(ratios)


def hbt_limits() -> dict:
    return measure.hbt_limits(tech.pdk_root() / "libs.tech" / "ngspice" / "models"
                              / "sg13g2_hbt_mod.lib")


def commit_label() -> str:
    """The commit a generated report comes from, and whether the tree holds changes."""
    def git(*args):
        try:
            done = subprocess.run(["git", "--no-optional-locks", *args], cwd=ROOT,
                                  capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"git {args[0]}: {error}") from None
        if done.returncode != 0:
            raise BenchError(f"git {args[0]} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def report(figures: dict, out=sys.stdout):
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}", file=out, flush=True)


def run_main(bench, cell: str, others=("gs_bias",)):
    """Entry point of a bench command: figures on stdout, exit 1 on any failure."""
    try:
        setup = signoff_setup(cell, others)
        figures = bench(setup)
    except (BenchError, measure.MeasureError, spice.SpiceError, RuntimeError) as error:
        print(f"{cell} bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
