"""Supply study."""
import math
import shutil
from pathlib import Path

import pytest

from gesteer import design, supply
from gesteer.supply import SupplyError

CASES = Path(__file__).parent / "cases" / "supply"

# hand figures at 1 mA and 25 C, with the design's Vf and V(Re) and a measured switch drop
HAND = {"v_filter": 0.05, "vbe_ef": 0.88, "vbe_lower": 0.88, "vce_min": 0.30, "v_re": 0.2,
        "v_switch": 0.034}


def case(name):
    return (CASES / name).read_text()


def terms(**changes):
    return {**HAND, "v_switch_slow": 0.040, "ib_ratio": 30.0, **changes}


def study(results=None, drift=None):
    """A study of fixed figures, every corner and drive at HAND unless given."""
    results = results or {}
    return {
        "results": {c.name: {d: results.get((c.name, d), terms()) for d in supply.DRIVES}
                    for c in supply.CORNERS},
        "drift": drift or {"tt": {"itail": 100e-6, "swing": 0.300, "iref": 102e-6,
                                  "vbias": 1.02},
                           "ss": {"itail": 87e-6, "swing": 0.288, "iref": 90e-6,
                                  "vbias": 0.92}},
        "runs": 6,
        "warned": ["stack terms at ss", "bias drift at tt"],
        "command": "python -m gesteer.supply",
        "commit": "abc1234 with uncommitted changes",
    }


def at_vcc_min(value):
    """Terms whose sum is value, by the lower pair's Vbe, with both gate levels alike."""
    return terms(vbe_lower=value - (supply.vcc_min(HAND) - HAND["vbe_lower"]),
                 v_switch_slow=HAND["v_switch"])


# ------------------------------------------------------------------ sum and margin

def test_vcc_min_is_the_hand_sum():
    print("vcc_min: 0.05 + 0.88 + 0.88 + 0.30 + 0.2 + 0.034", flush=True)
    assert supply.vcc_min(HAND) == pytest.approx(2.344, abs=1e-12)


def test_vcc_min_ignores_the_slow_gate_term():
    assert supply.vcc_min(terms()) == pytest.approx(2.344, abs=1e-12)


@pytest.mark.parametrize("name", supply.TERMS)
def test_vcc_min_needs_every_term(name):
    short = dict(HAND)
    del short[name]
    with pytest.raises(SupplyError, match=name):
        supply.vcc_min(short)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.88", None])
def test_vcc_min_refuses_a_term_that_is_not_a_number(value):
    with pytest.raises(SupplyError, match="vbe_ef"):
        supply.vcc_min({**HAND, "vbe_ef": value})


def test_margin_just_past_zero_both_ways():
    print("margin: 1 mV either side of 2.375 V", flush=True)
    assert supply.margin_text(2.375, 2.376) == "-0.001 V shortfall"
    assert supply.margin_text(2.375, 2.374) == "+0.001 V"


# ------------------------------------------------------------------ report

def test_report_holds_every_term_corner_and_run():
    text = supply.format_report(study())
    first = text.splitlines()[0]
    assert "gesteer.supply" in first
    for drive in supply.DRIVES:
        assert f"### Drive {drive}," in text
    assert "VCC_min = Vf + Vbe(EF) + Vbe(lower pair)" in text
    for label in ("Vf, design value", "Vbe(EF)", "Vbe(lower pair)", "Vce,min(tail)", "V(Re), design value",
                  "V(switch), EN 1.2 V", "**VCC_min**", "| rail |", "| margin |",
                  "V(switch), EN 1.08 V", "VCC_min, EN 1.08 V", "margin, EN 1.08 V"):
        assert text.count(label) >= len(supply.DRIVES), label
    for c in supply.CORNERS:
        assert f"{c.label}, {c.temp:g} C" in text
    assert "**2.344 V**" in text
    assert "`python -m gesteer.supply`" in text
    assert "abc1234 with uncommitted changes" in text
    assert "6 ngspice runs" in text
    assert "*A Scalable 2 V, 20 GHz FPGA using SiGe HBT BiCMOS Technology*" in text
    assert "schematic figures without extraction" in text
    assert "in the runs of stack terms at ss, bias drift at tt." in text


def test_report_without_warnings():
    text = supply.format_report({**study(), "warned": []})
    assert "ngspice printed no warning" in text


def test_report_margin_just_past_zero_both_ways():
    print("report: cold ss at drive 10 1 mV over and under its rail", flush=True)
    short = supply.format_report(study({("cold_ss", 10): at_vcc_min(2.376)}))
    assert "-0.001 V shortfall" in short
    assert "a shortfall of 1 mV (cold ss, drive 10) with EN at 1.2 V" in short

    met = supply.format_report(study({("cold_ss", 10): at_vcc_min(2.374)}))
    assert "V shortfall" not in met and "a shortfall of" not in met
    assert "| +0.001 V |" in met
    assert "a margin of 1 mV (cold ss, drive 10) with EN at 1.2 V" in met


def test_report_picks_the_least_margin_in_either_order():
    taller, shorter = at_vcc_min(2.36), at_vcc_min(2.35)
    one = supply.format_report(study({("cold_tt", 1): taller, ("cold_ss", 10): shorter}))
    assert "a margin of 15 mV (cold tt, drive 1) with EN at 1.2 V" in one
    other = supply.format_report(study({("cold_tt", 1): shorter, ("cold_ss", 10): taller}))
    assert "a margin of 15 mV (cold ss, drive 10) with EN at 1.2 V" in other


def test_report_slow_gate_margin():
    text = supply.format_report(study({("ss", 1): terms(v_switch_slow=0.05)}))
    assert "a margin of 15 mV (ss, drive 1) with EN at 1.08 V" in text


def test_report_states_the_margin_at_ss_and_cold_in_either_order():
    print("report: least margins at ss and at the cold points, with Vf", flush=True)
    for first, second in ((2.36, 2.37), (2.37, 2.36)):
        text = supply.format_report(study({("ss", 1): at_vcc_min(first),
                                           ("ss", 10): at_vcc_min(second),
                                           ("cold_tt", 10): at_vcc_min(2.376)}))
        drive = 1 if first > second else 10
        assert (f"Vf takes 50 mV off every margin. With it, the least margin with EN at 1.2 V "
                f"is a margin of 5 mV (ss, drive {drive}) at ss and a shortfall of 1 mV "
                f"(cold tt, drive 10) at the cold points.") in text


def test_least_at_needs_a_corner():
    with pytest.raises(SupplyError, match="no corner of hot"):
        supply.least_at(study(), ("hot",))


def test_report_drift_budget_just_past_the_limit_both_ways():
    def drift(swing_ss):
        return {"tt": {"itail": 100e-6, "swing": 0.300, "iref": 102e-6, "vbias": 1.02},
                "ss": {"itail": 87e-6, "swing": swing_ss, "iref": 90e-6, "vbias": 0.92}}
    assert "under 5 %, within" in supply.format_report(study(drift=drift(0.2851)))
    assert "under 5 %, over" in supply.format_report(study(drift=drift(0.2849)))
    assert "under 5 %, over" in supply.format_report(study(drift=drift(0.3151)))


def test_report_refuses_a_missing_term():
    broken = study()
    del broken["results"]["ss"][10]["vce_min"]
    with pytest.raises(SupplyError, match="vce_min"):
        supply.format_report(broken)


def test_report_refuses_a_missing_slow_gate_term():
    broken = study()
    del broken["results"]["tt"][1]["v_switch_slow"]
    with pytest.raises(SupplyError, match="v_switch"):
        supply.format_report(broken)


def test_report_refuses_a_missing_base_current_ratio():
    broken = study()
    del broken["results"]["cold_tt"][1]["ib_ratio"]
    with pytest.raises(SupplyError, match="ib_ratio"):
        supply.format_report(broken)


def test_report_refuses_a_missing_corner_or_drive():
    broken = study()
    del broken["results"]["cold_ss"]
    with pytest.raises(SupplyError, match="cold ss"):
        supply.format_report(broken)
    broken = study()
    del broken["results"]["tt"][10]
    with pytest.raises(SupplyError, match="drive 10"):
        supply.format_report(broken)


@pytest.mark.parametrize("key", supply.DRIFT_NAMES)
def test_report_refuses_a_missing_drift_figure(key):
    broken = study()
    del broken["drift"]["ss"][key]
    with pytest.raises(SupplyError, match=key):
        supply.format_report(broken)


def test_report_refuses_a_missing_commit():
    broken = study()
    del broken["commit"]
    with pytest.raises(SupplyError, match="commit"):
        supply.format_report(broken)


# ------------------------------------------------------------------ reading ngspice

def test_read_values():
    values = supply.read_values(case("op.out"), ["vbe_d1", "vsw_d1_high"])
    assert values == {"vbe_d1": 7.921535e-01, "vsw_d1_high": 3.387202e-02}


@pytest.mark.parametrize("name, message", [("op_garbled.out", "not a number"),
                                           ("op_missing.out", "printed no vsw_d1_high"),
                                           ("op_twice.out", "2 times")])
def test_read_values_fails_on_a_bad_output(name, message):
    print(f"read_values: {name}", flush=True)
    with pytest.raises(SupplyError, match=message):
        supply.read_values(case(name), ["vbe_d1", "vsw_d1_high"])


def test_read_sweep():
    columns = supply.read_sweep(case("sweep.out"), ["vce_d1", "ic_d1"], 5)
    assert columns["sweep"][0] == 1.4
    assert columns["vce_d1"][1] == 7.999917e-01
    assert columns["ic_d1"][4] == -2.04650e-04
    assert [len(v) for v in columns.values()] == [5, 5, 5]


@pytest.mark.parametrize("name, message", [("sweep_garbled.out", "not a number"),
                                           ("sweep_row_missing.out", "row 4 where row 3"),
                                           ("sweep_value_missing.out", "2 values, not 3"),
                                           ("sweep_truncated.out", "3 rows, not 5")])
def test_read_sweep_fails_on_a_bad_output(name, message):
    print(f"read_sweep: {name}", flush=True)
    with pytest.raises(SupplyError, match=message):
        supply.read_sweep(case(name), ["vce_d1", "ic_d1"], 5)


def test_read_sweep_fails_on_a_missing_column_or_row_count():
    with pytest.raises(SupplyError, match="0 tables"):
        supply.read_sweep(case("sweep.out"), ["vce_d1", "ic_d10"], 5)
    with pytest.raises(SupplyError, match="5 rows, not 6"):
        supply.read_sweep(case("sweep.out"), ["vce_d1", "ic_d1"], 6)


# ------------------------------------------------------------------ Vce,min

VCE = [0.0, 0.1, 0.2, 0.5, 1.0, 1.2]


def test_vce_min_just_past_the_limit_both_ways():
    print("vce_min: the point at 0.2 V 0.01 % either side of the 5 % limit", flush=True)
    under = supply.vce_min(VCE, [0.0, 0.5, 0.9499, 0.99, 1.0, 1.01])
    over = supply.vce_min(VCE, [0.0, 0.5, 0.9501, 0.99, 1.0, 1.01])
    assert 0.2 < under < 0.201
    assert 0.199 < over < 0.2


def test_vce_min_interpolates():
    assert supply.vce_min(VCE, [0.0, 0.90, 1.0, 1.0, 1.0, 1.0]) == pytest.approx(0.15)


def test_vce_min_in_either_sweep_order():
    ic = [0.0, 0.5, 0.9, 0.99, 1.0, 1.01]
    assert supply.vce_min(VCE, ic) == supply.vce_min(VCE[::-1], ic[::-1])


def test_vce_min_takes_the_highest_fall():
    # within 5 % again under a dip: the dip decides
    assert supply.vce_min(VCE, [0.0, 1.0, 1.0, 0.90, 1.0, 1.0]) == pytest.approx(0.75)


def test_vce_min_reference_between_points():
    # 1.01 at 1 V, so the limit is 0.9595
    vce = [0.0, 0.5, 0.9, 1.1]
    assert supply.vce_min(vce, [0.0, 1.0, 1.0, 1.02]) == pytest.approx(0.47975)


@pytest.mark.parametrize("vce, ic, message", [
    ([0.0, 0.5, 0.9], [0.0, 1.0, 1.0], "does not reach"),
    ([0.5, 1.0, 1.2], [0.99, 1.0, 1.0], "never fell"),
    ([0.0, 0.5, 0.5, 1.0], [0.0, 1.0, 1.0, 1.0], "repeats"),
    ([0.0, 1.0], [0.0, -1e-4], "collector current at Vce"),
    ([0.0, 0.8, 1.2], [0.0, 1.0, 0.8], "already 5 % low"),
    ([1.0], [1.0], "two points"),
])
def test_vce_min_fails_on_a_sweep_it_cannot_decide(vce, ic, message):
    with pytest.raises(SupplyError, match=message):
        supply.vce_min(vce, ic)


# ------------------------------------------------------------------ run checks

def test_check_top_just_past_the_limit_both_ways():
    supply.check_top(1.0 + 0.99e-4, 1.0, "x")
    with pytest.raises(SupplyError, match="operating point"):
        supply.check_top(1.0 + 1.01e-4, 1.0, "x")
    with pytest.raises(SupplyError, match="operating point"):
        supply.check_top(1.0 - 1.01e-4, 1.0, "x")


def test_check_tail_just_past_the_limit_both_ways():
    supply.check_tail(100e-6 * 1.0499, 1)
    supply.check_tail(1e-3 * 0.9501, 10)
    with pytest.raises(SupplyError, match="not 100 uA"):
        supply.check_tail(100e-6 * 1.0501, 1)
    with pytest.raises(SupplyError, match="not 1000 uA"):
        supply.check_tail(1e-3 * 0.9499, 10)


def test_drift_figures_refuse_a_wrong_sign():
    text = "itail = -1.0e-04\nswing = 3.0e-01\niref = 1.0e-04\nvbias = 1.0e+00\n"
    with pytest.raises(SupplyError, match="wrong sign"):
        supply.drift_figures(text)


def test_drift_deck_drives_the_inputs_at_filtered_levels():
    deck = supply.drift_deck(supply.corner("ss")).splitlines()
    assert "VAP ap 0 2.3250" in deck and "VAN an 0 2.0250" in deck


def test_change_from_zero_fails():
    with pytest.raises(SupplyError):
        supply.change_pct(0.0, 1.0)


def test_a_missing_kit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "supply.md"
    assert supply.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert not out.exists()
    assert "nokit" in capsys.readouterr().err


# ------------------------------------------------------------------ the study with ngspice

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("supply: running the study", flush=True)
    return supply.run_study(tmp_path_factory.mktemp("supply"))


def test_study_figures_are_sane(measured):
    assert measured["runs"] == len(supply.CORNERS) + len(supply.DRIFT_CORNERS)
    results = measured["results"]
    for c in supply.CORNERS:
        for drive in supply.DRIVES:
            t = results[c.name][drive]
            print(f"{c.label} drive {drive}: " +
                  " ".join(f"{k} {v:.4g}" for k, v in t.items()), flush=True)
            assert 0.6 < t["vbe_ef"] < 1.0 and 0.6 < t["vbe_lower"] < 1.0
            assert 0.0 < t["vce_min"] < 0.5
            assert t["ib_ratio"] > 1.0
            assert t["v_re"] == 0.2
            assert t["v_filter"] == design.V_FILTER
            assert 0.0 < t["v_switch"] < t["v_switch_slow"] < 0.1
            assert 1.5 < supply.vcc_min(t) < 2.5
    for drive in supply.DRIVES:
        vbe = {name: results[name][drive]["vbe_ef"] for name in ("cold_tt", "tt", "ss")}
        assert vbe["cold_tt"] > vbe["tt"] > vbe["ss"]
        assert results["cold_ss"][drive]["vbe_ef"] > results["ss"][drive]["vbe_ef"]
        assert results["tt"][10]["vbe_ef"] > results["tt"][1]["vbe_ef"]
    for name in supply.DRIFT_CORNERS:
        figures = measured["drift"][name]
        assert 0.25 < figures["swing"] < 0.35
        assert 70e-6 < figures["itail"] < 130e-6
        assert 70e-6 < figures["iref"] < 130e-6


def test_study_report_names_every_corner(measured):
    text = supply.format_report({**measured, "command": "python -m gesteer.supply",
                                 "commit": "abc1234"})
    for c in supply.CORNERS:
        assert f"| {c.label} |" in text
        assert f"{c.label}, {c.temp:g} C" in text
    for name in ("tt", "ss"):
        assert f"{supply.corner(name).label}, {supply.corner(name).vcc} V" in text
