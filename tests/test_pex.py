"""Extraction with klayout-pex."""
import json
import os
import re
from pathlib import Path

import pytest

from conftest import finished
from gesteer import pex
from gesteer.pex import PexError

# Each input file says in its first line how it was made. The fixtures are the netlists and
# LVS logs that klayout-pex 0.6.12 wrote for the trial cell t_mix (npn13G2, rppd, nmos and a
# ptap1, with the ptap1's marker and without it, so that VEE is the substrate as in gesteer's
# cells), and for t_c (one cmim) with the MIM black-boxed and without. The cases are t_mix's
# schematics and garbled copies of its netlists, which must fail.
FIX = Path(__file__).parent / "fixtures" / "pex"
CASES = Path(__file__).parent / "cases" / "pex"
PORTS = ["C", "B", "E", "RA", "RB", "D", "S", "VEE"]
# The LVS cross-reference (layout -> schematic) of the two real runs, as lvs_xref read it.
NETS_PTAP1 = {"$12": "G", "B": "B", "C": "C", "D": "D", "E": "E", "RA": "RA", "RB": "RB",
              "S": "S", "VEE": "VEE", "sub!": "SUB!"}
DEVS_PTAP1 = {"$2": "XQ1", "$4": "XP1", "$3": "XR1", "$1": "MN1"}
NETS_TIE = {"$9": "G", "B": "B", "C": "C", "D": "D", "E": "E", "RA": "RA", "RB": "RB",
            "S": "S", "VEE": "VEE"}
DEVS_TIE = {"$2": "XQ1", "$3": "XR1", "$1": "MN1"}
# t_c: one cap_cmim 7 x 5 um, PLUS on TopMetal1, MINUS on Metal5, the substrate joined to MINUS
T_C = ".subckt t_c PLUS MINUS\nXC1 PLUS MINUS cap_cmim w=7u l=5u\n.ends\n"
NETS_C = {"PLUS": "PLUS", "MINUS": "MINUS"}
DEVS_C = {"$1": "XC1"}
MIM_PLATE = 7 * 5 * 1.5e-15           # F, the kit's 1.5 fF/um2 at tt


def fixture(name):
    return (FIX / name).read_text()


def case(name):
    return (CASES / name).read_text()


def cards(text):
    """Element lines of a written netlist, by first word."""
    return {l.split()[0]: l.split()[1:] for l in text.splitlines()
            if l and l[0] in "XC"}


# ------------------------------------------------------------------ reading

def test_parse_ptap1_netlist():
    s = pex.parse_kpex(fixture("t_mix_ptap1.kpex.spice"))
    assert s.name == "t_mix"
    assert s.ports == ["RA", "VEE", "B", "E", "D", "S", "C", "RB", "sub!"]
    assert [d.model for d in s.devices] == ["sg13_lv_nmos", "npn13G2", "rppd", "ptap1"]
    nmos = s.devices[0]
    assert nmos.nodes == ["S", "$12", "D", "sub!"]            # \$12 unescaped
    assert nmos.params[-2:] == ["ps=4.68e-06", "pd=4.68e-06"]  # the '+' line joined
    assert len(s.caps) == 26
    assert s.caps[0].nodes == ["$12", "D"]
    assert s.caps[0].farad == pytest.approx(0.0197307e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, value", [("0.0197307f", 0.0197307e-15), ("1.5", 1.5),
                                         ("2p", 2e-12), ("3meg", 3e6), ("1e-15", 1e-15),
                                         ("4M", 4e-3)])
def test_spice_value(text, value):
    assert pex.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "0.09x38232f", "1.0.0", "1ff", "nan"])
def test_spice_value_garbled(text):
    with pytest.raises(PexError, match="not a SPICE number"):
        pex.spice_value(text)


@pytest.mark.parametrize("name, says", [
    ("no_ends.kpex.spice", "no .ENDS"),
    ("bad_value.kpex.spice", "Cext_7: '0.09x38232f' is not a SPICE number"),
    ("truncated.kpex.spice", "no .SUBCKT"),
    ("short_line.kpex.spice", "Cext_7 needs two nodes and a value"),
])
def test_garbled_netlists_fail(name, says):
    with pytest.raises(PexError, match=re.escape(says)):
        pex.parse_kpex(case(name))


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("Cext_1 \\$9 D 0.0197307f", "Cext_1 \\$9 D -0.0197307f"), "negative"),
    (lambda t: t.replace("X$2 C B E VEE npn13G2", "X$2 C B E VEE Nx=1 npn13G2"),
     "a word after its parameters"),
    (lambda t: t.replace("Cext_1 ", "R1 "), "unexpected element R1"),
    (lambda t: t + ".SUBCKT other A B\n.ENDS other\n", "a second .SUBCKT"),
    (lambda t: t.replace(".ENDS t_mix", ".ENDS other"), ".ENDS other closes"),
    (lambda t: re.sub(r"(?m)^X.*\n(\+.*\n)?", "", t), "holds no device"),
    (lambda t: "Cext_0 A B 1f\n" + t, "outside the .SUBCKT"),
])
def test_damaged_netlists_fail(edit, says):
    with pytest.raises(PexError, match=re.escape(says)):
        pex.parse_kpex(edit(fixture("t_mix_tie.kpex.spice")))


def test_subckt_ports():
    assert pex.subckt_ports(case("t_mix.cdl"), "t_mix") == PORTS
    cont = ".subckt t_mix C B\n+ E VEE\nXQ1 C B E VEE npn13G2\n.ends\n"
    assert pex.subckt_ports(cont, "t_mix") == ["C", "B", "E", "VEE"]
    with pytest.raises(PexError, match="no .subckt gs_buf_1"):
        pex.subckt_ports(case("t_mix.cdl"), "gs_buf_1")
    with pytest.raises(PexError, match="no ports"):
        pex.subckt_ports(".subckt t_mix\n.ends\n", "t_mix")


def test_kpex_schematic_letters():
    out = pex.kpex_schematic(case("t_mix_ptap1.cdl")).splitlines()
    assert out[0].startswith("* Written by gesteer.pex")
    assert ".subckt t_mix C B E RA RB D S VEE" in out
    assert "QXQ1 C B E sub! npn13G2 Nx=1 le=0.9u we=0.07u" in out
    assert "RXR1 RA RB sub! rppd w=0.5u l=5u" in out
    assert "MMN1 D G S sub! sg13_lv_nmos w=2u l=0.13u" in out
    assert "RXP1 VEE sub! ptap1 w=0.78u l=0.78u" in out
    # a call of a subcircuit that is no kit device stays as it is
    assert pex.kpex_schematic("X1 A B gs_buf_1\n").splitlines()[1] == "X1 A B gs_buf_1"


def test_kpex_schematic_writes_the_mim_as_a_capacitor():
    out = pex.kpex_schematic("XCF VCCI VEE cap_cmim w=32.075u l=13.32u\n").splitlines()
    assert out[1] == "CXCF VCCI VEE cap_cmim w=32.075u l=13.32u"


def test_parse_mim_netlist():
    s = pex.parse_kpex(fixture("t_c.kpex.spice"))
    assert s.ports == ["MINUS", "PLUS", "sub!"]
    assert len(s.devices) == 1
    mim = s.devices[0]
    assert (mim.nodes, mim.model) == (["PLUS", "MINUS"], "cap_cmim")
    assert mim.params == ["w=7e-06", "l=5e-06", "m=1"]


def test_whitebox_mim_is_plate_capacitance_and_fails():
    """Without black-boxing, klayout-pex writes the MIM as a capacitor without a corner."""
    text = fixture("t_c_whitebox.kpex.spice")
    plate = [l for l in text.splitlines() if l.startswith("Cext_1 ")]
    assert plate == ["Cext_1 MINUS PLUS 53.8903f"]
    with pytest.raises(PexError, match="holds no device"):
        pex.parse_kpex(text)


def test_schematic_models_leave_out_taps():
    assert pex.schematic_models(case("t_mix_ptap1.cdl"), "t_mix") == \
        {"npn13g2": 1, "rppd": 1, "sg13_lv_nmos": 1}
    assert pex.schematic_models(T_C, "t_c") == {"cap_cmim": 1}
    assert pex.schematic_models(T_C, "other") == {}
    with pytest.raises(PexError, match="needs nodes and a model"):
        pex.schematic_models(".subckt t_c PLUS MINUS\nXC1 cap_cmim\n.ends\n", "t_c")


def test_check_devices_passes_the_same_devices():
    pex.check_devices(pex.parse_kpex(fixture("t_c.kpex.spice")), {"cap_cmim": 1})
    pex.check_devices(pex.parse_kpex(fixture("t_mix_ptap1.kpex.spice")),
                      pex.schematic_models(case("t_mix_ptap1.cdl"), "t_mix"))


def test_check_devices_catches_a_lost_mim():
    """A MIM turned into plate capacitance leaves the other devices and loses the cap_cmim."""
    expected = {**pex.schematic_models(case("t_mix.cdl"), "t_mix"), "cap_cmim": 1}
    with pytest.raises(PexError, match=re.escape("cap_cmim: 0 extracted, 1 in the schematic "
                                                 "(a cap_cmim stays a device only with the "
                                                 "MIM black-boxed)")):
        pex.check_devices(pex.parse_kpex(fixture("t_mix_tie.kpex.spice")), expected)


@pytest.mark.parametrize("expected, says", [
    ({"cap_cmim": 2}, "cap_cmim: 1 extracted, 2 in the schematic"),
    ({}, "cap_cmim: 1 extracted, 0 in the schematic"),
    ({"cap_cmim": 1, "rppd": 1}, "rppd: 0 extracted, 1 in the schematic"),
])
def test_check_devices_counts_each_way(expected, says):
    with pytest.raises(PexError, match=re.escape(says)):
        pex.check_devices(pex.parse_kpex(fixture("t_c.kpex.spice")), expected)


def test_lvs_log():
    assert pex.lvs_log_matched(fixture("lvs_match.txt"))
    assert not pex.lvs_log_matched(fixture("lvs_mismatch.txt"))
    assert not pex.lvs_log_matched("")                       # no verdict is no match
    both = fixture("lvs_match.txt") + fixture("lvs_mismatch.txt")
    assert not pex.lvs_log_matched(both)


# ------------------------------------------------------------------ writing

def test_rewrite_ptap1_joins_substrate_and_drops_tie():
    s = pex.parse_kpex(fixture("t_mix_ptap1.kpex.spice"))
    out = pex.rewrite(s, "t_mix", PORTS, "VEE", NETS_PTAP1, DEVS_PTAP1, source="t_mix.gds")
    lines = out.splitlines()
    assert "generated by gesteer.pex" in lines[0]
    assert ".subckt t_mix C B E RA RB D S VEE" in lines
    assert lines[-1] == ".ends t_mix"
    assert "sub!" not in out.lower() and "$" not in out
    c = cards(out)
    assert c["XQ1"] == ["C", "B", "E", "VEE", "npn13G2", "le=9e-07", "we=7e-08", "Nx=1", "m=1"]
    assert c["XR1"][:4] == ["RA", "RB", "VEE", "rppd"]
    assert c["XMN1"][:5] == ["S", "G", "D", "VEE", "sg13_lv_nmos"]
    assert "XXP1" not in c and "XP1" not in c              # the ptap1 tie is a wire
    caps = [v for k, v in c.items() if k.startswith("C")]
    # 26 capacitors less the two from VEE to sub!, now on one net, numbered in net order
    assert len(caps) == 24 and ["B", "VEE", "0.140731f"] in caps
    assert [k for k in c if k.startswith("C")] == [f"Cext_{k}" for k in range(1, 25)]
    assert caps == sorted(caps, key=lambda v: (v[0], v[1], pex.spice_value(v[2])))
    assert "1.608 fF" in lines[1] and "1 tap ties and 2 capacitors" in lines[1]
    # what is written reads back with the schematic's port order
    again = pex.parse_kpex(out)
    assert again.ports == PORTS and len(again.caps) == 24


def test_rewrite_is_the_same_whatever_the_order_klayout_pex_writes():
    text = fixture("t_mix_ptap1.kpex.spice")
    lines = pex.logical_lines(text)
    elements = [line for _, line in lines if line[0] in "XC"]
    head = [line for _, line in lines if line.upper().startswith(".SUBCKT")]
    swapped = []
    for line in reversed(elements):
        words = line.split()
        if words[0][0] == "C":
            words[1], words[2] = words[2], words[1]
        swapped.append(" ".join(words))
    shuffled = "\n".join(head + swapped + [".ENDS t_mix"]) + "\n"
    write = lambda t: pex.rewrite(pex.parse_kpex(t), "t_mix", PORTS, "VEE", NETS_PTAP1,
                                  DEVS_PTAP1)
    assert write(shuffled) == write(text)


def test_rewrite_tie_equals_ptap1():
    """The same layout with VEE tied to the substrate by p+ Activ: the same netlist."""
    a = pex.rewrite(pex.parse_kpex(fixture("t_mix_ptap1.kpex.spice")), "t_mix", PORTS, "VEE",
                    NETS_PTAP1, DEVS_PTAP1)
    b = pex.rewrite(pex.parse_kpex(fixture("t_mix_tie.kpex.spice")), "t_mix", PORTS, "VEE",
                    NETS_TIE, DEVS_TIE)
    ca, cb = cards(a), cards(b)
    assert {k: v for k, v in ca.items() if k[0] == "X"} == \
           {k: v for k, v in cb.items() if k[0] == "X"}
    def per_pair(c):
        fF = {}
        for k, v in c.items():
            if k[0] == "C":
                pair = tuple(sorted(v[:2]))
                fF[pair] = fF.get(pair, 0) + pex.spice_value(v[2]) * 1e15
        return fF
    pa, pb = per_pair(ca), per_pair(cb)
    assert len(pa) == 16 and pa.keys() == pb.keys()
    for pair in pa:
        assert pa[pair] == pytest.approx(pb[pair], abs=1e-7), pair


def test_rewrite_without_xref_keeps_layout_names_safe():
    out = pex.rewrite(pex.parse_kpex(fixture("t_mix_tie.kpex.spice")), "t_mix", PORTS)
    c = cards(out)
    assert c["X_1"][:2] == ["S", "_9"]                     # $ starts a comment in ngspice
    assert "$" not in out


@pytest.mark.parametrize("name, nets, says", [
    ("missing_port.kpex.spice", NETS_TIE, "port S of the schematic of t_mix is missing"),
    ("missing_vee.kpex.spice", NETS_PTAP1, "port VEE of the schematic of t_mix is missing"),
])
def test_missing_port_fails(name, nets, says):
    with pytest.raises(PexError, match=re.escape(says)):
        pex.rewrite(pex.parse_kpex(case(name)), "t_mix", PORTS, "VEE", nets)


def test_port_checks():
    s = pex.parse_kpex(fixture("t_mix_tie.kpex.spice"))
    with pytest.raises(PexError, match="has port RB, which the schematic has not"):
        pex.rewrite(s, "t_mix", [p for p in PORTS if p != "RB"], "VEE", NETS_TIE)
    with pytest.raises(PexError, match="not t_miz"):
        pex.rewrite(s, "t_miz", PORTS, "VEE", NETS_TIE)
    with pytest.raises(PexError, match="ground VSS is not a port"):
        pex.rewrite(s, "t_mix", PORTS, "VSS", NETS_TIE)
    with pytest.raises(PexError, match="repeats a port"):
        pex.rewrite(s, "t_mix", PORTS + ["C"], "VEE", NETS_TIE)


def test_rewrite_keeps_the_mim_a_device():
    out = pex.rewrite(pex.parse_kpex(fixture("t_c.kpex.spice")), "t_c", ["PLUS", "MINUS"],
                      "MINUS", NETS_C, DEVS_C)
    c = cards(out)
    assert c["XC1"] == ["PLUS", "MINUS", "cap_cmim", "w=7e-06", "l=5e-06", "m=1"]
    # only fringe is left between the plates (the whitebox run has 53.9 fF), the plate
    # capacitance is the model's
    between = sum(pex.spice_value(v[2]) for k, v in c.items()
                  if k[0] == "C" and set(v[:2]) == {"PLUS", "MINUS"})
    assert 0 < between < MIM_PLATE / 20


def test_tap_to_another_net_is_kept():
    text = fixture("t_mix_ptap1.kpex.spice").replace("X$4 VEE sub! ptap1", "X$4 RA sub! ptap1")
    out = pex.rewrite(pex.parse_kpex(text), "t_mix", PORTS, "VEE", NETS_PTAP1, DEVS_PTAP1)
    assert cards(out)["XP1"] == ["RA", "VEE", "ptap1"]


# ------------------------------------------------------------------ running

def test_timeout_is_a_failure(tmp_path):
    with pytest.raises(PexError, match="timed out after 1 s"):
        pex._run(["sleep", "30"], tmp_path / "log", 1, env=None)


def test_missing_inputs_fail(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "cdl").mkdir()
    out = tmp_path / "pex"
    out.mkdir()
    stale = out / "t_mix.spice"
    stale.write_text("* an old netlist\n")
    with pytest.raises(PexError, match="no layout"):
        pex.extract("t_mix", tmp_path / "gds", tmp_path / "cdl", out)
    assert not stale.exists()                      # a failed cell leaves no netlist
    (tmp_path / "gds" / "t_mix.gds").write_bytes(b"")
    with pytest.raises(PexError, match="no schematic"):
        pex.extract("t_mix", tmp_path / "gds", tmp_path / "cdl", out)


def test_cli_exit_codes(tmp_path, capsys):
    assert pex.main(["t_mix", "--gds-dir", str(tmp_path), "--cdl-dir", str(tmp_path),
                     "--out-dir", str(tmp_path / "pex")]) == 1
    assert "FAILED t_mix: no layout" in capsys.readouterr().err
    with pytest.raises(SystemExit) as e:
        pex.main([])
    assert e.value.code == 2


def test_cli_library_with_a_type_not_built_exits_2(tmp_path, capsys):
    library = tmp_path / "lib.toml"
    library.write_text('[[cell]]\ntype = "buf"\n\n[[cell]]\ntype = "xor2"\n')
    assert pex.main(["--library", str(library), "--gds-dir", str(tmp_path),
                     "--cdl-dir", str(tmp_path), "--out-dir", str(tmp_path / "pex")]) == 2
    assert "gs_xor2_1" in capsys.readouterr().err
    assert not (tmp_path / "pex").exists()


# ------------------------------------------------------------------ klayout-pex's Python

def script(path, body):
    """An executable shell script at path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def plain_env(tmp_path, *folders):
    return {"PATH": os.pathsep.join([str(f) for f in folders] + ["/usr/bin", "/bin"]),
            "HOME": str(tmp_path)}


def test_kpex_python_is_taken_when_it_is_3_12(tmp_path):
    given = script(tmp_path / "py", 'echo "3 12"')
    env = dict(plain_env(tmp_path), KPEX_PYTHON=given)
    assert pex.find_python(env)[0] == given


@pytest.mark.parametrize("body, says", [('echo "3 11"', "is Python 3.11"),
                                        ('echo "3 13"', "is Python 3.13"),
                                        ("echo three twelve", "does not run"),
                                        ('echo "3 12"; exit 1', "does not run")])
def test_kpex_python_of_another_version_or_garbled_fails(tmp_path, body, says):
    env = dict(plain_env(tmp_path), KPEX_PYTHON=script(tmp_path / "py", body))
    with pytest.raises(PexError, match=says):
        pex.find_python(env)


def test_missing_kpex_python_fails(tmp_path):
    env = dict(plain_env(tmp_path), KPEX_PYTHON=str(tmp_path / "nowhere"))
    with pytest.raises(PexError, match="does not run"):
        pex.find_python(env)


def test_first_python312_on_path_that_runs(tmp_path):
    broken = script(tmp_path / "a" / "python3.12", "exit 1")
    good = script(tmp_path / "b" / "python3.12", 'echo "3 12"')
    env = plain_env(tmp_path, broken.rsplit("/", 1)[0], good.rsplit("/", 1)[0])
    assert pex.find_python(env)[0] == good


def test_no_python312_on_path_says_what_to_install(tmp_path):
    with pytest.raises(PexError, match="no python3.12 on PATH; install Python 3.12"):
        pex.find_python(plain_env(tmp_path, tmp_path))


def test_a_wrong_python312_on_path_fails(tmp_path):
    wrong = script(tmp_path / "a" / "python3.12", 'echo "3 11"')
    with pytest.raises(PexError, match="does not run as Python 3.12"):
        pex.find_python(plain_env(tmp_path, wrong.rsplit("/", 1)[0]))


def test_pyenv_shim_runs_with_the_version_that_holds_python312(tmp_path):
    # a shim that runs only with a version selected, as pyenv's do
    root = tmp_path / "pyenv"
    shim = script(root / "shims" / "python3.12",
                  '[ "$PYENV_VERSION" = 3.12.9 ] && [ "$PYENV_ROOT" = ' + str(root) +
                  ' ] && echo "3 12" || exit 127')
    script(root / "bin" / "pyenv", '[ "$1 $2" = "whence python3.12" ] && echo 3.12.9')
    python, env = pex.find_python(plain_env(tmp_path, root / "shims", root / "bin"))
    assert python == shim
    assert env["PYENV_VERSION"] == "3.12.9" and env["PYENV_ROOT"] == str(root)


def test_pyenv_without_a_version_of_python312_fails(tmp_path):
    root = tmp_path / "pyenv"
    script(root / "shims" / "python3.12", "exit 127")
    script(root / "bin" / "pyenv", "exit 1")
    with pytest.raises(PexError, match="does not run as Python 3.12"):
        pex.find_python(plain_env(tmp_path, root / "shims", root / "bin"))


def test_setup_without_python312_fails_with_the_install_hint(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pex, "VENV", tmp_path / "venv")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("KPEX_PYTHON", raising=False)
    assert pex.main(["--setup"]) == 1
    assert "setup failed: klayout-pex 0.6.12 needs Python 3.12" in capsys.readouterr().err
    assert not (tmp_path / "venv").exists()


# ------------------------------------------------------------------ klayout-pex itself

T_Q = ".subckt t_q C B E VEE\nXQ1 C B E VEE npn13G2 Nx=1 le=0.9u we=0.07u\n.ends\n"
T_C_LINE = "XC1 PLUS MINUS cap_cmim w=7u l=5u"
MIM_MISMATCHES = ["XC1 MINUS PLUS cap_cmim w=7u l=5u", "XC1 PLUS MINUS cap_cmim w=6u l=5u"]

# every klayout-pex run of the tests below: (cell, schematic, ground), in two groups that
# run side by side; a cell of gesteer's own, a buf at the itail in FINGERS, takes the CDL
# that the generator writes
FINGERS = {"gs_buf_1p64": "164u", "gs_buf_10": "1000u"}
RUNS = {"t_q": ("t_q", T_Q, "VEE"),
        "t_q swapped": ("t_q", T_Q.replace("XQ1 C B E", "XQ1 E B C"), "VEE"),
        "t_c": ("t_c", T_C, "MINUS"),
        **{f"t_c {line}": ("t_c", T_C.replace(T_C_LINE, line), "MINUS")
           for line in MIM_MISMATCHES}}
CELL_RUNS = {cell: (cell, None, "VEE") for cell in FINGERS}
STALE = "* a netlist of an earlier run\n"


def kit_layout(name):
    """A layout that has the kit's PCells, and an empty top cell NAME in it."""
    import klayout.db as db
    from gesteer.layout.draw import load_kit_pcells
    load_kit_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly, ly.create_cell(name)


def draw_t_q(path):
    """A cell of one npn13G2 and a p+ tie (a ptap1 PCell without its marker text), drawn
    with the kit's PCells, labelled C, B, E and VEE on Metal1."""
    import klayout.db as db
    ly, top = kit_layout("t_q")
    um = lambda x: int(round(x * 1000))
    for name, params, x, y in (("npn13G2", {"Nx": 1}, 0, 0),
                               ("ptap1", {"w": "0.78u", "l": "0.78u"}, 5, -3)):
        c = ly.create_cell(name, "SG13_dev", params)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(um(x), um(y)))))
    top.flatten(-1, True)
    text = ly.layer(63, 0)
    for s in list(top.shapes(text).each()):
        if s.is_text() and s.text.string.lower() == "sub!":
            top.shapes(text).erase(s)
    lab = ly.layer(8, 25)
    for name, x, y in (("C", 0, 1.13), ("B", 0, -1.14), ("E", 0, 0), ("VEE", 5.39, -2.61)):
        top.shapes(lab).insert(db.Text(name, db.Trans(db.Point(um(x), um(y)))))
    ly.write(str(path))


def draw_t_c(path):
    """A cell of one cmim PCell, 7 x 5 um, labelled PLUS on TopMetal1 and MINUS on Metal5."""
    import klayout.db as db
    ly, top = kit_layout("t_c")
    mim = ly.create_cell("cmim", "SG13_dev", {"w": "7u", "l": "5u"})
    top.insert(db.CellInstArray(mim.cell_index(), db.Trans()))
    top.flatten(-1, True)
    top.shapes(ly.layer(126, 25)).insert(db.Text("PLUS", db.Trans(db.Point(3500, 2500))))
    top.shapes(ly.layer(67, 25)).insert(db.Text("MINUS", db.Trans(db.Point(-300, -300))))
    ly.write(str(path))


def draw_buf(cell, folder):
    """The GDS and CDL of gesteer's buf CELL in FOLDER/gds and FOLDER/cdl."""
    from gesteer.build import build_cell
    from gesteer.params import CellParams
    params = CellParams("buf", itail=FINGERS[cell])
    assert params.name == cell
    files = build_cell(params, folder / "build")
    for kind in ("gds", "cdl"):
        (folder / kind / files[kind].name).write_bytes(files[kind].read_bytes())


def run_folder(root, name):
    runs = list(RUNS) + list(CELL_RUNS)
    return Path(root) / f"run{runs.index(name)}"


def extract_runs(root):
    extract(root, RUNS)


def extract_cells(root):
    extract(root, CELL_RUNS)


def extract(root, runs):
    """Draw and extract every run of RUNS, one after the other, each in a folder of its own
    under ROOT that starts with a stale netlist; write {run: [outcome, text]} to
    ROOT/results.json. The outcome is "netlist" with its path, or the name of the exception
    with its message."""
    found = {}
    for name, (cell, schematic, ground) in runs.items():
        folder = run_folder(root, name)
        for sub in ("gds", "cdl", "pex"):
            (folder / sub).mkdir(parents=True)
        if schematic is None:
            draw_buf(cell, folder)
        else:
            {"t_q": draw_t_q, "t_c": draw_t_c}[cell](folder / "gds" / f"{cell}.gds")
            (folder / "cdl" / f"{cell}.cdl").write_text(schematic)
        (folder / "pex" / f"{cell}.spice").write_text(STALE)
        print(f"kpex: {name}", flush=True)
        try:
            path = pex.extract(cell, folder / "gds", folder / "cdl", folder / "pex",
                               ground=ground)
            found[name] = ["netlist", str(path)]
        except Exception as error:
            found[name] = [type(error).__name__, str(error)]
    (Path(root) / "results.json").write_text(json.dumps(found, indent=1))


# Queue the klayout-pex runs with the session, because they hold a core for about a
# minute.
BACKGROUND = {"extracted": "extract_runs", "extracted_cells": "extract_cells"}


def results(background, name, runs):
    """{run: (folder, the extracted netlist's path or the PexError)} of background run NAME."""
    if not pex.kpex_exe().exists():
        pytest.fail(f"{pex.kpex_exe()} is missing: run `make setup` first")
    root = finished(background, name, 2 * len(runs) * pex.TIMEOUT_S)
    found = {}
    for run, (kind, text) in json.loads((root / "results.json").read_text()).items():
        result = Path(text) if kind == "netlist" else \
            PexError(text) if kind == "PexError" else RuntimeError(f"{kind}: {text}")
        found[run] = (run_folder(root, run), result)
    return found


@pytest.fixture(scope="module")
def extracted(background):
    return results(background, "extracted", RUNS)


@pytest.fixture(scope="module")
def extracted_cells(background):
    return results(background, "extracted_cells", CELL_RUNS)


def outcome(extracted, name):
    """(folder, netlist path) of a run; a failed run raises its exception."""
    folder, result = extracted[name]
    if isinstance(result, Exception):
        raise result
    return folder, result


def test_kpex_extracts_a_cell(extracted):
    _, path = outcome(extracted, "t_q")
    out = path.read_text()
    assert ".subckt t_q C B E VEE" in out.splitlines()
    assert cards(out)["XQ1"][:5] == ["C", "B", "E", "VEE", "npn13G2"]
    assert any(k.startswith("C") for k in cards(out))


def test_kpex_lvs_mismatch_fails(extracted):
    with pytest.raises(PexError, match="does not match"):
        outcome(extracted, "t_q swapped")
    assert not (extracted["t_q swapped"][0] / "pex" / "t_q.spice").exists()


def test_kpex_keeps_the_mim_a_device(extracted):
    """The extracted t_c holds the cap_cmim, and ngspice gives it 7 x 5 um at 1.5 fF/um2 (tt)
    and 10 % more (ss) from the kit's model."""
    import shutil
    from gesteer import measure, spice
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("kpex: t_c with the MIM black-boxed", flush=True)
    folder, path = outcome(extracted, "t_c")
    out = path.read_text()
    c = cards(out)
    assert ".subckt t_c PLUS MINUS" in out.splitlines()
    assert [k for k in c if k[0] == "X"] == ["XC1"]
    assert c["XC1"][:5] == ["PLUS", "MINUS", "cap_cmim", "w=7e-06", "l=5e-06"]
    between = sum(pex.spice_value(v[2]) for k, v in c.items()
                  if k[0] == "C" and set(v[:2]) == {"PLUS", "MINUS"})
    assert between < MIM_PLATE / 20

    # simulate it at both corners
    runner = spice.Runner(folder / "ac")
    farads = {}
    for corner in ("tt", "ss"):
        deck = (f"* t_c at {corner}\n{spice.models(corner)}\n{out}\nV1 p 0 dc 0 ac 1\n"
                "X1 p 0 t_c\n.control\nac lin 1 1e9 1e9\n"
                "let c = -imag(i(v1)) / (2 * pi * 1e9)\nprint c\n.endc\n.end\n")
        farads[corner] = measure.read_prints(runner.run(f"ac_{corner}", deck), ["c"])["c"]
    print({k: f"{v * 1e15:.4g} fF" for k, v in farads.items()}, flush=True)
    assert MIM_PLATE < farads["tt"] < MIM_PLATE + 3.5e-15
    assert farads["ss"] / farads["tt"] == pytest.approx(1.1, abs=0.01)


@pytest.mark.parametrize("line", MIM_MISMATCHES)
def test_kpex_mim_mismatch_fails(extracted, line):
    with pytest.raises(PexError, match="does not match"):
        outcome(extracted, f"t_c {line}")
    assert not (extracted[f"t_c {line}"][0] / "pex" / "t_c.spice").exists()


@pytest.mark.parametrize("cell, fingers", [("gs_buf_1p64", 2), ("gs_buf_10", 8)])
def test_kpex_extracts_a_switch_in_fingers(extracted_cells, cell, fingers):
    # The kit's deck extracts each finger as a device, and so does the CDL. The keeper
    # beside the fingers stays one device.
    _, path = outcome(extracted_cells, cell)
    found = cards(path.read_text())
    nmos = {name for name, words in found.items() if "sg13_lv_nmos" in words}
    switch = [f"XMMN{k}" for k in range(1, fingers + 1)]
    assert nmos == set(switch) | {"XMMK"}
    for name in switch:
        drain, gate, source, bulk = found[name][:4]
        assert {drain, source} == {"SW", "VEE"} and (gate, bulk) == ("EN", "VEE")
    drain, gate, source, bulk = found["XMMK"][:4]
    assert {drain, source} == {"SW", "VEE"} and (gate, bulk) == ("SW", "VEE")
