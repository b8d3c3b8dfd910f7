"""Parameter checks."""
import pytest

from conftest import files_under
from gesteer import fit
from gesteer.params import (CellParams, ParamError, LEVELS, TREES, TYPES, cell_name, drive_text,
                            rail_capacity)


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
    assert p.name == "gs_buf_1" and p.drive == 1.0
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
    assert ok(type="buf", itail="20u", swing=0.2).itail == pytest.approx(20e-6)
    msg = refused("itail", type="buf", itail="19.9u", swing=0.2)
    assert "19.9 uA" in msg and "20 uA" in msg
    refused("itail", type="buf", itail="19u", swing=0.2)


@pytest.mark.parametrize("itail", [0, -100e-6, "-100u"])
def test_itail_zero_or_negative(itail):
    refused("itail", type="buf", itail=itail)


def test_itail_per_emitter_limit():
    assert ok(type="buf", nx=1, itail="1.2m", load="rsil").itail == pytest.approx(1.2e-3)
    msg = refused("itail", type="buf", nx=1, itail="1.2001m", load="rsil")
    assert "1.2 mA per emitter" in msg and "nx 1" in msg
    assert "1.2 mA per emitter" in refused("itail", type="buf", itail="1201u", load="rsil")


def test_itail_per_emitter_scales_with_nx():
    # nx 2 allows 2.4 mA per tree by emitters, so the rail binds first (1.344 mA)
    assert ok(type="buf", nx=2, itail="1.3m", load="rsil").nx == 2
    msg = refused("itail", type="buf", nx=2, itail="1.4m", load="rsil")
    assert "rail" in msg
    assert ok(type="buf", nx=2, itail="1344u").itail == pytest.approx(1.344e-3)
    assert "rail" in refused("itail", type="buf", nx=2, itail="1345u")


def test_rail_capacity():
    assert rail_capacity() == pytest.approx(1.344e-3)


@pytest.mark.parametrize("t", ["ef", "msff", "div2"])
def test_cell_current_two_trees(t):
    # 2 x 0.672 mA = 1.344 mA exactly
    assert ok(type=t, itail="0.672m", swing=0.5).cell_current == pytest.approx(1.344e-3)
    msg = refused("itail", type=t, itail="0.6725m", swing=0.5)
    assert "1.345 mA" in msg and "1.344 mA" in msg and f"2 trees of {t}" in msg
    assert "1.346 mA" in refused("itail", type=t, itail="673u")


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


@pytest.mark.parametrize("swing", [0.199, 0.501, 0.15, "0.15", "199m", "501m"])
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
                                      (False, False)])
def test_switch(sw, value):
    assert ok(type="buf", switch=sw).switch is value


@pytest.mark.parametrize("sw", ["maybe", 1, 0, "", "yes", " on", "on "])
def test_switch_refused(sw):
    assert refused("switch", type="buf", switch=sw) == f"switch {sw!r} is not on or off"


# keywords are lower case

@pytest.mark.parametrize("key,word", [("type", "BUF"), ("type", "Buf"), ("load", "RPPD"),
                                      ("load", "rSil"), ("switch", "ON"), ("switch", "Off")])
def test_keywords_in_another_case_are_refused(key, word):
    kw = {"type": "buf", key: word}
    msg = refused(key, **kw)
    assert msg.endswith(" (keywords are lower case)")
    assert f"{key} {word!r} is not " in msg


def test_case_rule_message_in_full():
    assert refused("switch", type="buf", switch="ON") == \
        "switch 'ON' is not on or off (keywords are lower case)"
    assert refused("load", type="buf", load="RPPD") == \
        "load 'RPPD' is not one of rppd, rsil (keywords are lower case)"


@pytest.mark.parametrize("key,word", [("type", "nokit"), ("type", " buf"), ("load", "poly"),
                                      ("load", "rppd ")])
def test_other_words_get_no_case_note(key, word):
    assert "lower case" not in refused(key, **{"type": "buf", key: word})


# numbers are ASCII

@pytest.mark.parametrize("text", [
    "\u0661\u0660\u0660u",     # Arabic-Indic digits
    "\uff11\uff10\uff10u",     # full-width digits
    "100\u00a0u",               # no-break space
    "1\u00b900u",               # superscript one
    "100u\u0080",               # the first character past ASCII
])
def test_itail_not_in_ascii(text):
    msg = refused("itail", type="buf", itail=text)
    assert msg == f"itail {text!r} is not a number (write it in ASCII, as 100u, 1.2m or 0.0001)"


def test_last_ascii_character_is_no_number():
    msg = refused("itail", type="buf", itail="100u\x7f")
    assert msg == "itail '100u\\x7f' is not a number (write it as 100u, 1.2m or 0.0001)"


@pytest.mark.parametrize("sign", ["\u00b5", "\u03bc"])    # micro sign, Greek mu
def test_micro_is_written_u(sign):
    assert refused("itail", type="buf", itail=f"100{sign}") == \
        f"itail '100{sign}' is not a number (write u for micro: 100u)"
    assert "write u for micro: 150uA" in refused("itail", type="buf", itail=f"150{sign}A")


@pytest.mark.parametrize("text", ["\u0663", "\uff13", "\u00b3", "3\u00a0"])
def test_nx_not_in_ascii(text):
    assert refused("nx", type="buf", nx=text) == \
        f"nx {text!r} is not a whole number (write it in ASCII digits, 0 to 9)"


@pytest.mark.parametrize("text", ["+-3", "-+3", "3-", "0x3", "3_0", "1e1", "\t3", "3\n"])
def test_nx_garbled(text):
    assert refused("nx", type="buf", nx=text) == f"nx {text!r} is not a whole number"


def test_nx_with_too_many_digits():
    assert refused("nx", type="buf", nx="9" * 5000) == \
        "nx has 5000 digits, too many for a whole number"
    assert "outside 1 .. 10" in refused("nx", type="buf", nx="9" * 4000)


@pytest.mark.parametrize("text,value", [(" 100u ", 100e-6), ("100 u", 100e-6),
                                        ("100 uA", 100e-6), ("  150uA", 150e-6),
                                        ("+100u", 100e-6), (".15m", 150e-6), ("100.u", 100e-6)])
def test_itail_spaces_around_and_before_the_prefix(text, value):
    assert ok(type="buf", itail=text).itail == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1 00u", "100u A", "100\tu", "100u\n", "1_00u", "100U",
                                  "100uu", "Infinity", "1e"])
def test_itail_refused_forms(text):
    assert refused("itail", type="buf", itail=text) == \
        f"itail {text!r} is not a number (write it as 100u, 1.2m or 0.0001)"


@pytest.mark.parametrize("text", ["1e9999999999u", "1e400"])
def test_itail_too_large_for_a_float(text):
    assert refused("itail", type="buf", itail=text) == f"itail {text!r} is not a finite number"


@pytest.mark.parametrize("nx", [" 3", "3 ", "+3", "03"])
def test_nx_spaces_and_sign(nx):
    assert ok(type="buf", nx=nx).nx == 3


# gs_bias reference resistor

def test_bias_reference_resistor_must_fit():
    assert fit.reference_problem(ok(type="bias", load="rppd")) is None
    msg = fit.reference_problem(ok(type="bias", load="rsil"))
    assert msg.startswith("load rsil: the reference resistor of gs_bias") and "um long" in msg
    assert fit.reference_problem(ok(type="buf", load="rsil")) is None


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
    assert r.stdout == "gs_buf_1\n"
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("args,name", [
    (["--nx", "11"], "nx"), (["--nx", "0"], "nx"), (["--itail", "19.9u"], "itail"),
    (["--swing", "0.199"], "swing"), (["--load", "poly"], "load"), (["--levels", "3"], "levels"),
    (["--switch", "maybe"], "switch"), (["--itail", "x"], "itail"),
    (["--itail", "100.5u"], "itail"), (["--swing", "300.5m"], "swing"),
    (["--switch", "ON"], "switch 'ON' is not on or off (keywords are lower case)"),
    (["--nx", "\u0663"], "nx '\u0663' is not a whole number"),
    (["--itail", "100\u00b5"], "write u for micro: 100u"),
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


def test_cli_type_in_upper_case_exits_2(tmp_path, capsys):
    from gesteer.__main__ import main
    assert main(["cell", "BUF", "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err.endswith("div2, fill (keywords are lower case)\n")
    assert files_under(tmp_path) == []


def test_cli_cell_calls_build(fake_build, tmp_path):
    from pathlib import Path
    from gesteer.__main__ import main
    assert main(["cell", "buf", "--itail", "100u", "--switch", "on",
                 "--out", str(tmp_path)]) == 0
    assert fake_build == [(CellParams("buf"), Path(tmp_path))]


def test_cli_cell_type_without_circuit_builds_nothing(fake_build, tmp_path, capsys):
    from gesteer.__main__ import main
    assert main(["cell", "xor2", "--out", str(tmp_path)]) == 2
    assert fake_build == []
    assert "gs_xor2_1" in capsys.readouterr().err


def test_cli_bad_input_never_reaches_build(fake_build, tmp_path):
    from gesteer.__main__ import main
    assert main(["cell", "buf", "--swing", "0.501", "--out", str(tmp_path)]) == 2
    assert fake_build == []


def test_cli_build_failure_exits_1(monkeypatch, tmp_path, capsys):
    from gesteer import build
    from gesteer.__main__ import main

    def refuse(params, root):
        raise ValueError(f"{params.name}: load RLN does not fit")
    monkeypatch.setattr(build, "build_cell", refuse)
    assert main(["cell", "buf", "--out", str(tmp_path)]) == 1
    assert "gs_buf_1 not built: gs_buf_1: load RLN does not fit" in capsys.readouterr().err
    assert files_under(tmp_path) == []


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


# whole uA and whole mV

@pytest.mark.parametrize("itail,ua", [("101u", 101), (101e-6, 101), (1.01e-4, 101),
                                      ("1.5e-4", 150), ("0.00015", 150), (150e-6, 150),
                                      ("1.01m", 1010)])
def test_itail_in_whole_ua(itail, ua):
    p = ok(type="buf", itail=itail)
    assert p.itail == ua / 1e6


@pytest.mark.parametrize("itail,write", [
    ("100.5u", "100u or 101u"), (100.4e-6, "100u or 101u"), ("100.0001u", "100u or 101u"),
    ("1.0005m", "1000u or 1001u"), ("20.5u", "20u or 21u")])
def test_itail_finer_than_a_ua(itail, write):
    msg = refused("itail", type="buf", itail=itail)
    assert "not a whole number of uA" in msg and write in msg


@pytest.mark.parametrize("swing,mv", [("301m", 301), (0.301, 301), (0.1 + 0.2, 300),
                                      ("0.4", 400), ("500mV", 500)])
def test_swing_in_whole_mv(swing, mv):
    assert ok(type="buf", swing=swing).swing == mv / 1e3


@pytest.mark.parametrize("swing", ["300.5m", 0.3004, 0.3001, "0.2999", "499.9m"])
def test_swing_finer_than_a_mv(swing):
    assert "not a whole number of mV" in refused("swing", type="buf", swing=swing)


# cell names

def name_of(**kw):
    """The name of a set that passes every range, whether or not its cell builds."""
    return cell_name(CellParams.checked(**kw).as_dict())


@pytest.mark.parametrize("ua,text", [(100, "1"), (50, "0p5"), (101, "1p01"), (150, "1p5"),
                                     (1000, "10"), (20, "0p2"), (110, "1p1"), (1010, "10p1"),
                                     (1001, "10p01"), (1344, "13p44"), (199, "1p99")])
def test_drive_text(ua, text):
    assert drive_text(ua) == text


def test_drive_text_is_one_to_one():
    texts = {drive_text(ua): ua for ua in range(1, 12001)}
    assert len(texts) == 12000
    for text, ua in texts.items():
        whole, _, frac = text.partition("p")
        assert round(float(f"{whole}.{frac or 0}") * 100) == ua
        assert not frac.endswith("0")


@pytest.mark.parametrize("kw,name", [
    ({}, "gs_buf_1"), ({"itail": "50u"}, "gs_buf_0p5"), ({"itail": "101u"}, "gs_buf_1p01"),
    ({"itail": "150u"}, "gs_buf_1p5"), ({"itail": "1m"}, "gs_buf_10"),
    ({"itail": "20u"}, "gs_buf_0p2"), ({"itail": "1m", "load": "rsil"}, "gs_buf_10_rsil"),
    ({"swing": "400m", "switch": "off"}, "gs_buf_1_s400_nosw"),
    ({"swing": "300m", "nx": 1, "load": "rppd", "switch": "on"}, "gs_buf_1"),
    ({"nx": 2}, "gs_buf_1_x2"), ({"nx": 10, "swing": 0.2}, "gs_buf_1_x10_s200"),
    ({"swing": "301m"}, "gs_buf_1_s301"), ({"swing": "299m"}, "gs_buf_1_s299"),
])
def test_buf_names(kw, name):
    assert name_of(type="buf", **kw) == name


def test_suffix_order():
    every = {"type": "mux4", "nx": 2, "itail": "1.2m", "swing": "250m", "load": "rsil",
             "levels": 2, "switch": "off"}
    assert name_of(**every) == "gs_mux4_12_x2_s250_rsil_l2_nosw"
    # each suffix alone, and the default height of mux4 adds none
    assert name_of(type="mux4", levels=1) == "gs_mux4_1"
    assert name_of(type="mux4", levels=2) == "gs_mux4_1_l2"
    assert name_of(type="mux4", levels=2, switch="off") == "gs_mux4_1_l2_nosw"
    assert name_of(type="mux4", load="rsil", levels=2) == "gs_mux4_1_rsil_l2"
    # a type with one height never takes _l
    assert name_of(type="mux2", levels=2) == "gs_mux2_1"


def test_bias_and_fill_keep_their_forms():
    assert name_of(type="bias") == "gs_bias"
    assert name_of(type="bias", load="rsil") == "gs_bias_rsil"
    assert name_of(type="bias", nx=2) == "gs_bias_x2"
    assert [name_of(type="fill", sites=n) for n in (1, 2, 4, 8, 64)] == [
        "gs_fill_1", "gs_fill_2", "gs_fill_4", "gs_fill_8", "gs_fill_64"]


@pytest.mark.parametrize("t,kw", [("bias", {"itail": "200u"}), ("bias", {"swing": "400m"}),
                                  ("bias", {"switch": "off"}), ("fill", {"nx": 2}),
                                  ("fill", {"itail": "50u"}), ("fill", {"load": "rsil"}),
                                  ("fill", {"swing": "200m"}), ("fill", {"switch": "off"})])
def test_cells_without_a_tree_refuse_other_parameters(t, kw):
    (key,) = kw
    msg = refused(key, type=t, **kw)
    assert f"type {t} takes no {key}" in msg


def test_cells_without_a_tree_take_defaults_written_out():
    assert ok(type="bias", itail="100u", swing="300m", switch="on") == CellParams("bias")
    assert ok(type="fill", sites=2, nx=1, load="rppd") == CellParams("fill", sites=2)


GRID = {
    "type": ["bias", "buf", "mux4", "ef", "fill"],
    "nx": [1, 2, 10],
    "itail": ["20u", "50u", "100u", "101u", "110u", "150u", "1m", "1.01m", "1.2m"],
    "swing": ["200m", "300m", "301m", "400m", "500m"],
    "load": ["rppd", "rsil"],
    "levels": [None, 1, 2],
    "switch": ["on", "off"],
    "sites": [1, 2, 64],
}


def test_no_two_sets_share_a_name():
    # Every combination of the grid's values that passes the parameter checks, with a fit
    # left to the generator, since a set that builds later must keep its name.
    import itertools
    owner, accepted = {}, 0
    for combo in itertools.product(*GRID.values()):
        kw = dict(zip(GRID, combo))
        try:
            values = CellParams.checked(**kw).as_dict()
        except ParamError:
            continue
        accepted += 1
        name = cell_name(values)
        assert owner.setdefault(name, values) == values, (name, owner[name], values)
    print(f"{accepted} sets, {len(owner)} names")
    assert accepted > 3000 and len(owner) > 1000


def test_examples_never_share_a_name():
    sets = [{}, {"itail": "50u"}, {"itail": "101u"}, {"itail": "150u"}, {"itail": "1m"},
            {"itail": "20u"}, {"itail": "1m", "load": "rsil"}, {"swing": "400m", "switch": "off"},
            {"itail": "100u", "swing": "300m"}, {"itail": "99u"}, {"itail": "200u"},
            {"itail": "250u"}]
    names = [name_of(type="buf", **kw) for kw in sets]
    assert len(set(names)) == len(names) - 1        # {} and 100u/300m are the same set
    assert names[0] == names[8] == "gs_buf_1"


# the generator's check: circuit and layout in memory

class FakeGenerator:
    """Stands in for fit._problem: refuses the sets that `refuse(p)` names."""

    def __init__(self, refuse):
        self.refuse, self.calls = refuse, 0

    def __call__(self, p):
        self.calls += 1
        return ("MN: the switch does not fit", True) if self.refuse(p) else (None, False)


def ua(p):
    return round(p.itail * 1e6)


def fake(monkeypatch, refuse):
    generator = FakeGenerator(refuse)
    monkeypatch.setattr(fit, "_problem", generator)
    return generator


def test_check_passes_what_builds(monkeypatch):
    fake(monkeypatch, lambda p: False)
    assert fit.check({"type": "buf", "itail": "150u"}) == CellParams("buf", itail=150e-6)


def test_check_says_the_largest_that_builds(monkeypatch):
    fake(monkeypatch, lambda p: p.switch and ua(p) > 163)
    with pytest.raises(ParamError) as e:
        fit.check({"type": "buf", "itail": "200u"})
    assert str(e.value) == (
        "gs_buf_2: MN: the switch does not fit; itail 163 uA builds with nx 1, swing 300 mV, "
        "load rppd and the switch on, 164 uA does not; at 200 uA it builds with the switch off")


def test_check_says_the_smallest_that_builds(monkeypatch):
    fake(monkeypatch, lambda p: ua(p) < 44)
    with pytest.raises(ParamError) as e:
        fit.check({"type": "buf", "itail": "20u", "swing": "500m"})
    assert "itail 44 uA builds with nx 1, swing 500 mV, load rppd and the switch on, " \
           "43 uA does not" in str(e.value)
    assert "it builds with" not in str(e.value).split("does not")[1]


@pytest.mark.parametrize("islands,found", [
    # the nearer island by ratio: 155 uA (x1.55) over 40 uA (x2.5), then the reverse
    (((20, 45), (150, 400)), "itail 150 uA builds with nx 1, swing 300 mV, load rppd and the "
                             "switch on, 149 uA does not"),
    (((20, 80), (140, 1200)), "itail 80 uA builds with nx 1, swing 300 mV, load rppd and the "
                              "switch on, 81 uA does not"),
])
def test_check_takes_the_nearest_that_builds(monkeypatch, islands, found):
    fake(monkeypatch, lambda p: not any(lo <= ua(p) <= hi for lo, hi in islands))
    with pytest.raises(ParamError) as e:
        fit.check({"type": "buf", "itail": "100u"})
    assert found in str(e.value)


def test_check_when_no_itail_builds(monkeypatch):
    generator = fake(monkeypatch, lambda p: p.nx > 1)
    with pytest.raises(ParamError) as e:
        fit.check({"type": "buf", "nx": 2})
    assert str(e.value) == (
        "gs_buf_1_x2: MN: the switch does not fit; none of 25 values of itail from 20 uA to "
        "1.344 mA builds with nx 2, swing 300 mV, load rppd and the switch on; at 100 uA it "
        "builds with nx 1")
    assert generator.calls < 60


def test_check_lists_every_single_change_that_builds(monkeypatch):
    fake(monkeypatch, lambda p: p.nx > 1 and p.switch and p.swing != 0.3)
    with pytest.raises(ParamError) as e:
        fit.check({"type": "buf", "nx": 3, "swing": "400m", "itail": "1m"})
    assert str(e.value).endswith("at 1 mA it builds with nx 1 or with swing 300 mV or with the "
                                 "switch off")


def test_check_without_a_circuit_gives_no_hint():
    with pytest.raises(ParamError) as e:
        fit.check({"type": "xor2"})
    assert str(e.value) == "gs_xor2_1: cell type 'xor2' has no circuit yet"


def test_check_of_a_bias_that_does_not_fit(monkeypatch):
    generator = fake(monkeypatch, lambda p: False)
    with pytest.raises(ParamError) as e:
        fit.check({"type": "bias", "load": "rsil"})
    msg = str(e.value)
    assert msg.startswith("gs_bias_rsil: load rsil: the reference resistor of gs_bias")
    assert msg.endswith("; it builds with load rppd") and "itail" not in msg
    assert generator.calls == 1


def test_check_range_errors_come_first(monkeypatch):
    generator = fake(monkeypatch, lambda p: True)
    with pytest.raises(ParamError, match="^swing 0.15 V is outside"):
        fit.check({"type": "buf", "swing": 0.15})
    assert generator.calls == 0


def test_check_draws_with_the_real_generator():
    # the default cell and its library draw; nothing is written
    assert fit.check({"type": "buf"}).name == "gs_buf_1"
    assert fit.check({"type": "bias"}).name == "gs_bias"
    assert fit.check({"type": "fill", "sites": 64}).name == "gs_fill_64"


def test_hint_reads_the_real_generator():
    # Whatever the generator builds: a hint's value that builds does, the one past it does not.
    import re
    pattern = re.compile(r"itail (\S+) (uA|mA) builds .*?, (\S+) (uA|mA) does not")
    for kw in ({"itail": "600u"}, {"itail": "200u"}, {"nx": 2}, {"itail": "1.2m"},
               {"itail": "20u", "swing": "500m"}, {"load": "rsil"}):
        given = dict(type="buf", **kw)
        try:
            fit.check(given)
            print(kw, "builds")
            continue
        except ParamError as e:
            msg = str(e)
        print(kw, msg)
        found = pattern.search(msg)
        if found:
            scale = {"uA": 1, "mA": 1000}
            works = round(float(found[1]) * scale[found[2]])
            fails = round(float(found[3]) * scale[found[4]])
            assert abs(works - fails) == 1
            assert fit._builds(CellParams.checked(**dict(given, itail=f"{works}u")).as_dict())
            assert not fit._builds(CellParams.checked(**dict(given, itail=f"{fails}u")).as_dict())


# agreement of params, cell and library

# Sets that cell refused before this check (its issue's list), and sets that built. Each is
# read from the generator: whatever the outcome, params and cell must agree.
AGREEMENT = [["--itail", "600u", "--switch", "on"], ["--itail", "200u", "--switch", "on"],
             ["--nx", "2"], ["--load", "rsil", "--itail", "100u"], [], ["--itail", "150u"],
             ["--itail", "50u"], ["--swing", "400m", "--switch", "off"],
             ["--itail", "1m", "--load", "rsil"], ["--itail", "163u"], ["--itail", "164u"]]


@pytest.mark.parametrize("args", AGREEMENT, ids=lambda a: " ".join(a) or "default")
def test_params_and_cell_agree(tmp_path, capsys, args):
    from gesteer.__main__ import main
    rc_params = main(["params", "buf", *args])
    said = capsys.readouterr()
    rc_cell = main(["cell", "buf", *args, "--out", str(tmp_path)])
    built = capsys.readouterr()
    print(args, rc_params, said.err.strip() or said.out.strip())
    assert rc_params == rc_cell and rc_params in (0, 2)
    if rc_params:
        assert said.err == built.err and said.err.startswith("gesteer: gs_buf_")
        assert said.out == built.out == ""
        assert files_under(tmp_path) == []
    else:
        name = said.out.strip()
        assert said.out == f"{name}\n" and said.err == ""
        assert (tmp_path / "build" / "gds" / f"{name}.gds").is_file()


def test_default_cell_builds_in_both(tmp_path, capsys):
    from gesteer.__main__ import main
    assert main(["params", "buf"]) == 0 and capsys.readouterr().out == "gs_buf_1\n"
    assert main(["cell", "buf", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "build" / "gds" / "gs_buf_1.gds").is_file()


def test_generator_refusal_exits_2_before_a_file(monkeypatch, fake_build, tmp_path, capsys):
    from gesteer.__main__ import main
    fake(monkeypatch, lambda p: ua(p) > 163)
    assert main(["params", "buf", "--itail", "200u"]) == 2
    said = capsys.readouterr().err
    assert main(["cell", "buf", "--itail", "200u", "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err == said
    assert said.startswith("gesteer: gs_buf_2: MN: the switch does not fit; itail 163 uA builds")
    assert fake_build == [] and files_under(tmp_path) == []


def test_cli_refusal_as_a_command(gesteer_cli, tmp_path):
    # a whole run of each command on a set refused before any drawing
    said = gesteer_cli(["params", "bias", "--load", "rsil"], tmp_path)
    built = gesteer_cli(["cell", "bias", "--load", "rsil", "--out", "."], tmp_path)
    assert said.returncode == built.returncode == 2
    assert said.stderr == built.stderr and "gs_bias_rsil: load rsil" in said.stderr
    assert said.stdout == built.stdout == ""
    assert files_under(tmp_path) == []
