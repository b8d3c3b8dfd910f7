"""Bench parts and the benches of gs_bias and gs_buf_1."""
import importlib.util

import pytest

import spice_stand_in as stand_in
from conftest import ROOT
from gesteer import bench
from gesteer.bench import BenchError, Instance

NETLIST = """* two cells
.subckt t_pair A B Y VCC VEE
XQ1 Y A T VEE npn13G2 le=9e-07 we=7e-08
+ Nx=1 m=1
XR1 Y M VEE rppd w=5e-07 l=2e-06
XR2 M VCC VEE rppd w=5e-07 l=2e-06
XMN VEE B T VEE sg13_lv_nmos w=2e-06 l=1.3e-07
Cext_1 Y VEE 1f
.ends t_pair
"""


def load_bench(cell):
    spec = importlib.util.spec_from_file_location(f"bench_{cell}", ROOT / "benches" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_read_subckt_devices_and_continuations():
    sub = bench.read_subckt(NETLIST, "t_pair")
    assert sub.ports == ["A", "B", "Y", "VCC", "VEE"]
    assert [(d.name, d.model) for d in sub.devices] == [
        ("XQ1", "npn13G2"), ("XR1", "rppd"), ("XR2", "rppd"), ("XMN", "sg13_lv_nmos")]
    assert sub.devices[0].nodes == ["Y", "A", "T", "VEE"]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("t_pair", "t_other"), "no .subckt t_pair"),
    (NETLIST.replace(".ends t_pair\n", ""), "has no .ends"),
    (NETLIST.replace("XR1 Y M VEE rppd", "XR1 rppd"), "unreadable device line"),
])
def test_read_subckt_refuses_a_bad_netlist(text, message):
    with pytest.raises(BenchError, match=message):
        bench.read_subckt(text, "t_pair")


def test_instance_maps_ports_ground_and_inner_nodes():
    sub = bench.read_subckt(NETLIST, "t_pair")
    x = Instance("X3", sub, ["in_p", "en", "out", "vccd", "0"])
    assert x.node("A") == "v(in_p)"
    assert x.node("VEE") == "0"
    assert x.node("T") == "v(x3.t)"
    assert x.hbts() == [("XQ1", "v(out)", "v(in_p)", "v(x3.t)")]
    assert x.mos() == [("XMN", "0", "v(en)", "v(x3.t)")]
    assert x.vectors() == ["v(en)", "v(in_p)", "v(out)", "v(x3.t)"]


def test_states_split_at_markers():
    output = "noise\n@@ one\nv(y) = 1.0\n@@ two\nv(y) = 2.0e+00\n"
    values = bench.states(output, {"one": ["v(y)"], "two": ["v(y)"]})
    assert values == {"one": {"v(y)": 1.0}, "two": {"v(y)": 2.0}}


@pytest.mark.parametrize("output", [
    "@@ one\nv(y) = 1.0\n",                        # state two missing
    "@@ one\nv(y) = 1.0\n@@ two\nv(z) = 2.0\n",     # vector missing in two
    "@@ one\nv(y) = 1.0\n@@ two\nv(y) = 2.0x\n",    # garbled value
])
def test_states_refuse_missing_or_garbled_output(output):
    with pytest.raises((BenchError, ValueError)):
        bench.states(output, {"one": ["v(y)"], "two": ["v(y)"]})


def test_soa_and_mos_pick_the_worst_device_in_either_order():
    sub = bench.read_subckt(NETLIST.replace("XR1 Y M", "XQ2 M Y T VEE npn13G2\nXR1 Y M"),
                            "t_pair")
    x = Instance("X1", sub, ["a", "b", "y", "vcc", "0"])
    limits = {"vce_max": 1.6, "vbe_max": 1.6, "vbc_max": 5.1}
    # the Vce of either device leads: XQ1 first, then XQ2
    for tail, m in ((0.2, 1.2), (1.0, 3.0)):
        values = {"v(a)": 1.5, "v(b)": 1.2, "v(y)": 1.6, "v(x1.t)": tail, "v(x1.m)": m}
        name, ratio, _ = bench.soa(x, values, limits)
        expected = {"XQ1": (1.6 - tail) / 1.6, "XQ2": (m - tail) / 1.6}
        assert name == max(expected, key=expected.get)
        assert ratio == pytest.approx(max(expected.values()))


def test_load_path_follows_the_chain_and_refuses_a_branch():
    sub = bench.read_subckt(NETLIST, "t_pair")
    assert [d.name for d in bench.load_path(sub, "Y", "VCC")] == ["XR1", "XR2"]
    branched = bench.read_subckt(NETLIST.replace("Cext_1", "XR3 Y VCC VEE rppd w=5e-07 l=2e-06\n"
                                                 "Cext_1"), "t_pair")
    with pytest.raises(BenchError, match="no single resistor chain"):
        bench.load_path(branched, "Y", "VCC")


def test_load_top_is_the_filtered_node_where_there_is_one():
    plain = bench.read_subckt(NETLIST, "t_pair")
    assert bench.load_top(plain) == "VCC"
    filtered = bench.read_subckt(NETLIST.replace("XR2 M VCC", "XR2 M VCCI").replace(
        "Cext_1", "XRF VCCI VCC VEE rppd w=5e-07 l=6.9e-07\nXCF VCCI VEE cap_cmim w=3e-05 "
                  "l=1.3e-05\nCext_1"), "t_pair")
    assert bench.load_top(filtered) == "VCCI"
    # the chain stops at VCCI, before the filter resistor
    assert [d.name for d in bench.load_path(filtered, "Y", "VCCI")] == ["XR1", "XR2"]


def test_inputs_sit_at_a_filtered_stage_levels():
    buf = load_bench("gs_buf_1")
    params = bench.cell_params("gs_buf_1")
    vf = bench.design.V_FILTER
    assert bench.l1_levels(params, 2.5) == (pytest.approx(2.5 - vf - params.swing),
                                       pytest.approx(2.5 - vf))
    body, _ = buf.chain(params, 2.5, 1e-9, 3)
    low, high = bench.l1_levels(params, 2.5)
    assert f"VSP n0_p 0 pulse({low} {high} 0 " in body
    assert f"VSN n0_n 0 pulse({high} {low} 0 " in body


def test_signoff_setup_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not run by signoff"):
        bench.signoff_setup("gs_buf_1")


def test_hand_fmax_from_delay():
    # a 25 ps stage reaches 80 % of its swing in a 82.5 ps half period
    assert bench.hand_fmax(25e-12) == pytest.approx(1 / 165e-12)


def extracted_or_fail(*cells):
    for cell in cells:
        if not bench.extracted(cell).is_file():
            pytest.fail(f"{bench.extracted(cell)} is missing: run `make pex` first")


# The bench tests below run each bench's whole flow on build/pex with the spice_stand_in
# module in place of ngspice, so they count the bench's runs and check its decks against the
# level rule in a few seconds. signoff judges the simulated figures at every corner.

PROBES = [f"probe_{k}" for k in range(1, bench.FMAX_STEPS + 1)]
RAISES = ["en_ideal", "en_kit", "en_ideal_hi", "en_kit_hi"]


def assert_en_raised(folder, instances):
    """Each EN-raise deck holds EN low at its DC point and raises it once, on every named
    instance, from a ramp or through the kit's buffer."""
    for name in RAISES:
        deck = (folder / f"{name}.sp").read_text()
        lines = deck.splitlines()
        assert any(line.startswith("tran ") and " 0 " in line for line in lines), name
        # EN is the fifth net from the end of every switched cell's ports (EN VB VCC VEE)
        en_nets = {line.split()[-5] for line in lines
                   if line.split() and line.split()[0] in instances}
        ramp = f"pwl(0 0 {bench.EN_RAISE_AT:.6g} 0"
        if name.startswith("en_ideal"):
            driven = {line.split()[1] for line in lines
                      if line.startswith("VEN") and ramp in line}
        else:
            assert f"VENK enk 0 {ramp}" in deck, name
            driven = {line.split()[1] for line in lines
                      if line.startswith("XK") and line.endswith(" enk vddk 0 sg13g2_buf_1")}
        assert en_nets and en_nets <= driven, (name, en_nets, driven)


def assert_stand_in_figures(figures, cell, fmax):
    """The bench reads back the stand-in's own swing, the stage delay of CELL within one
    time step of the slow runs, and the top rate FMAX within 3 %."""
    step = 1 / bench.SLOW_HZ / bench.STEPS_A_PERIOD
    assert figures["swing_err_pct"] == pytest.approx(0, abs=1e-6)
    assert abs(figures["delay_ps"] * 1e-12 - stand_in.delay(cell)) <= step
    assert figures["fmax_ghz"] * 1e9 == pytest.approx(fmax, rel=0.03)


def test_bias_bench_at_tt(tmp_path, spice_stand_in):
    extracted_or_fail("gs_bias", "gs_buf_1")
    print("gs_bias bench at tt, ngspice stood in for")
    figures = load_bench("gs_bias").figures(bench.local_setup("gs_bias", "tt", tmp_path,
                                                              others=("gs_buf_1",)))
    print(figures)
    assert "VAP a_p 0 2.45\n" in (tmp_path / "dc.sp").read_text()
    assert figures["runs"] == 1
    assert [runner.names for runner in spice_stand_in] == [["dc"]]
    # signoff's rows gs_bias_itail, gs_bias_soa and gs_bias_soa_hi judge the simulated figures
    assert figures["itail_err_pct"] == pytest.approx(
        100 * (stand_in.CURRENT - bench.design.IREF) / bench.design.IREF)


def test_buf_bench_at_tt_counts_its_runs(tmp_path, spice_stand_in):
    extracted_or_fail("gs_bias", "gs_buf_1")
    print("gs_buf_1 bench at tt, ngspice stood in for")
    buf = load_bench("gs_buf_1")
    figures = buf.figures(bench.local_setup("gs_buf_1", "tt", tmp_path))
    print(figures)
    assert "VAP a_p 0 2.45\n" in (tmp_path / "dc.sp").read_text()
    assert figures["runs"] == 10 + bench.FMAX_STEPS == 16
    assert [runner.names for runner in spice_stand_in] == [
        ["dc", "slow", "kit_slow", *PROBES, "toggle", "kit_toggle", "toggle_hi", *RAISES]]
    assert_en_raised(tmp_path, ("XDRV", "XDUT", "XLOAD"))
    # signoff's rows gs_buf_1_swing, _delay, _fmax, _soa and _soa_hi judge the simulated figures
    assert_stand_in_figures(figures, "gs_buf_1", stand_in.top_rate("gs_buf_1"))


@pytest.mark.parametrize("order", [1, -1])
def test_limit_figures_take_an_en_raise_in_either_order(monkeypatch, order):
    print(f"an EN raise worse than every state, order {order}")
    from gesteer import bench as shared
    ratios = dict(zip(["one", "zero", "off", "fast"], [0.5, 0.7, 0.6, 0.65]))
    ratios.update(hi_one=0.8, hi_zero=0.75, hi_off=0.7, hot=0.85)
    ratios.update(dict(zip(["raise_a", "raise_b"], [1.01, 0.9][::order])))
    ratios.update(dict(zip(["raise_a_hi", "raise_b_hi"], [1.11, 0.95][::order])))
    monkeypatch.setattr(shared, "soa", lambda dut, values, limits: ("Q", ratios[values], "vce"))
    monkeypatch.setattr(shared, "mos", lambda dut, values: ("M", ratios[values], "v"))
    states = {k: k for k in ("one", "zero", "off", "hi_one", "hi_zero", "hi_off")}
    got = shared.limit_figures(None, states, None, "fast", "hot", {},
                               [(None, "raise_a"), (None, "raise_b")],
                               [(None, "raise_a_hi"), (None, "raise_b_hi")])
    assert got["soa_ratio"] == 1.01
    assert got["soa_hi_ratio"] == 1.11
    assert got["mos_ratio"] == 1.11


def test_en_raise_lines():
    print("EN raise sources, ideal and through the kit's buffer")
    ideal = bench.en_raise_lines("ideal")
    assert [line.split()[:2] for line in ideal] == [["VEN", "en"], ["VEN_DUT", "en_dut"]]
    ramp = bench.EN_RAMP_S / 0.6
    assert ideal[0].endswith(f"pwl(0 0 {bench.EN_RAISE_AT:.6g} 0 "
                             f"{bench.EN_RAISE_AT + ramp:.6g} {bench.EN_HIGH})")
    kit = bench.en_raise_lines("kit", nets=("en",))
    assert "XKEN en enk vddk 0 sg13g2_buf_1" in kit
    assert f"CKEN en 0 {bench.EN_KIT_LOAD:g}" in kit
    with pytest.raises(BenchError, match="no EN edge"):
        bench.en_raise_lines("fast")


@pytest.mark.parametrize("order", [1, -1])
def test_limit_figures_take_the_worst_state_in_either_order(monkeypatch, order):
    print(f"worst of the DC states and toggling runs, order {order}")
    from gesteer import bench as shared
    ratios = dict(zip(["one", "zero", "off", "fast"], [0.5, 0.7, 0.6, 0.65][::order]))
    ratios.update(hi_one=0.8, hi_zero=0.75, hi_off=0.9 if order == 1 else 0.7, hot=0.85)
    monkeypatch.setattr(shared, "soa", lambda dut, values, limits: ("Q", ratios[values], "vce"))
    monkeypatch.setattr(shared, "mos", lambda dut, values: ("M", ratios[values], "v"))
    states = {k: k for k in ("one", "zero", "off", "hi_one", "hi_zero", "hi_off")}
    got = shared.limit_figures(None, states, None, "fast", "hot", {})
    assert got["soa_ratio"] == max(ratios[k] for k in ("one", "zero", "off", "fast"))
    assert got["soa_hi_ratio"] == (0.9 if order == 1 else 0.85)
    assert got["mos_ratio"] == max(ratios[k] for k in ("one", "off", "fast"))


def test_limit_figures_fail_on_a_missing_state(monkeypatch):
    print("no hi_off state")
    from gesteer import bench as shared
    monkeypatch.setattr(shared, "soa", lambda dut, values, limits: ("Q", 0.5, "vce"))
    monkeypatch.setattr(shared, "mos", lambda dut, values: ("M", 0.5, "v"))
    with pytest.raises(KeyError):
        shared.limit_figures(None, {"one": 1, "zero": 1, "off": 1, "hi_one": 1, "hi_zero": 1},
                             None, 1, 1, {})


@pytest.mark.parametrize("delays", [(18e-12, 3e-12), (3e-12, 18e-12)])
def test_find_fmax_brackets_the_slower_stage(delays):
    print(f"bisection bracket from the slower of {delays}")
    probes = []
    estimate = 1 / (6.6 * 18e-12)

    def passes(rate):
        probes.append(rate)
        return rate < estimate

    fmax = bench.find_fmax(passes, max(delays))
    assert len(probes) == bench.FMAX_STEPS
    assert bench.BRACKET[0] * estimate < min(probes) and max(probes) < bench.BRACKET[1] * estimate
    assert fmax == pytest.approx(max(rate for rate in probes if rate < estimate))


@pytest.mark.parametrize("delay", [0.0, -1e-12, float("nan")])
def test_find_fmax_refuses_a_bad_delay(delay):
    print(f"stage delay {delay}")
    with pytest.raises(BenchError, match="no hand estimate"):
        bench.find_fmax(lambda rate: True, delay)


def test_supply_figures_of_a_known_current():
    print("a 100 uA current with a 10 uA square ripple at 1 GHz")
    import numpy as np
    time = np.linspace(0, 4e-9, 4001)
    icc = 100e-6 + 5e-6 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    got = bench.supply_figures({"time": time, "icc": icc}, 1e-9, 2e-9, 2.5, "_1g")
    assert got["ripple_1g_pct"] == pytest.approx(10.0, rel=0.02)
    assert got["power_1g_uw"] == pytest.approx(250.0, rel=0.02)
