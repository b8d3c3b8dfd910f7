"""Extraction with klayout-pex."""
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KPEX_VERSION = "0.6.12"
KPEX_PYTHON = (3, 12)          # the only Python that klayout-pex 0.6.12 installs on
VENV = ROOT / "build" / "kpex-venv"
PDK = "ihp-sg13g2"

# Stop kpex at ten times the 30 s budget of one cell. A time-out fails the cell.
TIMEOUT_S = 300
SETUP_TIMEOUT_S = 1200

# The substrate is the global net sub!. A p+ Activ tie without the ptap1 marker (text sub!)
# joins it to VEE in the layout, while a ptap1 PCell is a device `VEE sub! ptap1`, and the
# schematic must then hold that ptap1 and the bulks on sub!. The netlist written here joins
# sub! to VEE and drops the tie devices in both cases, as signoff's LVS takes ties for wires.
SUBSTRATE = ("sub!",)                  # kpex's substrate net, compared case-insensitively
TAPS = ("ptap1", "ntap1")

# Element letter of each kit device for the kit's KLayout LVS reader (keys lower case).
KPEX_LETTER = {"npn13g2": "Q", "npn13g2l": "Q", "npn13g2v": "Q", "pnpmpa": "Q",
               "rppd": "R", "rsil": "R", "rhigh": "R", "ptap1": "R", "ntap1": "R",
               "cap_cmim": "C"}


class PexError(RuntimeError):
    """An extraction that failed. The message says which cell and why."""


# ---------------------------------------------------------------- SPICE text

def logical_lines(text: str) -> list:
    """(line number, text) of each SPICE line, '+' continuations joined, comments and blank
    lines left out."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise PexError(f"line {no}: a continuation line with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((no, line))
    return out


def unescape(name: str) -> str:
    """A net or device name as KLayout's SPICE writer escapes it (\\$12) -> $12."""
    return re.sub(r"\\(.)", r"\1", name)


_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnumkgt])?$", re.I)
_SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix; anything else raises PexError."""
    m = _VALUE.match(text)
    if not m:
        raise PexError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SCALE[m.group(2).lower() if m.group(2) else None]


def subckt_ports(cdl_text: str, cell: str) -> list:
    """The port order of `.subckt CELL` in a CDL or SPICE text."""
    found = None
    for no, line in logical_lines(cdl_text):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise PexError(f"line {no}: .subckt with no name")
            if tok[1].lower() == cell.lower():
                if found is not None:
                    raise PexError(f"two .subckt {cell} in the schematic")
                found = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    if found is None:
        raise PexError(f"the schematic has no .subckt {cell}")
    if not found:
        raise PexError(f".subckt {cell} of the schematic has no ports")
    return found


def kpex_schematic(cdl_text: str) -> str:
    """The CDL for the kit's KLayout LVS reader, which takes kit devices by element letter
    and drops X calls of models it does not know. The CDL writes X calls because ngspice
    needs them, so X calls of kit devices get their element letter in front (XQL ... npn13G2
    -> QXQL ..., XRE ... rppd -> RXRE ..., XCF ... cap_cmim -> CXCF ...) and MOS lines an M
    (MMN -> MMMN). The reader takes the letter off again and keeps the CDL's instance name."""
    out = ["* Written by gesteer.pex from the cell's CDL for the kit's KLayout LVS reader "
           "(kit devices by element letter)."]
    for _, line in logical_lines(cdl_text):
        tok = line.split()
        if tok[0][0] in "xX" and len(tok) >= 3:
            words = [t for t in tok[1:] if "=" not in t]
            model = words[-1].lower() if words else ""
            if model in KPEX_LETTER:
                line = KPEX_LETTER[model] + line
        elif tok[0][0] in "mM":
            line = "M" + line
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- kpex netlist

@dataclass
class Element:
    name: str                  # as written, e.g. X$2 or Cext_7 (unescaped)
    nodes: list
    model: str = ""            # devices (X): the model; capacitors: ""
    params: list = field(default_factory=list)   # devices: "k=v" words as written
    farad: float = 0.0         # capacitors


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    caps: list = field(default_factory=list)


def parse_kpex(text: str) -> Subckt:
    """The one .SUBCKT of a klayout-pex 2.5D CC netlist: X device calls and capacitors.
    Anything else (no or two subcircuits, no .ENDS, another element, a garbled line) raises
    PexError."""
    sub, ended = None, False
    for no, line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if sub is not None:
                raise PexError(f"line {no}: a second .SUBCKT; one flat subcircuit was expected")
            if len(tok) < 3:
                raise PexError(f"line {no}: .SUBCKT with no name or no ports")
            sub = Subckt(tok[1], [unescape(t) for t in tok[2:]])
            continue
        if key == ".ends":
            if sub is None or ended:
                raise PexError(f"line {no}: .ENDS with no open .SUBCKT")
            if len(tok) > 1 and tok[1] != sub.name:
                raise PexError(f"line {no}: .ENDS {tok[1]} closes .SUBCKT {sub.name}")
            ended = True
            continue
        if key.startswith("."):
            raise PexError(f"line {no}: unexpected control line {tok[0]}")
        if sub is None or ended:
            raise PexError(f"line {no}: element {tok[0]} outside the .SUBCKT")
        letter = key[0]
        if letter == "c":
            if len(tok) != 4:
                raise PexError(f"line {no}: capacitor {tok[0]} needs two nodes and a value")
            try:
                f = spice_value(tok[3])
            except PexError as e:
                raise PexError(f"line {no}: capacitor {tok[0]}: {e}") from None
            if f < 0:
                raise PexError(f"line {no}: capacitor {tok[0]} is negative ({tok[3]})")
            sub.caps.append(Element(unescape(tok[0]), [unescape(t) for t in tok[1:3]], farad=f))
        elif letter == "x":
            first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            words, params = tok[1:first], tok[first:]
            if len(words) < 2:
                raise PexError(f"line {no}: device {tok[0]} needs nodes and a model")
            if any("=" not in t for t in params):
                raise PexError(f"line {no}: device {tok[0]}: a word after its parameters")
            for p in params:
                k, _, v = p.partition("=")
                if not k or not v:
                    raise PexError(f"line {no}: device {tok[0]}: garbled parameter {p!r}")
            sub.devices.append(Element(unescape(tok[0]), [unescape(t) for t in words[:-1]],
                                       model=words[-1], params=params))
        else:
            raise PexError(f"line {no}: unexpected element {tok[0]} (a CC netlist has X "
                           f"devices and C capacitors)")
    if sub is None:
        raise PexError("no .SUBCKT in the netlist")
    if not ended:
        raise PexError(f".SUBCKT {sub.name} has no .ENDS")
    if not sub.devices:
        raise PexError(f".SUBCKT {sub.name} holds no device")
    return sub


def _safe(name: str) -> str:
    """A net or device name that ngspice reads as one word ($ starts a comment there)."""
    return re.sub(r"[^A-Za-z0-9_!.\-]", "_", name)


def rewrite(sub: Subckt, cell: str, ports: list, ground: str = "VEE", nets: dict = None,
            devices: dict = None, source: str = "") -> str:
    """build/pex/CELL.spice from a parsed kpex netlist.

    ports: the schematic's port order. nets, devices: layout name -> schematic name (the LVS
    cross-reference); names missing there keep the layout's, made safe for ngspice. The
    substrate net joins `ground`; a tap device left with one net and a capacitor with both
    ends on one net are dropped. Every schematic port must be a port of the kpex subcircuit,
    and every kpex port must be a schematic port or the substrate."""
    nets = nets or {}
    devices = devices or {}
    if sub.name.lower() != cell.lower():
        raise PexError(f"the extracted netlist is of {sub.name}, not {cell}")
    spelled = {p.upper(): p for p in ports}
    if len(spelled) != len(ports):
        raise PexError(f"the schematic of {cell} repeats a port")
    if ground.upper() not in spelled:
        raise PexError(f"the ground {ground} is not a port of the schematic of {cell}")

    def substrate(n):
        return n.lower() in SUBSTRATE or nets.get(n, n).lower() in SUBSTRATE

    def named(n):
        m = nets.get(n, n)
        return spelled.get(m.upper(), _safe(m))

    def net(n):
        return spelled[ground.upper()] if substrate(n) else named(n)

    # Compare the ports before the substrate joins the ground, so that a VEE missing from the
    # layout is not hidden by sub!.
    have = {named(p) for p in sub.ports if not substrate(p)}
    missing = [p for p in ports if p not in have]
    if missing:
        raise PexError(f"port {', '.join(missing)} of the schematic of {cell} is missing from "
                       f"the extracted netlist (its ports: {' '.join(sub.ports)})")
    extra = sorted(have - set(ports))
    if extra:
        raise PexError(f"the extracted netlist of {cell} has port {', '.join(extra)}, which "
                       f"the schematic has not")

    # devices, without the tap ties
    body, names, dropped_taps = [], set(), 0
    for d in sub.devices:
        nodes = [net(n) for n in d.nodes]
        if d.model.lower() in TAPS and len(set(nodes)) == 1:
            dropped_taps += 1
            continue
        layout = d.name[1:] if d.name[:1] in "xX" else d.name
        name = _safe(devices.get(layout, d.name))
        if name[:1] not in "xX":
            name = "X" + name            # a MOS of the CDL (MMN) is a subcircuit call here
        if name.upper() in names:
            raise PexError(f"two devices named {name} in the extracted netlist of {cell}")
        names.add(name.upper())
        body.append(" ".join([name] + nodes + [d.model] + d.params))
    # coupling capacitors between two nets
    pairs, dropped_caps, total = [], 0, 0.0
    for c in sub.caps:
        a, b = (net(n) for n in c.nodes)
        if a == b:
            dropped_caps += 1
            continue
        total += c.farad
        pairs.append((*sorted((a, b)), c.farad))

    # Sort the devices and number the capacitors in order of their nets, because klayout-pex
    # writes both in an order that changes from run to run, and ngspice's operating point can
    # depend on it.
    body.sort(key=lambda line: line.split()[0].upper())
    kept = [f"Cext_{k} {a} {b} {farad * 1e15:.6g}f"
            for k, (a, b, farad) in enumerate(sorted(pairs), 1)]

    # header and subcircuit
    head = [f"* {cell}: generated by gesteer.pex from the klayout-pex {KPEX_VERSION} netlist "
            f"(2.5D, CC, MIM black-boxed){' of ' + source if source else ''}; do not edit.",
            f"* substrate joined to {spelled[ground.upper()]}; {len(body)} devices, "
            f"{len(kept)} coupling capacitors, {total * 1e15:.4g} fF "
            f"({dropped_taps} tap ties and {dropped_caps} capacitors on one net left out)",
            f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(head + body + kept + [f".ends {cell}"]) + "\n"


def schematic_models(cdl_text: str, cell: str) -> dict:
    """{model (lower case): count} of the device lines of `.subckt CELL`, taps left out."""
    counts, inside = {}, False
    for no, line in logical_lines(cdl_text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside or key[0] not in "xm":
            continue
        words = [t for t in tok[1:] if "=" not in t]
        if len(words) < 2:
            raise PexError(f"line {no}: device {tok[0]} of the schematic needs nodes and a model")
        model = words[-1].lower()
        if model not in TAPS:
            counts[model] = counts.get(model, 0) + 1
    return counts


def check_devices(sub: Subckt, expected: dict) -> None:
    """The extracted netlist must hold the schematic's devices, model by model (taps left
    out). A MIM that klayout-pex turned into plate capacitance is missing here."""
    found = {}
    for d in sub.devices:
        model = d.model.lower()
        if model not in TAPS:
            found[model] = found.get(model, 0) + 1
    wrong = [f"{m}: {found.get(m, 0)} extracted, {expected.get(m, 0)} in the schematic"
             for m in sorted(set(found) | set(expected)) if found.get(m, 0) != expected.get(m, 0)]
    if wrong:
        hint = (" (a cap_cmim stays a device only with the MIM black-boxed)"
                if any(m.startswith("cap_cmim") for m in wrong) else "")
        raise PexError(f"the extracted devices differ from the schematic's: "
                       f"{'; '.join(wrong)}{hint}")


# ---------------------------------------------------------------- LVS result

def lvs_log_matched(log_text: str) -> bool:
    """The kit's LVS log says the netlists match (and nowhere that they don't)."""
    if "Netlists don't match" in log_text:
        return False
    return "Netlists match" in log_text


def lvs_xref(lvsdb_path: Path) -> tuple:
    """(nets, devices): layout name -> schematic name, from a matched LVS database. Raises
    PexError if a circuit or net does not match."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb_path))
    except Exception as e:
        raise PexError(f"cannot read the LVS database {lvsdb_path}: {e}") from None
    xref = lvs.xref()
    if xref is None:
        raise PexError(f"the LVS database {lvsdb_path} holds no comparison")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    nets, devices, circuits = {}, {}, 0
    for cp in xref.each_circuit_pair():
        circuits += 1
        cname = (cp.first() or cp.second()).name
        if cp.status() not in good:
            raise PexError(f"LVS: circuit {cname} does not match its schematic")
        for kind, pairs, names in (("net", xref.each_net_pair(cp), nets),
                                   ("device", xref.each_device_pair(cp), devices)):
            for pair in pairs:
                a, b = pair.first(), pair.second()
                if pair.status() not in good or a is None or b is None:
                    what = a.expanded_name() if a else b.expanded_name() if b else "?"
                    raise PexError(f"LVS: {kind} {what} of {cname} has no match")
                names[a.expanded_name()] = b.expanded_name()
    if circuits == 0:
        raise PexError(f"the LVS database {lvsdb_path} compares no circuit")
    return nets, devices


# ---------------------------------------------------------------- running kpex

def kpex_exe() -> Path:
    return VENV / "bin" / "kpex"


def _kpex_runs() -> bool:
    exe = kpex_exe()
    if not exe.exists():
        return False
    try:
        h = subprocess.run([str(exe), "--help"], capture_output=True, timeout=120)
        v = subprocess.run([str(exe), "--version"], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return h.returncode == 0 and v.returncode == 0 and KPEX_VERSION in v.stdout + v.stderr


def _python_version(cmd: str, env: dict):
    """(major, minor) of the interpreter cmd under env, or None where it does not run."""
    try:
        r = subprocess.run([cmd, "-c", "import sys; print(*sys.version_info[:2])"],
                           capture_output=True, text=True, timeout=60, env=env)
    except (OSError, subprocess.TimeoutExpired):
        return None
    words = r.stdout.split()
    if r.returncode != 0 or len(words) != 2 or not all(w.isdigit() for w in words):
        return None
    return int(words[0]), int(words[1])


def find_python(environ=None) -> tuple:
    """(interpreter, environment) of the Python that klayout-pex needs: KPEX_PYTHON where it
    is set, else the first python3.12 on PATH that runs. A pyenv shim runs python3.12 only
    while a pyenv version that holds it is selected, so such a shim is tried again with each
    version that `pyenv whence` names. Raises PexError with what to install."""
    environ = dict(os.environ if environ is None else environ)
    wanted = ".".join(map(str, KPEX_PYTHON))
    given = environ.get("KPEX_PYTHON")
    if given:
        found = _python_version(given, environ)
        if found != KPEX_PYTHON:
            what = "does not run" if found is None else f"is Python {found[0]}.{found[1]}"
            raise PexError(f"KPEX_PYTHON={given} {what}; klayout-pex {KPEX_VERSION} needs "
                           f"Python {wanted}")
        return given, environ

    # each python3.12 on PATH, then each pyenv version behind a shim
    name = f"python{wanted}"
    seen = []
    for folder in environ.get("PATH", "").split(os.pathsep):
        cmd = os.path.join(folder, name)
        if not folder or cmd in seen or not os.access(cmd, os.X_OK):
            continue
        seen.append(cmd)
        if _python_version(cmd, environ) == KPEX_PYTHON:
            return cmd, environ
    pyenv = shutil.which("pyenv", path=environ.get("PATH"))
    for cmd in seen if pyenv else []:
        # pyenv keeps its shims in PYENV_ROOT/shims; without PYENV_ROOT it looks in HOME
        env = dict(environ)
        if os.path.basename(os.path.dirname(cmd)) == "shims":
            env.setdefault("PYENV_ROOT", os.path.dirname(os.path.dirname(cmd)))
        try:
            r = subprocess.run([pyenv, "whence", name], capture_output=True, text=True,
                               timeout=60, env=env)
            versions = r.stdout.split() if r.returncode == 0 else []
        except (OSError, subprocess.TimeoutExpired):
            versions = []
        for version in versions:
            env["PYENV_VERSION"] = version
            if _python_version(cmd, env) == KPEX_PYTHON:
                return cmd, env
    where = f"{', '.join(seen)} does not run as Python {wanted}" if seen else \
        f"no {name} on PATH"
    raise PexError(f"klayout-pex {KPEX_VERSION} needs Python {wanted}: {where}; install "
                   f"Python {wanted} with its venv module (for example `pyenv install "
                   f"{wanted}`) and put {name} on PATH, or set KPEX_PYTHON to its interpreter")


def setup() -> None:
    """The klayout-pex venv, unless one with kpex KPEX_VERSION that runs is there."""
    if _kpex_runs():
        print(f"gesteer.pex: {kpex_exe()} (klayout-pex {KPEX_VERSION}) is there and runs")
        return
    python, env = find_python()
    print(f"gesteer.pex: Python {'.'.join(map(str, KPEX_PYTHON))} is {python}", flush=True)
    for cmd in ([python, "-m", "venv", "--clear", str(VENV)],
                [str(VENV / "bin" / "python"), "-m", "pip", "install", "--no-input", "--quiet",
                 f"klayout-pex=={KPEX_VERSION}"]):
        print("gesteer.pex:", " ".join(cmd), flush=True)
        try:
            r = subprocess.run(cmd, timeout=SETUP_TIMEOUT_S, env=env)
        except subprocess.TimeoutExpired:
            raise PexError(f"timed out after {SETUP_TIMEOUT_S} s: {' '.join(cmd)}") from None
        if r.returncode != 0:
            raise PexError(f"exit {r.returncode}: {' '.join(cmd)}")
    if not _kpex_runs():
        raise PexError(f"{kpex_exe()} does not run after the install")


def _run(cmd: list, log: Path, timeout: float, env: dict) -> int:
    """Runs cmd with its output in log. A time-out kills its process group and raises."""
    with open(log, "w") as out:
        p = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                             start_new_session=True)
        try:
            return p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise PexError(f"klayout-pex timed out after {timeout:g} s (log: {log})") from None


def _tail(path: Path, n: int = 15) -> str:
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join("    " + l for l in lines[-n:])


def extract(cell: str, gds_dir: Path, cdl_dir: Path, out_dir: Path,
            timeout: float = TIMEOUT_S, ground: str = "VEE") -> Path:
    """Extracts one cell and returns the path of out_dir/CELL.spice, or raises PexError."""
    # remove the old netlist first, so that a failure leaves none
    final = out_dir / f"{cell}.spice"
    final.unlink(missing_ok=True)

    # check the inputs
    gds, cdl = gds_dir / f"{cell}.gds", cdl_dir / f"{cell}.cdl"
    for what, p in (("layout", gds), ("schematic", cdl)):
        if not p.is_file():
            raise PexError(f"{cell}: no {what} {p}")
    cdl_text = cdl.read_text()
    ports = subckt_ports(cdl_text, cell)
    models = schematic_models(cdl_text, cell)
    exe = kpex_exe()
    if not exe.exists():
        raise PexError(f"{cell}: {exe} is missing; run `make setup` first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / PDK).is_dir():
        raise PexError(f"{cell}: PDK_ROOT must name the folder that holds {PDK}")

    # run kpex in a fresh folder
    run = out_dir / f"{cell}.d"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    sch = run / f"{cell}.kpex.cdl"
    sch.write_text(kpex_schematic(cdl_text))
    netlist = run / f"{cell}.kpex.spice"

    # Extract capacitance only (CC), because the RC mode refuses npn13G2's EmWind layer.
    # Black-box the MIM, so that it stays a cap_cmim with its corner model instead of
    # becoming plate capacitance.
    cmd = [str(exe), "extract", "--pdk", PDK, "--gds", str(gds.resolve()), "--cell", cell,
           "--schematic", str(sch.resolve()), "--2.5D", "--mode", "CC", "--blackbox", "true",
           "--out-dir", str(run.resolve()), "--out-netlist", str(netlist.resolve()),
           "--threads", "1", "--cache-lvs", "n", "--check", "y"]
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=PDK, MPLCONFIGDIR=str(run.resolve() / "mpl"))
    log = run / "kpex.out"
    rc = _run(cmd, log, timeout, env)
    if rc != 0:
        raise PexError(f"{cell}: klayout-pex exit {rc} (log: {log})\n{_tail(log)}")

    # LVS result and cross-reference
    logs = sorted(run.glob(f"*/{cell}_lvs.log"))
    dbs = sorted(run.glob(f"*/{cell}.lvsdb.gz"))
    if len(logs) != 1 or len(dbs) != 1:
        raise PexError(f"{cell}: klayout-pex wrote no single LVS log and database in {run}")
    if not lvs_log_matched(logs[0].read_text(errors="replace")):
        raise PexError(f"{cell}: klayout-pex's LVS (the kit's KLayout deck) does not match "
                       f"the layout with {cdl} (log: {logs[0]})")
    nets, devices = lvs_xref(dbs[0])

    # rewrite the netlist through a temporary file, so that it is whole or absent
    if not netlist.is_file():
        raise PexError(f"{cell}: klayout-pex wrote no netlist {netlist}")
    try:
        sub = parse_kpex(netlist.read_text())
        check_devices(sub, models)
        text = rewrite(sub, cell, ports, ground, nets, devices, source=str(gds))
    except PexError as e:
        raise PexError(f"{cell}: {netlist}: {e}") from None
    tmp = final.with_suffix(".spice.tmp")
    tmp.write_text(text)
    tmp.replace(final)
    return final


DESCRIPTION = """\
Extracts cells with klayout-pex into OUT_DIR/CELL.spice, the netlist that signoff
simulates. For each cell, klayout-pex runs the kit's KLayout LVS on GDS_DIR/CELL.gds
against CDL_DIR/CELL.cdl and then extracts the coupling capacitances (2.5D engine).
A MIM capacitor stays a cap_cmim device with its kit model (black-boxed).
The netlist keeps the schematic's port order and names, with the substrate joined to VEE.
A cell that fails loses its old CELL.spice, and the command exits non-zero.
"""

EXAMPLES = """\
examples:
  python -m gesteer.pex --setup                  make the klayout-pex venv (build/kpex-venv)
  python -m gesteer.pex CELL [CELL ...]          extract cells
  python -m gesteer.pex --library library.toml   extract every cell of a library
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gesteer.pex", description=DESCRIPTION,
                                 epilog=EXAMPLES,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", metavar="CELL", help="cell to extract")
    ap.add_argument("--setup", action="store_true", help="make the klayout-pex venv")
    ap.add_argument("--library", help="extract every cell of this library file")
    ap.add_argument("--gds-dir", default="build/gds",
                    help="folder of the layouts (default %(default)s)")
    ap.add_argument("--cdl-dir", default="build/cdl",
                    help="folder of the schematics (default %(default)s)")
    ap.add_argument("--out-dir", default="build/pex",
                    help="folder of the extracted netlists (default %(default)s)")
    ap.add_argument("--timeout", type=float, default=TIMEOUT_S,
                    help="seconds for one cell; a time-out fails the cell (default %(default)s)")
    args = ap.parse_args(argv)

    # set up the venv only
    if args.setup:
        if args.cells or args.library:
            ap.error("--setup takes no cells")
        try:
            setup()
        except PexError as e:
            print(f"gesteer.pex: setup failed: {e}", file=sys.stderr)
            return 1
        return 0

    # cells to extract
    cells = list(args.cells)
    if args.library:
        from .library import load, LibraryError
        from . import circuits
        try:
            lib = load(args.library)
        except LibraryError as e:
            print(f"gesteer.pex: {e}", file=sys.stderr)
            return 2
        for p in lib:
            try:
                circuit = circuits.make(p)
            except NotImplementedError as e:
                print(f"gesteer.pex: {p.name}: {e}", file=sys.stderr)
                return 2
            if circuit.devices:
                cells.append(p.name)
            else:
                # Skip a filler, which has no device for a bench to simulate. signoff
                # extracts its wiring itself (extracted = "" in its [[cell]]).
                print(f"gesteer.pex: {p.name}: not extracted, it has no device")
    if not cells:
        ap.error("name cells or a --library")

    # extract each cell, going on after a failure
    failed = []
    for cell in cells:
        try:
            path = extract(cell, Path(args.gds_dir), Path(args.cdl_dir), Path(args.out_dir),
                           args.timeout)
        except PexError as e:
            msg = str(e) if str(e).startswith(cell) else f"{cell}: {e}"
            print(f"gesteer.pex: FAILED {msg}", file=sys.stderr)
            failed.append(cell)
            continue
        print(f"gesteer.pex: {cell}: {path}")
    if failed:
        print(f"gesteer.pex: {len(failed)} of {len(cells)} cells failed: {' '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
