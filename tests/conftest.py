"""Shared test helpers."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def read_gds(path):
    """(layout, top cell) of a GDS file."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def um(dbu_value):
    """Database units (1 nm) to um, rounded to the nm."""
    return round(dbu_value / 1000.0, 3)


def kit_drc(gds: Path, top: str, run_dir: Path, rules: set) -> list:
    """[(rule, cell, DBox)] of every marker of the kit's DRC (run_drc.py, no density) on TOP,
    each in the coordinates of the cell it was found in. Fails when the run does not go
    through: no report, a report without every rule of RULES, or a failed exit without a
    marker."""
    import klayout.rdb as rdb
    from gesteer import tech
    deck = tech.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    # Run every deck without worker threads (run_drc.py hands --density_thr to each deck, not
    # only to density), because KLayout 0.30.8's threaded deep mode now and then crashes
    # with signal 11 in a worker on the maximal deck.
    command = [PYTHON, str(deck), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", "--density_thr=0"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    reports = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(reports) != 1:
        pytest.fail(f"the kit DRC wrote {len(reports)} full reports (exit {done.returncode}): "
                    f"{done.stdout[-2000:]}{crash_report(done.stderr)}{done.stderr[-2000:]}")
    report = rdb.ReportDatabase("drc")
    report.load(str(reports[0]))
    missing = set(rules) - {c.name() for c in report.each_category()}
    if missing:
        pytest.fail(f"the kit DRC report of {top} lacks the rules {sorted(missing)}")
    markers = []
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        cell = report.cell_by_id(item.cell_id()).name()
        for value in item.each_value():
            shape = next((getattr(value, kind)() for kind in ("box", "polygon", "edge_pair",
                                                              "edge", "path")
                          if getattr(value, f"is_{kind}")()), None)
            markers.append((rule, cell, shape.bbox() if shape is not None else None))
    if done.returncode != 0 and not markers:
        pytest.fail(f"the kit DRC exited {done.returncode} without a marker: "
                    f"{done.stdout[-2000:]}{crash_report(done.stderr)}{done.stderr[-2000:]}")
    return markers


def crash_report(text: str) -> str:
    """The first lines of KLayout's report of a signal in TEXT ('ERROR: Signal number' and
    what follows), which the Python traceback after it would push out of a short tail; empty
    when TEXT holds none."""
    start = text.find("ERROR: Signal number")
    if start < 0:
        return ""
    return "\n".join(text[start:].splitlines()[:8])[:2000] + "\n"


def files_under(path: Path) -> list:
    return sorted(str(p.relative_to(path)) for p in path.rglob("*"))


@pytest.fixture
def gesteer_cli():
    """run(args, cwd) -> CompletedProcess of `python -m gesteer ARGS` in cwd."""
    def run(args, cwd):
        env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
        return subprocess.run([PYTHON, "-m", "gesteer", *args], cwd=cwd, env=env,
                              capture_output=True, text=True, timeout=120)
    return run


@pytest.fixture
def fake_build(monkeypatch):
    """A stand-in for gesteer.build (another module's job) that records its calls and
    writes nothing, so the command line can be tested without GDS."""
    import types
    calls = []
    mod = types.ModuleType("gesteer.build")

    def build_cell(params, root):
        calls.append((params, root))
        return {"cdl": f"build/cdl/{params.name}.cdl"}

    def build_cells(cells, root):
        return [(params, build_cell(params, root)) for params in cells]
    mod.build_cell = build_cell
    mod.build_cells = build_cells
    monkeypatch.setitem(sys.modules, "gesteer.build", mod)
    return calls


@pytest.fixture
def spice_stand_in(monkeypatch):
    """Every spice.Runner made in the test is a spice_stand_in.Runner, which writes and counts
    each deck and checks it against the level rule without starting ngspice. Returns the
    runners in the order they were made."""
    from gesteer import spice
    from spice_stand_in import Runner
    made = []

    def make(folder, timeout=None):
        made.append(Runner(folder))
        return made[-1]
    monkeypatch.setattr(spice, "Runner", make)
    return made


class Background:
    """Runs handed to worker threads that start them two at a time, in the order queued,
    each in a new Python apart from pytest, so that they use the cores that the tests leave
    idle. The environment is the session's at its start, and no test's change to a module
    reaches a run."""

    def __init__(self, workers=2):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.runs = {}
        self.processes = []
        self.stopped = False
        self.env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")

    def add(self, name, module, function, folder):
        """Queue MODULE.FUNCTION(FOLDER), with its output in FOLDER/log.txt."""
        code = ("import sys; sys.path[:0] = sys.argv[1:3]; import importlib; "
                "getattr(importlib.import_module(sys.argv[3]), sys.argv[4])(sys.argv[5])")
        command = [PYTHON, "-c", code, str(Path(__file__).parent), str(ROOT), module,
                   function, str(folder)]
        self.runs[name] = (folder, self.pool.submit(self._run, command, folder))

    def _run(self, command, folder):
        if self.stopped:
            raise RuntimeError("the session stopped before the run started")
        with open(folder / "log.txt", "w") as log:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                       env=self.env)
        self.processes.append(process)
        return process.wait()

    def stop(self):
        self.stopped = True
        self.pool.shutdown(wait=False, cancel_futures=True)
        for process in self.processes:
            if process.poll() is None:
                process.kill()
                process.wait()
        self.pool.shutdown(wait=True)


@pytest.fixture(scope="session", autouse=True)
def background(request, tmp_path_factory):
    """The slow runs of external tools that the selected tests need, queued at the first test
    in the order the tests come. A test module names them in BACKGROUND = {fixture:
    function}: when a selected test uses the fixture, the module's function(folder) is
    queued with a folder of its own, and the fixture waits for it with
    finished(background, fixture)."""
    runs = Background()
    for item in request.session.items:
        for name, function in getattr(item.module, "BACKGROUND", {}).items():
            if name in item.fixturenames and name not in runs.runs:
                runs.add(name, item.module.__name__, function, tmp_path_factory.mktemp(name))
    yield runs
    runs.stop()


def finished(background, name, timeout):
    """The folder of background run NAME once it has ended well; fails the test with the
    run's log otherwise."""
    folder, future = background.runs[name]
    print(f"{name}: waiting for the run queued with the session", flush=True)
    try:
        code = future.result(timeout=timeout)
    except TimeoutError:
        background.stop()
        pytest.fail(f"{name}: the run did not end in {timeout:g} s (log: {folder / 'log.txt'})")
    log = (folder / "log.txt").read_text(errors="replace")
    print(log, flush=True)
    if code != 0:
        pytest.fail(f"{name}: the run exited {code}:\n{log}")
    return folder
