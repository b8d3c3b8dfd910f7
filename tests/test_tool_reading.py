"""The Liberty files as OpenROAD, OpenSTA and Yosys read them."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from gesteer import liberty, powercheck, tech
from gesteer.crosscheck import compare, within

CASES = Path(__file__).parent / "cases" / "liberty"
CORNERS = ("tt", "ss")
COMPLAINT = re.compile(r"\b(warning|error)\b", re.I)
LEAKAGE_BAND = 0.01
SENSES = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
          "non_unate": "non_unate"}
KINDS = {"combinational": "combinational", "rising_edge": "falling_edge",
         "falling_edge": "rising_edge"}
CONSTRAINTS = ("setup_falling", "hold_falling")


class ToolError(RuntimeError):
    pass


def library(corner: str) -> Path:
    return ROOT / "lib" / f"gesteer_{corner}.lib"


def run_tool(name: str, args: list, folder: Path, timeout: float = 300) -> str:
    """A tool's output, stdout then stderr. A tool that is not on PATH, runs past TIMEOUT or
    exits non-zero raises."""
    exe = shutil.which(name)
    if exe is None:
        raise ToolError(f"{name} is not on PATH, so the Liberty cannot be read")
    print(f"running {name} {' '.join(args)}", flush=True)
    try:
        run = subprocess.run([exe, *args], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{name} ran past {timeout:g} s") from None
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise ToolError(f"{name} exited {run.returncode}:\n{log}")
    return log


def complaints(log: str) -> list:
    """The lines of a log that warn or report an error."""
    return [line for line in log.splitlines() if COMPLAINT.search(line)]


def sta(folder: Path, script: str) -> str:
    (folder / "run.tcl").write_text(script)
    return run_tool("sta", ["-no_init", "-no_splash", "-exit", "run.tcl"], folder)


def lef_files() -> list:
    cells = sorted((ROOT / "lef").glob("gs_*.lef"))
    assert cells, "lef/ holds no gs_*.lef"
    kit = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    return [kit, ROOT / "lef" / "gesteer_site.lef", *cells]


# ------------------------------------------------------------------ the tool runs

def test_missing_tool_fails(tmp_path):
    with pytest.raises(ToolError, match="not on PATH"):
        run_tool("gesteer-no-such-tool", [], tmp_path)


def test_crashing_tool_fails(tmp_path):
    with pytest.raises(ToolError, match="exited 1"):
        run_tool("sh", ["-c", "echo reading; exit 1"], tmp_path)


@pytest.mark.parametrize("line", [
    "[WARNING ORD-2001] LEF macro gs_buf_1 pin VB missing from liberty cell.",
    "Warning: gesteer_tt.lib line 12, unknown pg_type.",
    "[ERROR STA-0001] cannot open 'x.lib'.",
    "ERROR: Can't open input file `x.lib' for reading",
])
def test_complaints_find_each_tool_form(line):
    log = f"OpenROAD 26Q2\n{line}\nThis program comes with ABSOLUTELY NO WARRANTY\n"
    assert complaints(log) == [line]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("liberty_first", [False, True], ids=["lef first", "liberty first"])
def test_openroad_reads_lef_and_liberty(tmp_path, corner, liberty_first):
    lefs = [f"read_lef {path}" for path in lef_files()]
    lib = [f"read_liberty {library(corner)}"]
    script = lib + lefs if liberty_first else lefs + lib
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\nputs \"read done\"\n")
    log = run_tool("openroad", ["-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    print(log)
    assert "read done" in log.splitlines()
    assert complaints(log) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty(tmp_path, corner):
    log = sta(tmp_path, f"read_liberty {library(corner)}\nputs \"read done\"\n")
    assert "read done" in log.splitlines()
    assert complaints(log) == [], log


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(tmp_path, corner):
    log = run_tool("yosys", ["-p", f"read_liberty -lib {library(corner)}"], tmp_path)
    assert "End of script." in log
    assert complaints(log) == [], log


# ------------------------------------------------------------------ arcs of both pins

def timings(cell: liberty.Group) -> list:
    """(pin, related pin, timing type, sense, group) of every timing group of a cell."""
    return [(pin.args[0], timing.attrs["related_pin"], timing.attrs["timing_type"],
             timing.attrs.get("timing_sense"), timing)
            for pin in cell.find("pin") for timing in pin.find("timing")]


def values(group: liberty.Group, kind: str) -> list:
    found = group.find(kind)
    return found[0].attrs["values"] if found else None


def pair_faults(top: liberty.Group) -> list:
    """What an _N input lacks against its _P partner: the same arcs with the sense and the
    clock edge turned over and the same delay tables, the same internal power groups, and the
    same constraints with the rise and fall tables swapped."""
    faults = []
    for cell in top.find("cell"):
        name = cell.args[0]
        inputs = {pin.args[0] for pin in cell.find("pin") if pin.attrs["direction"] == "input"}
        found = timings(cell)
        for negative in sorted(pin for pin in inputs if pin.endswith("_N")):
            positive = negative[:-2] + "_P"
            if positive not in inputs:
                continue

            # arcs from the pair
            mine = {(pin, kind, sense): group for pin, related, kind, sense, group in found
                    if related == negative and kind not in CONSTRAINTS}
            theirs = [(pin, kind, sense, group) for pin, related, kind, sense, group in found
                      if related == positive and kind not in CONSTRAINTS]
            if len(mine) != len(theirs):
                faults.append(f"{name}: {len(mine)} arcs from {negative}, {len(theirs)} "
                              f"from {positive}")
            for pin, kind, sense, group in theirs:
                twin = mine.get((pin, KINDS.get(kind), SENSES.get(sense)))
                if twin is None:
                    faults.append(f"{name}: {negative} has no {KINDS.get(kind)} "
                                  f"{SENSES.get(sense)} arc to {pin}")
                    continue
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if values(twin, table) != values(group, table):
                        faults.append(f"{name}: {negative} to {pin} {table} differs from "
                                      f"{positive}'s")

            # internal power
            powers = [[power.attrs["related_pin"] for pin in cell.find("pin")
                       for power in pin.find("internal_power")].count(item)
                      for item in (negative, positive)]
            if powers[0] != powers[1]:
                faults.append(f"{name}: {powers[0]} internal_power groups from {negative}, "
                              f"{powers[1]} from {positive}")

            # constraints on the pair
            mine = {(related, kind): group for pin, related, kind, _, group in found
                    if pin == negative and kind in CONSTRAINTS}
            theirs = {(related, kind): group for pin, related, kind, _, group in found
                      if pin == positive and kind in CONSTRAINTS}
            if sorted(mine) != sorted(theirs):
                faults.append(f"{name}: {negative} has constraints {sorted(mine)}, "
                              f"{positive} {sorted(theirs)}")
            for key in set(mine) & set(theirs):
                if values(mine[key], "rise_constraint") != values(theirs[key], "fall_constraint") \
                        or values(mine[key], "fall_constraint") != \
                        values(theirs[key], "rise_constraint"):
                    faults.append(f"{name}: {key[1]} of {negative} is not {positive}'s with "
                                  f"rise and fall swapped")
    return faults


@pytest.mark.parametrize("corner", CORNERS)
def test_both_pins_of_each_pair_have_arcs(corner):
    top = liberty.parse(library(corner).read_text())
    counts = {cell.args[0]: sum(1 for item in timings(cell) if item[1].endswith("_N"))
              for cell in top.find("cell")}
    print(f"{corner}: timing groups from an _N pin: {counts}")
    assert all(counts.values())
    assert pair_faults(top) == []


def edited(corner: str, old: str, new: str) -> liberty.Group:
    text = library(corner).read_text()
    assert old in text
    return liberty.parse(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, says", [
    ('related_pin : "A_N";\n        timing_sense : negative_unate;',
     'related_pin : "A_N";\n        timing_sense : positive_unate;', "arc to Y_P"),
    ("timing_type : falling_edge;", "timing_type : rising_edge;", "no falling_edge"),
    ('related_pin : "A_N";\n        timing_sense', 'related_pin : "EN";\n        timing_sense',
     "1 arcs from A_N, 2 from A_P"),
    ('      internal_power () {\n        related_pin : "A_N";',
     '      internal_power () {\n        related_pin : "EN";', "internal_power groups"),
], ids=["sense kept", "edge kept", "arc missing", "power missing"])
def test_pair_faults_find_a_broken_partner(old, new, says):
    faults = pair_faults(edited("tt", old, new))
    print(faults)
    assert any(says in fault for fault in faults)


def test_pair_faults_find_unswapped_constraints():
    text = library("tt").read_text()
    start = text.index("    pin (D_N) {")
    rise = text.index("rise_constraint", start)
    fall = text.index("fall_constraint", start)
    top = liberty.parse(text[:rise] + "fall_constraint" + text[rise + 15:fall] +
                        "rise_constraint" + text[fall + 15:])
    assert any("rise and fall swapped" in fault for fault in pair_faults(top))


# ------------------------------------------------------------------ timing through _N pins

def arrival(report: str, through: str) -> float:
    """The data arrival time of the path in a report_checks output that passes THROUGH (an
    instance pin). The time is printed twice, the second time negated in the slack sum. A
    report without the pin, or whose two times disagree, raises."""
    if not re.search(rf"\s{re.escape(through)}\s", report):
        raise ToolError(f"no path through {through}:\n{report}")
    found = [float(item) for item in
             re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", report, re.M)]
    if len(found) != 2 or found[1] != -found[0]:
        raise ToolError(f"data arrival times {found} in the report:\n{report}")
    return found[0]


PATH = """   0.00    0.12 v second/A_N (gs_buf_1)
   0.03    0.15 v second/Y_N (gs_buf_1)
           0.15   data arrival time
          -0.15   data arrival time
"""


def test_arrival_of_a_report():
    assert arrival(PATH, "second/A_N") == 0.15


@pytest.mark.parametrize("report, says", [
    (PATH.replace("second/A_N", "second/A_P"), "no path through second/A_N"),
    (PATH.replace("  0.15   data", "  n/a   data"), r"data arrival times \[-0.15\]"),
    (PATH.replace("-0.15", "-0.16"), "data arrival times"),
    (PATH + "           0.15   data arrival time\n", "data arrival times"),
], ids=["other pin", "no number", "times disagree", "three times"])
def test_arrival_refuses_a_garbled_report(report, says):
    with pytest.raises(ToolError, match=says):
        arrival(report, "second/A_N")


TIMED = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period 1 {clock}
set_input_delay 0.1 -clock clk [get_ports {inputs}]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.04 [all_inputs]
set_load 0.01 [all_outputs]
set_case_analysis 1 [get_ports en]
report_checks {selection} -format full -fields {{input_pins}}
"""


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["first/A_N", "second/A_N"])
def test_path_through_a_n_is_timed(tmp_path, corner, pin):
    log = sta(tmp_path, TIMED.format(lib=library(corner), netlist=CASES / "chain.v",
                                     top="chain", clock="", inputs="{in_p in_n}",
                                     selection=f"-through [get_pins {pin}]"))
    print(log)
    time = arrival(log, pin)
    assert math.isfinite(time) and time > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_path_from_ck_n_is_timed(tmp_path, corner):
    log = sta(tmp_path, TIMED.format(lib=library(corner), netlist=CASES / "latch.v",
                                     top="latch", clock="[get_ports ck_p]",
                                     inputs="{d_p d_n}", selection="-from [get_pins store/CK_N]"))
    print(log)
    assert "Startpoint: store " in log
    time = arrival(log, "store/CK_N")
    assert math.isfinite(time) and time > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_d_n_is_checked_against_ck_p(tmp_path, corner):
    log = sta(tmp_path, TIMED.format(lib=library(corner), netlist=CASES / "latch.v",
                                     top="latch", clock="[get_ports ck_p]",
                                     inputs="{d_p d_n}", selection="-to [get_pins store/D_N]"))
    print(log)
    assert "Endpoint: store (positive level-sensitive latch clocked by clk)" in log
    assert "library setup time" in log or "time borrowed" in log


# ------------------------------------------------------------------ leakage by EN

POWER = """read_liberty {lib}
read_verilog {netlist}
link_design one_buf
{case}
report_power -digits 6
"""


def leakage_from_report(report: str) -> float:
    """The leakage column of report_power's Total line (W)."""
    return powercheck.parse_report(report)["leakage"]


@pytest.mark.parametrize("reported, passes", [(1.0099, True), (1.0101, False),
                                              (0.9901, True), (0.9899, False)])
def test_within_the_band_either_side(reported, passes):
    assert compare(reported, 1.0, within(LEAKAGE_BAND))[1] is passes


@pytest.mark.parametrize("report", [
    "",
    "Total  1.0e-06  2.0e-06  n/a  3.0e-06 100.0%\n",
    "Total  1.0e-06  2.0e-06  3.0e-04  3.0e-04 100.0%\n" * 2,
], ids=["empty", "no number", "two totals"])
def test_garbled_power_report_fails(report):
    with pytest.raises(powercheck.PowerCheckError):
        leakage_from_report(report)


def on_state_leakage(corner: str) -> float:
    """The leakage of gs_buf_1 with EN high (W), from its Liberty."""
    cell = liberty.parse(library(corner).read_text()).one("cell", "gs_buf_1")
    groups = [group for group in cell.find("leakage_power") if group.attrs["when"] == "EN"]
    assert len(groups) == 1
    return float(groups[0].attrs["value"]) * liberty.POWER


# With set_case_analysis 0 OpenSTA reports cell_leakage_power, which is the EN-high value:
# the Liberty holds no leakage_power group for EN low (Liberty, section Leakage and EN).
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", ["", "set_case_analysis 1 [get_ports en]",
                                  "set_case_analysis 0 [get_ports en]"],
                         ids=["EN unconstrained", "EN high", "EN low"])
def test_report_power_gives_the_on_state_leakage(tmp_path, corner, case):
    expected = on_state_leakage(corner)
    log = sta(tmp_path, POWER.format(lib=library(corner), netlist=CASES / "one_buf.v",
                                     case=case))
    reported = leakage_from_report(log)
    print(f"{corner} {case or 'EN unconstrained'}: report_power leakage {reported:.6g} W, "
          f"EN-high leakage {expected:.6g} W")
    assert complaints(log) == [], log
    assert compare(reported, expected, within(LEAKAGE_BAND))[1]
