"""Layout of gs_ef on the tile."""
from collections import Counter

import klayout.db as db
import pytest

from conftest import read_gds, um

from gesteer import circuits, layout
from gesteer import template as T
from gesteer.build import build_cell
from gesteer.layout import supply_filter
from gesteer.layout.draw import Drawer
from gesteer.params import CellParams, ParamError

SETS = {"default": CellParams("ef"), "nx 2": CellParams("ef", nx=2),
        "200 uA": CellParams("ef", itail=200e-6), "50 uA": CellParams("ef", itail=50e-6),
        "switch off": CellParams("ef", switch=False)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("ef")
    out = {}
    for label, p in SETS.items():
        print("building", label, p.name, flush=True)
        out[label] = build_cell(p, root)
    return out


def _merged(ly, top, ln, dt):
    li = ly.find_layer(ln, dt)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def _width(ly, top):
    (b,) = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()]
    return um(b.right)


def _pins(ly, top, ln):
    """{name: box} of the labelled pin shapes on one metal."""
    texts = list(top.shapes(ly.find_layer(ln, 25)).each())
    pins = {}
    for s in top.shapes(ly.find_layer(ln, 2)).each():
        hits = [t.text.string for t in texts if s.bbox().contains(t.text.x, t.text.y)]
        assert len(hits) <= 1, hits
        if hits:
            pins[hits[0]] = s.bbox()
    return pins


@pytest.mark.parametrize("label", list(SETS))
def test_pins_on_tracks_p_left_of_n(built, label):
    ly, top = read_gds(built[label]["gds"])
    x = {}
    for name, b in _pins(ly, top, 10).items():
        k = um(b.center().x) / T.M2_PITCH - 0.5
        assert k == pytest.approx(round(k)), f"{label}: pin {name} is off the Metal2 tracks"
        assert b.width() == round(T.PIN_W * 1000)
        x[name] = um(b.center().x)
    print(label, "Metal2 pins", x)
    expected = {"A_P", "A_N", "Y_P", "Y_N"} | ({"EN"} if SETS[label].switch else set())
    assert set(x) == expected
    assert x["A_N"] - x["A_P"] == pytest.approx(T.M2_PITCH)
    assert x["Y_N"] - x["Y_P"] == pytest.approx(T.M2_PITCH)

    # VB on its Metal3 track, the rails on Metal1, all across the cell
    w = round(_width(ly, top) * 1000)
    vb = _pins(ly, top, 30)["VB"]
    assert (vb.left, vb.right) == (0, w)
    assert um(vb.center().y) == pytest.approx(T.VB_Y)
    rails = _pins(ly, top, 8)
    assert um(rails["VEE"].center().y) == 0 and um(rails["VCC"].center().y) == T.H


@pytest.mark.parametrize("label", list(SETS))
def test_width_is_whole_sites_and_holds_the_mim(built, label):
    ly, top = read_gds(built[label]["gds"])
    w = _width(ly, top)
    sites = w / T.SITE_W
    print(label, "width", w, "um,", round(sites), "sites")
    assert sites == pytest.approx(round(sites))
    cf = circuits.make(SETS[label]).device("CF")
    assert w >= supply_filter.width_for_mim(cf.params["w"] * 1e6) - 1e-9

    # Cf's MIM inside the edges
    (mim,) = [p.bbox() for p in _merged(ly, top, 36, 0).each()]
    assert um(mim.left) >= T.MIM_EDGE - 1e-9 and um(mim.right) <= w - T.MIM_EDGE + 1e-9
    assert um(mim.width()) == pytest.approx(cf.params["w"] * 1e6)


def test_default_is_as_wide_as_its_mim_and_says_so(tmp_path, capsys):
    files = build_cell(SETS["default"], tmp_path)
    out = capsys.readouterr().out
    print(out.strip())
    ly, top = read_gds(files["gds"])
    w = _width(ly, top)
    cf = circuits.make(SETS["default"]).device("CF")
    assert w == pytest.approx(supply_filter.width_for_mim(cf.params["w"] * 1e6))
    assert f"gs_ef_1: drawn {w:.2f} um wide, the width that Cf's MIM" in out, out


@pytest.mark.parametrize("label", list(SETS))
def test_metal3_keeps_a_pitch_from_vb(built, label):
    ly, top = read_gds(built[label]["gds"])
    w = _width(ly, top)
    lo, hi = T.VB_Y - T.VB_W / 2, T.VB_Y + T.VB_W / 2
    boxes = [tuple(um(v) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right,
                                    p.bbox().top))
             for p in _merged(ly, top, 30, 0).each()]
    others = [b for b in boxes if b != (0.0, round(lo, 3), w, round(hi, 3))]
    print(label, "Metal3 besides VB", others)
    assert len(others) == 3                    # two VEE stacks and the island stack
    for b in others:
        assert b[1] >= hi + T.ROW_PITCH - 1e-9 or b[3] <= lo - T.ROW_PITCH + 1e-9, b
    assert _merged(ly, top, 50, 0).count() == 3


@pytest.mark.parametrize("label", list(SETS))
def test_every_device_is_drawn_once(monkeypatch, label):
    p = SETS[label]
    c = circuits.make(p)
    drawn = []
    real = Drawer.device

    def record(self, name, pcell, params, x, y):
        drawn.append(name)
        return real(self, name, pcell, params, x, y)

    monkeypatch.setattr(Drawer, "device", record)
    d = layout.generate(c, p)
    print(label, "drawn", drawn)
    assert Counter(drawn) == Counter(dv.name for dv in c.devices)

    # the flattened cell holds as many devices of each kind, of the circuit's sizes
    top = d.top
    npn = [dv for dv in c.devices if dv.model == "npn13G2"]
    emitters = _merged(d.ly, top, 33, 0)          # EmWind, one strip per emitter
    assert emitters.count() == sum(int(dv.params["Nx"]) for dv in npn)
    bodies = Counter((um(b.bbox().width()), um(b.bbox().height()))
                     for b in _merged(d.ly, top, 128, 0).each())
    wanted = Counter((round(dv.params["w"] * 1e6, 3), round(dv.params["l"] * 1e6, 3))
                     for dv in c.devices if dv.model == "rppd")
    assert bodies == wanted
    mim = [(um(b.bbox().width()), um(b.bbox().height()))
           for b in _merged(d.ly, top, 36, 0).each()]
    cf = c.device("CF")
    assert mim == [(round(cf.params["w"] * 1e6, 3), round(cf.params["l"] * 1e6, 3))]

    # the switch's channels: GatPoly over Activ outside the npn rings
    gates = (_merged(d.ly, top, 5, 0) & _merged(d.ly, top, 1, 0))
    channels = [g for g in gates.each() if um(g.bbox().width()) == 0.13]
    ng = int(c.device("MN").params["ng"]) if p.switch else 0
    assert len(channels) == ng


def test_current_over_the_rails_is_refused(tmp_path, gesteer_cli):
    # two trees of 700 uA draw 1.4 mA, over what a tile rail carries
    with pytest.raises(ParamError, match="over the tile's rail capacity 1.344 mA") as refusal:
        CellParams("ef", itail=700e-6)
    print("refused:", refusal.value)
    assert "itail of ef is at most 672 uA" in str(refusal.value)

    done = gesteer_cli(["cell", "ef", "--itail", "700u", "--out", str(tmp_path)], tmp_path)
    print("cell ef --itail 700u:", done.returncode, done.stderr.strip())
    assert done.returncode == 2
    assert "at most 672 uA" in done.stderr
    assert not any(tmp_path.rglob("*.gds"))


def test_highest_current_builds(tmp_path):
    files = build_cell(CellParams("ef", itail=672e-6), tmp_path)
    print("built", files["gds"].name)
    ly, top = read_gds(files["gds"])
    assert _width(ly, top) / T.SITE_W == pytest.approx(round(_width(ly, top) / T.SITE_W))
