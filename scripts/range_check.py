#!/usr/bin/env python3
"""DRC and LVS of the range sets."""
import argparse
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gesteer.bench import commit_label  # noqa: E402

SETS = ROOT / "tests" / "cases" / "range" / "sets.toml"
OPTIONS = ("nx", "itail", "swing", "load", "levels", "switch", "sites")


class RangeError(RuntimeError):
    pass


def run(cmd, cwd, log, timeout=3600):
    """Run a command, its output into log; return its exit code."""
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              timeout=timeout)
    return done.returncode


def describe(entry: dict) -> str:
    words = [f"{key} {entry[key]}" for key in OPTIONS if key in entry]
    return f"{entry['type']}" + (f" ({', '.join(words)})" if words else "")


def check(entry: dict, project: Path) -> tuple:
    """(name or None, outcome) of one set: the refusal's message, or the views built."""
    args = [entry["type"]] + [w for key in OPTIONS if key in entry
                              for w in (f"--{key}", str(entry[key]))]
    log = project / "logs" / f"{entry['index']:02d}_cell.txt"
    code = run([sys.executable, "-m", "gesteer", "cell", *args, "--out", str(project)],
               ROOT, log)
    text = log.read_text().strip()
    if code == 2:
        return None, "refused: " + text.replace("gesteer: ", "").replace("\n", " ")
    if code != 0:
        last = text.splitlines()[-1] if text else "no output"
        return None, f"crashed (exit {code}): {last}"
    names = re.findall(r"^(\S+): gds ", text, re.M)
    if len(names) != 1:
        raise RangeError(f"set {entry['index']}: cannot read the cell's name from: {text}")
    return names[0], "built"


def signoff_items(project: Path, names: list) -> dict:
    """{(check, cell): (status, text)} of a drc and lvs run over the built cells."""
    config = (ROOT / "signoff" / "gesteer.toml").read_text()
    listed = ", ".join(f'"{n}"' for n in names)
    config = re.sub(r"cells = \[[^\]]*\]", f"cells = [{listed}]", config, count=1)
    run(["make", "views"], project, project / "logs" / "views.txt")

    # state the port order of each cell that the configuration does not name, as it does
    # for gs_buf_1, because a LEF lists its pins in another order
    for name in names:
        if f'name = "{name}"' in config:
            continue
        head = re.search(r"^\.subckt\s+\S+\s+(.*)$", (project / "cells" / f"{name}.cdl").read_text(),
                         re.M)
        if not head:
            raise RangeError(f"cells/{name}.cdl has no .subckt line")
        config += f'\n[[cell]]\nname = "{name}"\nports = "{head.group(1).strip()}"\n'
    (project / "signoff" / "gesteer.toml").write_text(config)
    run(["signoff", "run", "signoff/gesteer.toml", "--only", "drc,lvs"], project,
        project / "logs" / "signoff.txt")
    report = project / "build" / "signoff" / "gesteer" / "report.json"
    if not report.is_file():
        raise RangeError(f"signoff wrote no {report}; see {project / 'logs' / 'signoff.txt'}")
    checks = json.loads(report.read_text())["checks"]
    found = {}
    for name in ("drc", "lvs"):
        if name not in checks:
            raise RangeError(f"{report} has no {name} check")

        # A clean cell is one item named as the cell; a failing one may be several items
        # named CELL/RULE, one for each rule it breaks.
        for item in checks[name]["items"]:
            cell, _, rule = item["name"].partition("/")
            if cell not in names:
                continue
            status, texts = found.get((name, cell), ("pass", []))
            if item["status"] != "pass":
                status = "fail"
            texts.append(f"{rule}: {item.get('text', '')}" if rule else item.get("text", ""))
            found[(name, cell)] = (status, texts)
    return {key: (status, "; ".join(texts)) for key, (status, texts) in found.items()}


def table(rows: list) -> str:
    lines = ["| set | parameters | cell | outcome | drc | lvs |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(str(v).replace("|", "/") for v in row) + " |")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description="Build every set of tests/cases/range/sets.toml "
                                     "in a scratch project, run signoff's drc and lvs on the "
                                     "built cells and write reports/range.md.")
    parser.add_argument("--work", default="/tmp/gesteer-range", help="scratch project folder")
    parser.add_argument("--out", default=str(ROOT / "reports" / "range.md"))
    args = parser.parse_args()
    commit = commit_label()

    # copy the tracked files into a fresh scratch project
    project = Path(args.work)
    shutil.rmtree(project, ignore_errors=True)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    for name in tracked:
        target = project / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (project / "logs").mkdir()

    # build or refuse each set
    sets = tomllib.loads(SETS.read_text())["set"]
    results = []
    for index, entry in enumerate(sets, 1):
        entry["index"] = index
        name, outcome = check(entry, project)
        print(f"range: set {index} {entry['label']}: {name or '-'}: {outcome[:100]}", flush=True)
        results.append((entry, name, outcome))

    # drc and lvs of the built ones
    built = [name for _, name, _ in results if name]
    if len(set(built)) != len(built):
        raise RangeError(f"two sets share a cell name: {built}")
    items = signoff_items(project, built) if built else {}
    rows, misses = [], []
    for entry, name, outcome in results:
        if name:
            drc = items.get(("drc", name), ("missing", ""))
            lvs = items.get(("lvs", name), ("missing", ""))
            cells = [f"{drc[0]} {drc[1]}".strip(), f"{lvs[0]} {lvs[1]}".strip()]
            if drc[0] != "pass" or lvs[0] != "pass":
                misses.append(entry["label"])
        else:
            cells = ["-", "-"]
            if not outcome.startswith("refused"):
                misses.append(entry["label"])
        rows.append([entry["label"], describe(entry), name or "-", outcome, *cells])
        print(f"range: set {entry['index']}: drc {cells[0][:60]}, lvs {cells[1][:60]}", flush=True)

    # the report
    text = "\n".join([
        "<!-- Written by scripts/range_check.py. Run it again rather than editing this file. -->",
        "# Parameter sets across the ranges",
        "",
        f"Each set of tests/cases/range/sets.toml was built with `python -m gesteer cell` in a "
        f"scratch copy of the repository at commit {commit}, and signoff's drc (the kit's "
        f"KLayout decks, the maximal deck included) and lvs (Magic and netgen) ran on every cell "
        f"that built (`signoff run signoff/gesteer.toml --only drc,lvs`, with the scratch "
        f"configuration listing those cells). A refused set shows the message that both "
        f"`params` and `cell` give. The command was `$PYTHON_EXE scripts/range_check.py`.",
        "",
        table(rows),
        "",
        ("Misses: " + ", ".join(misses) + "." if misses else "Every set either built clean "
         "or was refused."),
        ""])
    Path(args.out).write_text(text)
    print(f"range: wrote {args.out}: {len(built)} built, {len(misses)} misses", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RangeError, subprocess.SubprocessError, OSError) as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
