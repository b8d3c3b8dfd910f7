"""Parameter checks."""
import pytest

from conftest import files_under
from gesteer.params import CellParams, ParamError, LEVELS, TREES, TYPES, rail_capacity


def ok(**kw):
    return CellParams.checked(**kw)


def refused(name, **kw):
    with pytest.raises(ParamError) as e:
        CellParams.checked(**kw)
    msg = str(e.value)
    assert msg.startswith(f"{name} "), msg        # the message names the parameter first
    return msg


def test_param_error_is_value_error():
    assert issubclass(ParamError, ValueError)


def test_defaults():
    p = ok(type="buf")
    assert (p.nx, p.itail, p.swing, p.load, p.levels, p.switch) == (1, 100e-6, 0.3, "rppd", 1,
                                                                    True)
    assert p.name == "gs_buf_1" and p.drive == 1
    assert ok(type="bias").name == "gs_bias"
    assert ok(type="buf", itail="200u").name == "gs_buf_2"


@pytest.mark.parametrize("t", TYPES)
def test_default_levels_by_type(t):
    assert ok(type=t).levels == LEVELS[t][0]


def test_levels_table():
    assert LEVELS["buf"] == LEVELS["ef"] == LEVELS["bias"] == (1,)
    for t in ("mux2", "dlat", "and2", "xor2", "dlatc", "msff", "div2"):
        assert LEVELS[t] == (2,)
    assert set(LEVELS["mux4"]) == {1, 2}
    assert set(LEVELS) == set(TYPES) == set(TREES)


def test_direct_construction_is_checked_too():
    with pytest.raises(ParamError):
        CellParams("buf", nx=11)
    assert CellParams("buf", itail="100u").itail == pytest.approx(100e-6)


# nx

@pytest.mark.parametrize("nx", [1, 10, "10"])
def test_nx_accepted(nx):
    assert ok(type="buf", nx=nx).nx == int(nx)


@pytest.mark.parametrize("nx", [0, 11, -1])
def test_nx_refused(nx):
    msg = refused("nx", type="buf", nx=nx)
    assert "1 .. 10" in msg


@pytest.mark.parametrize("nx", [1.5, "two", True, "1.0"])
def test_nx_not_whole(nx):
    refused("nx", type="buf", nx=nx)


# itail

def test_itail_lower_limit():
    # 20 uA needs a swing whose RL fits: 0.2 V / 20 uA = 10 kohm, 18.96 um of rppd
    assert ok(type="buf", itail="20u", swing=0.2).itail == pytest.approx(20e-6)
    msg = refused("itail", type="buf", itail="19.9u", swing=0.2)
    assert "19.9 uA" in msg and "20 uA" in msg


@pytest.mark.parametrize("itail", [0, -100e-6, "-100u"])
def test_itail_zero_or_negative(itail):
    refused("itail", type="buf", itail=itail)


def test_itail_per_emitter_limit():
    # 1.2 mA x nx 1; rsil, 0.3 V / 1.2 mA = 250 ohm = 17.86 um fits
    assert ok(type="buf", nx=1, itail="1.2m", load="rsil").itail == pytest.approx(1.2e-3)
    msg = refused("itail", type="buf", nx=1, itail="1.2001m", load="rsil")
    assert "1.2 mA per emitter" in msg and "nx 1" in msg


def test_itail_per_emitter_scales_with_nx():
    # nx 2 allows 2.4 mA per tree by emitters, so the rail binds first (1.344 mA)
    assert ok(type="buf", nx=2, itail="1.3m", load="rsil").nx == 2
    msg = refused("itail", type="buf", nx=2, itail="1.4m", load="rsil")
    assert "rail" in msg


def test_rail_capacity():
    assert rail_capacity() == pytest.approx(1.344e-3)


@pytest.mark.parametrize("t", ["ef", "msff", "div2"])
def test_cell_current_two_trees(t):
    # 2 x 0.672 mA = 1.344 mA exactly; swing 0.5 V: 744 ohm of rppd, 1.16 um, fits
    assert ok(type=t, itail="0.672m", swing=0.5).cell_current == pytest.approx(1.344e-3)
    msg = refused("itail", type=t, itail="0.6725m", swing=0.5)
    assert "1.345 mA" in msg and "1.344 mA" in msg and f"2 trees of {t}" in msg


def test_cell_current_one_tree_within_rail():
    # one tree at the per-emitter limit is under the rail: the emitter bound refuses first
    assert ok(type="buf", itail="1.2m", load="rsil").cell_current == pytest.approx(1.2e-3)


@pytest.mark.parametrize("text,value", [("100u", 100e-6), ("100uA", 100e-6), ("1.2m", 1.2e-3),
                                        ("0.0001", 1e-4), ("100 u", 100e-6), (1e-4, 1e-4)])
def test_itail_si_suffixes(text, value):
    assert ok(type="buf", itail=text, load="rsil" if value > 0.9e-3 else "rppd").itail == \
        pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1.2x", "u", "nan", "inf", True])
def test_itail_garbled(text):
    refused("itail", type="buf", itail=text)


# swing

@pytest.mark.parametrize("swing", [0.2, 0.5, "0.5", "200m", "500mV"])
def test_swing_accepted(swing):
    assert ok(type="buf", swing=swing).swing in (0.2, 0.5)


@pytest.mark.parametrize("swing", [0.199, 0.501, 0.15, "0.15"])
def test_swing_refused(swing):
    msg = refused("swing", type="buf", swing=swing)
    assert "0.2 .. 0.5 V" in msg


def test_swing_message_in_full():
    assert refused("swing", type="buf", swing=0.15) == "swing 0.15 V is outside 0.2 .. 0.5 V"


# load, type, levels, switch

@pytest.mark.parametrize("load", ["poly", "RPPD", "", 1])
def test_unknown_load(load):
    msg = refused("load", type="buf", load=load)
    assert "rppd, rsil" in msg


@pytest.mark.parametrize("t", ["inv", "nokit", "", "BUF", 3])
def test_unknown_type(t):
    msg = refused("type", type=t)
    assert "buf" in msg and "div2" in msg


@pytest.mark.parametrize("levels", [3, 0, "3"])
def test_levels_out_of_range(levels):
    msg = refused("levels", type="mux4", levels=levels)
    assert "1 .. 2" in msg


@pytest.mark.parametrize("t,levels", [("buf", 2), ("ef", 2), ("bias", 2), ("mux2", 1),
                                      ("dlat", 1), ("msff", 1), ("div2", 1)])
def test_levels_not_for_type(t, levels):
    msg = refused("levels", type=t, levels=levels)
    assert f"type {t}" in msg


@pytest.mark.parametrize("levels", [1, 2, "2"])
def test_mux4_either_level(levels):
    assert ok(type="mux4", levels=levels).levels == int(levels)


@pytest.mark.parametrize("sw,value", [("on", True), ("off", False), (True, True),
                                      (False, False), ("OFF", False)])
def test_switch(sw, value):
    assert ok(type="buf", switch=sw).switch is value


@pytest.mark.parametrize("sw", ["maybe", 1, 0, "", "yes"])
def test_switch_refused(sw):
    refused("switch", type="buf", switch=sw)


# load resistor fit

def test_rsil_load_that_does_not_fit():
    # 0.3 V / 100 uA = 3 kohm of rsil at 7 ohm/sq, 0.5 um wide: 214.285 um
    msg = refused("load", type="buf", load="rsil")
    assert "214.285 um" in msg and "21.2 um" in msg


def test_load_at_four_segments():
    # A chain of n rppd segments of l um is n x (520 l + 140) ohm, so four segments of at most
    # 5.2 um (design.RES_CHAIN_SEG_L) make 11376 ohm. 0.45 V / 40 uA = 11250 ohm fits as four
    # segments of 5.139 um. 0.46 V / 40 uA = 11500 ohm (21.846 um in one piece) does not fit.
    assert ok(type="buf", itail="40u", swing=0.45).swing == 0.45
    msg = refused("load", type="buf", itail="40u", swing=0.46)
    assert "21.84" in msg and "over" in msg


def test_load_too_short_for_the_kit():
    # 0.3 V / 1 mA = 300 ohm of rppd: (300 - 140) x 0.5 / 260 = 0.31 um < 0.5 um (Rppd.e)
    msg = refused("load", type="buf", itail="1m")
    assert "0.310 um" in msg and "minimum" in msg
    # rsil at 1 mA and 0.3 V is 300 ohm, 21.43 um: over four chain segments of 5.3 um, so the
    # tile refuses it and says how long it would be; at 1.2 mA (250 ohm, 17.86 um) it fits
    msg = refused("load", type="buf", itail="1m", load="rsil")
    assert "21.430 um" in msg
    assert ok(type="buf", itail="1.2m", load="rsil").load == "rsil"


def test_bias_reference_resistor_must_fit():
    assert ok(type="bias", load="rppd").load == "rppd"
    msg = refused("load", type="bias", load="rsil")
    assert "um long" in msg


# keys

def test_unknown_key():
    with pytest.raises(ParamError, match="unknown parameter 'drive'"):
        CellParams.checked(type="buf", drive=1)


def test_missing_type():
    with pytest.raises(ParamError, match="type is missing"):
        CellParams.checked(nx=1)


def test_from_dict_same_as_checked():
    d = {"type": "buf", "itail": "100u", "swing": 0.3, "load": "rppd", "nx": 1,
         "switch": "on"}
    assert CellParams.from_dict(d) == CellParams("buf")


# command line

def test_cli_params_prints_name(gesteer_cli, tmp_path):
    r = gesteer_cli(["params", "buf", "--nx", "1", "--itail", "100u", "--swing", "0.3",
                     "--load", "rppd", "--levels", "1", "--switch", "on"], tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "gs_buf_1"


@pytest.mark.parametrize("args,name", [
    (["--nx", "11"], "nx"), (["--nx", "0"], "nx"), (["--itail", "19.9u"], "itail"),
    (["--swing", "0.199"], "swing"), (["--load", "poly"], "load"), (["--levels", "3"], "levels"),
    (["--switch", "maybe"], "switch"), (["--load", "rsil"], "load"), (["--itail", "x"], "itail"),
])
@pytest.mark.parametrize("command", ["cell", "params"])
def test_cli_bad_input_exits_2_and_writes_nothing(gesteer_cli, tmp_path, command, args, name):
    r = gesteer_cli([command, "buf", *args, "--out", "."] if command == "cell"
                    else [command, "buf", *args], tmp_path)
    assert r.returncode == 2, (r.stdout, r.stderr)
    assert name in r.stderr
    assert r.stdout == ""
    assert files_under(tmp_path) == []


def test_cli_bad_type_exits_2(gesteer_cli, tmp_path):
    r = gesteer_cli(["cell", "nokit", "--out", str(tmp_path / "out")], tmp_path)
    assert r.returncode == 2 and "type" in r.stderr
    assert files_under(tmp_path) == []


def test_cli_cell_calls_build(fake_build, tmp_path):
    from pathlib import Path
    from gesteer.__main__ import main
    assert main(["cell", "buf", "--itail", "100u", "--switch", "on",
                 "--out", str(tmp_path)]) == 0
    assert fake_build == [(CellParams("buf"), Path(tmp_path))]


def test_cli_cell_type_without_circuit_builds_nothing(fake_build, tmp_path, capsys):
    from gesteer.__main__ import main
    assert main(["cell", "mux2", "--out", str(tmp_path)]) == 2
    assert fake_build == []
    assert "gs_mux2_1" in capsys.readouterr().err


def test_cli_bad_input_never_reaches_build(fake_build, tmp_path):
    from gesteer.__main__ import main
    assert main(["cell", "buf", "--swing", "0.501", "--out", str(tmp_path)]) == 2
    assert fake_build == []


def test_cli_build_failure_exits_1(monkeypatch, fake_build, tmp_path, capsys):
    import sys
    from gesteer.__main__ import main

    def refuse(params, root):
        raise ValueError(f"{params.name}: load RLN does not fit")
    monkeypatch.setattr(sys.modules["gesteer.build"], "build_cell", refuse)
    assert main(["cell", "buf", "--out", str(tmp_path)]) == 1
    assert "gs_buf_1 not built: gs_buf_1: load RLN does not fit" in capsys.readouterr().err


# fill: a width in sites, and only for fill

@pytest.mark.parametrize("sites", [1, 64])
def test_fill_sites_at_the_limits(sites):
    p = ok(type="fill", sites=sites)
    assert p.name == f"gs_fill_{sites}" and p.cell_current == 0


@pytest.mark.parametrize("sites", [0, 65])
def test_fill_sites_past_the_limits(sites):
    assert "1 .. 64" in refused("sites", type="fill", sites=sites)


def test_sites_only_for_fill():
    refused("sites", type="buf", sites=2)
