"""OpenSTA's report_power against ngspice."""
import math

import numpy as np
import pytest

from conftest import ROOT
from gesteer import powercheck as pc
from gesteer.powercheck import PowerCheckError

STEP = 1e-6
SPICE_W = 500e-6
ACTIVITY = (1e8, 0.5, "input")

REPORT = """en activity: 1.00000e+08 0.500 input
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Combinational        -7.737483e-05 7.495818e-05 5.005700e-04 4.981533e-04 100.0%
------------------------------------------------------------------------
Total                -7.737483e-05 7.495818e-05 5.005700e-04 4.981533e-04 100.0%
                           -15.5%        15.0%       100.5%
"""
TOTAL_LINE = "Total                -7.737483e-05 7.495818e-05 5.005700e-04 4.981533e-04 100.0%"


def case(total, name="high"):
    figures = {"internal": 0.0, "switching": 0.0, "leakage": total, "total": total}
    return pc.Case(name, figures, ACTIVITY, SPICE_W)


# ------------------------------------------------------------------ report_power text

def test_parse_reads_the_total_line():
    figures = pc.parse_report(REPORT)
    print(f"parsed: {figures}")
    assert figures == {"internal": -7.737483e-05, "switching": 7.495818e-05,
                       "leakage": 5.005700e-04, "total": 4.981533e-04}
    assert pc.parse_activity(REPORT) == ACTIVITY


@pytest.mark.parametrize("text, says", [
    ("", "0 Total lines"),
    (REPORT.replace(TOTAL_LINE, ""), "0 Total lines"),
    (REPORT + TOTAL_LINE + "\n", "2 Total lines"),
    (REPORT.replace("-7.737483e-05 7.495818e-05 5.005700e-04 4.981533e-04 100.0%\n"
                    "                           -15.5%",
                    "-7.737483e-05 7.495818e-05 5.005700e-04 100.0%\n"
                    "                           -15.5%"), "0 Total lines"),
    (REPORT.replace(TOTAL_LINE, TOTAL_LINE.replace("7.495818e-05", "7.49x818e-05")),
     "unreadable"),
    (REPORT.replace(TOTAL_LINE, TOTAL_LINE.replace("7.495818e-05", "nan")), "not finite"),
    (REPORT.replace(TOTAL_LINE, TOTAL_LINE.replace("4.981533e-04", "4.991533e-04")),
     "not the sum"),
])
def test_missing_or_garbled_report_fails(text, says):
    with pytest.raises(PowerCheckError, match=says):
        pc.parse_report(text)


@pytest.mark.parametrize("text", ["", REPORT.replace("en activity: ", "activity: "),
                                  REPORT.replace("1.00000e+08", "1.0x")])
def test_missing_or_garbled_activity_fails(text):
    with pytest.raises(PowerCheckError, match="activity of EN"):
        pc.parse_activity(text)


# ------------------------------------------------------------------ comparison

@pytest.mark.parametrize("share, passes", [(1.1 - STEP, True), (1.1 + STEP, False),
                                           (0.9 + STEP, True), (0.9 - STEP, False)])
def test_a_total_just_past_ten_percent_either_way_fails(share, passes):
    print(f"total {share:.6f} of ngspice: {'pass' if passes else 'fail'}")
    assert case(share * SPICE_W).passed is passes


@pytest.mark.parametrize("total", [math.nan, math.inf, -SPICE_W, 0.0])
def test_a_total_that_is_no_power_fails(total):
    assert not case(total).passed


def test_one_case_outside_fails_the_run_in_either_order():
    inside, outside = case(SPICE_W, "high"), case(0.5 * SPICE_W, "free")
    assert pc.failed([inside, outside]) == [outside]
    assert pc.failed([outside, inside]) == [outside]
    assert pc.failed([inside, case(1.05 * SPICE_W, "free")]) == []
    with pytest.raises(PowerCheckError, match="no case"):
        pc.failed([])


# ------------------------------------------------------------------ inputs

def test_a_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pc, "STA", str(tmp_path / "sta"))
    with pytest.raises(PowerCheckError, match="not on PATH"):
        pc.run_sta(tmp_path, "missing", "puts hello\n")


def test_an_sta_error_fails(tmp_path):
    with pytest.raises(PowerCheckError, match="exited 1"):
        pc.run_sta(tmp_path, "error", f"read_liberty {{{tmp_path / 'none.lib'}}}\n")


def test_an_sta_warning_fails(tmp_path):
    (tmp_path / "chain.v").write_text(pc.netlist())
    text = pc.script(ROOT / pc.DEFAULT_LIB, (0.007, 0.0075), "high")
    text = text.replace("report_power", "get_ports y_q\nreport_power")
    with pytest.raises(PowerCheckError, match="Warning"):
        pc.run_sta(tmp_path, "warning", text)


def test_an_unknown_case_is_refused():
    with pytest.raises(PowerCheckError, match="unknown case"):
        pc.script(ROOT / pc.DEFAULT_LIB, (0.007, 0.0075), "low")


LIB = """library (l) {
  cell (gs_buf_1) {
    pin (A_P) { direction : input; capacitance : 0.0072; }
    pin (A_N) { direction : input; capacitance : 0.0075; }
  }
}
"""


@pytest.mark.parametrize("text, says", [
    ("", "no input capacitance"),
    (LIB.replace("gs_buf_1", "gs_buf_2"), "no input capacitance"),
    (LIB.replace("capacitance : 0.0075;", ""), "no input capacitance"),
    (LIB.replace("0.0075", "0.0x75"), "no input capacitance"),
    (LIB.replace("0.0075", "-0.0075"), "not positive"),
    (LIB[:-3], "no input capacitance"),
])
def test_missing_or_garbled_liberty_fails(text, says):
    assert pc.load_caps(LIB) == (0.0072, 0.0075)
    with pytest.raises(PowerCheckError, match=says):
        pc.load_caps(text)


def test_a_missing_liberty_fails_before_any_run(tmp_path):
    with pytest.raises(PowerCheckError, match="No such file"):
        pc.run(tmp_path, tmp_path / "gesteer_tt.lib")
    assert not list((tmp_path / "spice").iterdir())


def record(toggles=True):
    """Twelve periods of a chain at 1 GHz, 100 uA from VCC with a bump at each edge."""
    t = np.linspace(0, pc.PERIODS / pc.RATE_HZ, 4801)
    phase = (t * pc.RATE_HZ) % 1
    vout = np.where(phase < 0.5, 0.3, -0.3) if toggles else np.full_like(t, 0.3)
    return {"time": t, "vout": vout, "icc": 100e-6 + 1e-6 * np.cos(4 * np.pi * phase)}


def test_spice_power_is_the_mean_over_whole_periods():
    assert pc.spice_power(record(), 2.5) == pytest.approx(250e-6, rel=1e-6, abs=0)


def test_a_chain_that_does_not_toggle_fails():
    with pytest.raises(PowerCheckError, match="crosses 0 times"):
        pc.spice_power(record(toggles=False), 2.5)


def test_a_chain_that_draws_nothing_fails():
    found = record()
    found["icc"] = -found["icc"]
    with pytest.raises(ValueError, match="positive"):
        pc.spice_power(found, 2.5)


def test_the_deck_connects_every_port_and_counts_only_two_stages():
    params = pc.bench.cell_params(pc.CELL)
    ports = "A_P A_N Y_P Y_N EN VB VCC VEE".split()
    body = pc.chain_body(params, 2.5, ports)
    print(body)
    stages = [line.split() for line in body.splitlines() if line.startswith("X") and
              line.split()[-1] == pc.CELL]
    assert [words[7] for words in stages] == ["vccd", "vccd", "vccl"]
    assert "XBIAS vb vccb 0 gs_bias" in body.splitlines()
    with pytest.raises(PowerCheckError, match="port VDD"):
        pc.chain_body(params, 2.5, ports + ["VDD"])


# ------------------------------------------------------------------ the chain

@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """One ngspice run of the chain and both report_power cases, about 5 s of CPU."""
    result = pc.run(tmp_path_factory.mktemp("power"), ROOT / pc.DEFAULT_LIB)
    print(pc.table(result))
    return {found.name: found for found in result["cases"]}


@pytest.mark.parametrize("name", ["free", "high"])
def test_report_power_total_within_ten_percent_of_ngspice(compared, name):
    found = compared[name]
    print(f"{pc.CASES[name]}: OpenSTA {found.figures['total'] * 1e6:.2f} uW, ngspice "
          f"{found.spice * 1e6:.2f} uW, ratio {found.ratio:.4f}")
    assert found.passed
