"""Library files and the library command."""
import pytest

from conftest import ROOT, files_under
from gesteer.library import LibraryError, load
from gesteer.params import CellParams


def write(tmp_path, text, name="lib.toml"):
    p = tmp_path / name
    p.write_text(text)
    return p


BUF = '[[cell]]\ntype = "buf"\nitail = "100u"\n'


def test_default_library():
    cells = load(ROOT / "library.toml")
    assert [c.name for c in cells] == ["gs_bias", "gs_buf_1", "gs_mux2_1", "gs_dlat_1",
                                       "gs_ef_1", "gs_fill_1", "gs_fill_2", "gs_fill_4",
                                       "gs_fill_8"]
    bias, buf, mux2, dlat, ef = cells[:5]
    assert [c.sites for c in cells[5:]] == [1, 2, 4, 8]
    assert bias.type == "bias" and bias.load == "rppd"
    assert buf == CellParams("buf", nx=1, itail=100e-6, swing=0.3, load="rppd", levels=1,
                             switch=True)
    assert ef == CellParams("ef", nx=1, itail=100e-6, swing=0.3, load="rppd", switch=True)
    assert mux2 == CellParams("mux2", itail=100e-6, levels=2)
    assert dlat == CellParams("dlat", itail=100e-6, levels=2)


def test_values_as_numbers_or_strings(tmp_path):
    a = load(write(tmp_path, '[[cell]]\ntype = "buf"\nitail = 100e-6\nswing = 0.3\n'
                             'switch = "on"\nnx = 1\n', "a.toml"))
    b = load(write(tmp_path, '[[cell]]\ntype = "buf"\nitail = "100u"\nswing = "300m"\n'
                             'switch = "on"\nnx = 1\n', "b.toml"))
    c = load(write(tmp_path, '[[cell]]\ntype = "buf"\nitail = 0.0001\nswing = "0.3"\n',
                   "c.toml"))
    assert a == b == c == [CellParams("buf")]


# TOML types

@pytest.mark.parametrize("line,said", [
    ('nx = "1"', 'nx "1" is a string; write nx = 1'),
    ("nx = 1.0", "nx 1.0 is a float; write nx = 1"),
    ("nx = 1.5", "nx 1.5 is a float; write a whole number, as nx = 2"),
    ("nx = true", "nx true is a boolean; write a whole number, as nx = 2"),
    ('nx = "\u0663"', 'nx "\u0663" is a string; write a whole number, as nx = 2'),
    ('levels = "1"', 'levels "1" is a string; write levels = 1'),
    ("levels = [1]", "levels [1] is an array; write a whole number, as levels = 2"),
    ("load = true", 'load true is a boolean; write a string, as load = "rppd"'),
    ("switch = true", 'switch true is a boolean; write switch = "on"'),
    ("switch = false", 'switch false is a boolean; write switch = "off"'),
    ("switch = 1", 'switch 1 is an integer; write a string, as switch = "on"'),
    ("itail = true", 'itail true is a boolean; write a number or a string with an SI prefix, '
                     'as itail = "100u"'),
    ("swing = {mv = 300}", 'swing {"mv": 300} is a table; write a number or a string with an '
                           'SI prefix, as swing = "300m"'),
    ("itail = 1979-05-27", 'itail 1979-05-27 is a date or time; write a number or a string '
                           'with an SI prefix, as itail = "100u"'),
])
def test_value_of_the_wrong_toml_type(tmp_path, line, said):
    p = write(tmp_path, BUF + f'[[cell]]\ntype = "buf"\n{line}\n')
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value) == f"{p}: cell 2 (buf): {said}"


def test_type_of_the_wrong_toml_type(tmp_path):
    p = write(tmp_path, "[[cell]]\ntype = 3\n")
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value) == f'{p}: cell 1 (3): type 3 is an integer; write a string, as ' \
                           f'type = "buf"'


def test_sites_of_the_wrong_toml_type(tmp_path):
    p = write(tmp_path, '[[cell]]\ntype = "fill"\nsites = "4"\n')
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value) == f'{p}: cell 1 (fill): sites "4" is a string; write sites = 4'


def test_every_documented_form_is_taken(tmp_path):
    p = write(tmp_path, '[[cell]]\ntype = "mux4"\nnx = 2\nitail = "150u"\nswing = 0.25\n'
                        'load = "rppd"\nlevels = 2\nswitch = "off"\n'
                        '[[cell]]\ntype = "buf"\nitail = 0.0002\nswing = "400mV"\n'
                        '[[cell]]\ntype = "buf"\nitail = 1\n'
                        '[[cell]]\ntype = "fill"\nsites = 64\n')
    with pytest.raises(LibraryError, match=r"cell 3 \(buf\): itail 1000 mA is outside"):
        load(p)
    p.write_text(p.read_text().replace("itail = 1\n", "itail = 300e-6\n"))
    assert [c.name for c in load(p)] == ["gs_mux4_1p5_x2_s250_l2_nosw", "gs_buf_2_s400",
                                         "gs_buf_3", "gs_fill_64"]


@pytest.mark.parametrize("line,said", [
    ('switch = "ON"', "switch 'ON' is not on or off (keywords are lower case)"),
    ('load = "Rsil"', "load 'Rsil' is not one of rppd, rsil (keywords are lower case)"),
    ('itail = "100\u00b5"', "itail '100\u00b5' is not a number (write u for micro: 100u)"),
    ('itail = "\uff11\uff10\uff10u"', "itail '\uff11\uff10\uff10u' is not a number (write "
                                      "it in ASCII, as 100u, 1.2m or 0.0001)"),
])
def test_toml_strings_follow_the_command_line_rules(tmp_path, line, said):
    p = write(tmp_path, f'[[cell]]\ntype = "buf"\n{line}\n')
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value) == f"{p}: cell 1 (buf): {said}"


def test_type_in_upper_case_in_a_library(tmp_path):
    p = write(tmp_path, '[[cell]]\ntype = "BUF"\n')
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value).startswith(f"{p}: cell 1 (BUF): type 'BUF' is not one of bias, buf")
    assert str(e.value).endswith(" (keywords are lower case)")


def test_missing_file(tmp_path):
    with pytest.raises(LibraryError, match="nolib.toml: no such library file"):
        load(tmp_path / "nolib.toml")


@pytest.mark.parametrize("text", ['[[cell]\ntype = "buf"\n', '[[cell]]\ntype = buf\n',
                                  '[[cell]]\ntype = "buf"\ntype = "bias"\n', "\x00\x01"])
def test_garbled_toml(tmp_path, text):
    p = write(tmp_path, text)
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value).startswith(f"{p}: not valid TOML")


def test_not_utf8(tmp_path):
    p = tmp_path / "lib.toml"
    p.write_bytes(b'[[cell]]\ntype = "\xff"\n')
    with pytest.raises(LibraryError, match="lib.toml: not UTF-8"):
        load(p)


@pytest.mark.parametrize("text", ["", "# nothing\n", "cell = []\n"])
def test_empty_library(tmp_path, text):
    with pytest.raises(LibraryError, match="holds no"):
        load(write(tmp_path, text))


def test_cell_not_a_table_array(tmp_path):
    with pytest.raises(LibraryError, match=r"array of tables"):
        load(write(tmp_path, 'cell = ["buf"]\n'))


def test_unknown_top_level_key(tmp_path):
    with pytest.raises(LibraryError, match="lib.toml: unknown key 'kit'"):
        load(write(tmp_path, 'kit = "nokit"\n' + BUF))


def test_unknown_cell_key_names_cell(tmp_path):
    p = write(tmp_path, BUF + '[[cell]]\ntype = "bias"\nvcc = 2.5\n')
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value).startswith(f"{p}: cell 2 (bias): unknown parameter 'vcc'")


def test_bad_parameter_names_cell(tmp_path):
    p = write(tmp_path, '[[cell]]\ntype = "bias"\n' + BUF.replace('"100u"', '"19.9u"'))
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value).startswith(f"{p}: cell 2 (buf): itail 19.9 uA is outside")


def test_cell_without_type(tmp_path):
    with pytest.raises(LibraryError, match=r"cell 1 \(no type\): type is missing"):
        load(write(tmp_path, "[[cell]]\nnx = 1\n"))


def test_duplicate_names(tmp_path):
    # the same cell twice, the second with its swing written another way
    p = write(tmp_path, BUF + BUF + "swing = \"300m\"\n")
    with pytest.raises(LibraryError) as e:
        load(p)
    assert str(e.value) == f"{p}: cell 2 (buf): its name gs_buf_1 is that of cell 1 too"


def test_currents_a_drive_apart_get_their_own_names(tmp_path):
    text = "".join(BUF.replace('"100u"', f'"{i}"') for i in ("100u", "120u", "150u", "101u"))
    assert [c.name for c in load(write(tmp_path, text))] == [
        "gs_buf_1", "gs_buf_1p2", "gs_buf_1p5", "gs_buf_1p01"]


def test_load_alone_draws_nothing(monkeypatch):
    from gesteer import fit

    def drawn(p):
        raise AssertionError(f"{p.name} drawn")
    monkeypatch.setattr(fit, "_problem", drawn)
    assert len(load(ROOT / "library.toml")) == 9


def test_load_with_the_generator_check(monkeypatch, tmp_path):
    from gesteer import fit
    from gesteer.params import ParamError
    monkeypatch.setattr(fit, "_problem", lambda p: ("MN: the switch does not fit", True)
                        if p.itail > 163e-6 else (None, False))
    p = write(tmp_path, BUF + BUF.replace('"100u"', '"200u"'))
    with pytest.raises(LibraryError) as e:
        load(p, check=fit.check)
    with pytest.raises(ParamError) as alone:
        fit.check({"type": "buf", "itail": "200u"})
    assert str(e.value) == f"{p}: cell 2 (buf): {alone.value}"
    assert str(alone.value).startswith("gs_buf_2: MN: the switch does not fit; itail 163 uA")


# command line

def test_cli_missing_library_exits_2(gesteer_cli, tmp_path):
    r = gesteer_cli(["library", "nolib.toml"], tmp_path)
    assert r.returncode == 2 and "nolib.toml: no such library file" in r.stderr
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("text", ['[[cell]\n', BUF + BUF, BUF + '[[cell]]\ntype = "buf"\n'
                                  'itail = "100u"\nswing = 0.6\n'])
def test_cli_bad_library_exits_2_and_writes_nothing(gesteer_cli, tmp_path, text):
    write(tmp_path, text)
    r = gesteer_cli(["library", "lib.toml", "--out", "."], tmp_path)
    assert r.returncode == 2, (r.stdout, r.stderr)
    assert "lib.toml" in r.stderr
    assert files_under(tmp_path) == ["lib.toml"]


def test_cli_library_checks_all_before_building(fake_build, tmp_path):
    from gesteer.__main__ import main
    p = write(tmp_path, BUF + '[[cell]]\ntype = "buf"\nitail = "200u"\nlevels = 2\n')
    assert main(["library", str(p), "--out", str(tmp_path)]) == 2
    assert fake_build == []


def test_cli_library_checks_every_cell_with_the_generator(monkeypatch, fake_build, tmp_path,
                                                         capsys):
    from gesteer import fit
    from gesteer.__main__ import main
    monkeypatch.setattr(fit, "_problem", lambda p: ("MN: the switch does not fit", True)
                        if p.itail > 163e-6 else (None, False))
    p = write(tmp_path, BUF + BUF.replace('"100u"', '"200u"') + BUF.replace('"100u"', '"50u"'))
    assert main(["library", str(p), "--out", str(tmp_path)]) == 2
    assert fake_build == []
    err = capsys.readouterr().err
    assert err.startswith(f"gesteer: {p}: cell 2 (buf): gs_buf_2: MN: the switch does not fit")
    assert files_under(tmp_path) == ["lib.toml"]


def test_cli_library_builds_every_cell(fake_build, tmp_path, capsys):
    from pathlib import Path
    from gesteer.__main__ import main
    assert main(["library", str(ROOT / "library.toml"), "--out", str(tmp_path)]) == 0
    assert [(p.name, root) for p, root in fake_build] == [
        (n, Path(tmp_path)) for n in ("gs_bias", "gs_buf_1", "gs_mux2_1", "gs_dlat_1",
                                      "gs_ef_1", "gs_fill_1", "gs_fill_2", "gs_fill_4",
                                      "gs_fill_8")]
    out = capsys.readouterr().out
    assert "gs_bias" in out and "gs_buf_1" in out


# every cell's parameters before any drawing

@pytest.fixture
def drawings(monkeypatch):
    """Counts the circuits made and the layouts drawn."""
    from gesteer import circuits, layout
    counts = {"circuits": 0, "layouts": 0}
    make, generate = circuits.make, layout.generate

    def counted_make(p):
        counts["circuits"] += 1
        return make(p)

    def counted_generate(circuit, p):
        counts["layouts"] += 1
        return generate(circuit, p)
    monkeypatch.setattr(circuits, "make", counted_make)
    monkeypatch.setattr(layout, "generate", counted_generate)
    return counts


def many(last: str) -> str:
    """199 bufs of their own itail, then `last`."""
    return "".join(f'[[cell]]\ntype = "buf"\nitail = "{20 + i}u"\n' for i in range(199)) + last


@pytest.mark.parametrize("last,said", [
    ('[[cell]]\ntype = "buf"\nswing = 0.6\n', "cell 200 (buf): swing 0.6 V is outside"),
    ('[[cell]]\ntype = "buf"\nitail = "20u"\n',
     "cell 200 (buf): its name gs_buf_0p2 is that of cell 1 too"),
    ('[[cell]]\ntype = "buf"\nnx = "2"\n', 'cell 200 (buf): nx "2" is a string; write nx = 2'),
    ('[[cell]]\ntype = "Buf"\n', "cell 200 (Buf): type 'Buf' is not one of"),
], ids=["range", "name", "toml type", "case"])
def test_bad_last_cell_is_refused_before_any_drawing(tmp_path, capsys, drawings, last, said):
    import time
    from gesteer.__main__ import main
    p = write(tmp_path, many(last))
    start = time.monotonic()
    assert main(["library", str(p), "--out", str(tmp_path)]) == 2
    print(f"refused in {time.monotonic() - start:.2f} s")
    assert said in capsys.readouterr().err
    assert drawings == {"circuits": 0, "layouts": 0}
    assert files_under(tmp_path) == ["lib.toml"]


def test_refusal_before_drawing_comes_first(monkeypatch, tmp_path, drawings):
    # cell 2 would fail in the drawing, cell 3 fails its range
    from gesteer import fit
    monkeypatch.setattr(fit, "_problem", lambda p: ("MN: the switch does not fit", True)
                        if p.itail > 163e-6 else (None, False))
    p = write(tmp_path, BUF + BUF.replace('"100u"', '"200u"') + BUF.replace('"100u"', '"19u"'))
    with pytest.raises(LibraryError) as e:
        load(p, check=fit.check)
    assert str(e.value).startswith(f"{p}: cell 3 (buf): itail 19 uA is outside")


def test_drawing_check_runs_after_every_cell_passed(monkeypatch, tmp_path):
    from gesteer import fit
    checked = []
    monkeypatch.setattr(fit, "_problem", lambda p: checked.append(p.name) or (None, False))
    p = write(tmp_path, BUF + BUF.replace('"100u"', '"200u"'))
    assert [c.name for c in load(p, check=fit.check)] == checked == ["gs_buf_1", "gs_buf_2"]
