"""Parameter sets at the corners of the ranges: built, or refused alike."""
import re
import tomllib
from pathlib import Path

import pytest

from conftest import files_under
from gesteer.__main__ import main

SETS = tomllib.loads((Path(__file__).parent / "cases" / "range" / "sets.toml").read_text())["set"]
OPTIONS = ("nx", "itail", "swing", "load", "levels", "switch", "sites")


def arguments(entry: dict) -> list:
    args = [entry["type"]]
    for key in OPTIONS:
        if key in entry:
            args += [f"--{key}", str(entry[key])]
    return args


def test_the_list_covers_the_corners():
    bufs = [s for s in SETS if s["type"] == "buf"]
    assert len(SETS) >= 16
    assert {s.get("nx", 1) for s in bufs} >= {1, 2, 10}
    assert {s.get("load", "rppd") for s in bufs} == {"rppd", "rsil"}
    assert {s.get("switch", "on") for s in bufs} == {"on", "off"}
    assert len({s["label"] for s in SETS}) == len(SETS)


@pytest.mark.parametrize("entry", SETS, ids=[s["label"] for s in SETS])
def test_set_builds_or_is_refused_alike(entry, tmp_path, capsys):
    args = arguments(entry)
    print("set:", entry["label"], " ".join(args))
    capsys.readouterr()
    checked = main(["params", *args])
    said = capsys.readouterr()
    built = main(["cell", *args, "--out", str(tmp_path)])
    wrote = capsys.readouterr()

    # refused: the same exit and message from both, and no file
    if checked != 0:
        assert (checked, built) == (2, 2), wrote.err
        assert said.err.strip() == wrote.err.strip()
        assert files_under(tmp_path) == []
        return

    # built: every view, with the cell's pins in its LEF
    assert built == 0, wrote.err
    name = said.out.strip()
    assert said.out == name + "\n"
    views = {kind: tmp_path / "build" / kind / f"{name}.{ext}"
             for kind, ext in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v"))}
    for path in views.values():
        assert path.is_file() and path.stat().st_size > 0, path
    ports = views["cdl"].read_text().split(".subckt", 1)[1].split("\n", 1)[0].split()[1:]
    pins = set(re.findall(r"^\s*PIN (\S+)", views["lef"].read_text(), re.M))
    assert pins == set(ports)
