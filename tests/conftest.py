"""Shared test helpers."""
import os
import subprocess
import sys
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
    mod.build_cell = build_cell
    monkeypatch.setitem(sys.modules, "gesteer.build", mod)
    return calls
