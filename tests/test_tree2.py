"""Layouts of the two-level trees, gs_mux2 and gs_dlat."""
from collections import Counter

import klayout.db as db
import pytest

from conftest import read_gds, um

from gesteer import template as T
from gesteer.build import build_cell
from gesteer.params import CellParams

CELLS = {
    "gs_mux2_1": CellParams("mux2"),
    "gs_dlat_1": CellParams("dlat"),
    "gs_mux2_1_x2": CellParams("mux2", nx=2),
    "gs_dlat_2": CellParams("dlat", itail=200e-6),
    "gs_mux2_0p5": CellParams("mux2", itail=50e-6),
    "gs_dlat_1_s400": CellParams("dlat", swing=0.4),
    "gs_mux2_1_nosw": CellParams("mux2", switch=False),
}

PAIRS = {"mux2": [("A_P", "A_N"), ("B_P", "B_N"), ("S_P", "S_N"), ("Y_P", "Y_N")],
         "dlat": [("D_P", "D_N"), ("CK_P", "CK_N"), ("Q_P", "Q_N")]}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("tree2")
    out = {}
    for name, p in CELLS.items():
        assert p.name == name
        print("building", name)
        out[name] = build_cell(p, root)
    return out


def _pins(ly, top):
    """Labelled pin shapes by name: (layer, box)."""
    pins = {}
    for ln in (8, 10, 30):
        pin_li, text_li = ly.find_layer(ln, 2), ly.find_layer(ln, 25)
        if pin_li is None or text_li is None:
            continue
        texts = [s.text for s in top.shapes(text_li).each() if s.is_text()]
        for s in top.shapes(pin_li).each():
            b = s.bbox()
            hits = [t.string for t in texts if b.contains(t.x, t.y)]
            assert len(hits) <= 1, f"two labels on one pin shape: {hits}"
            if hits:
                pins.setdefault(hits[0], []).append((ln, b))
    return pins


def _width(ly, top):
    (b,) = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()]
    assert (b.left, b.bottom) == (0, 0) and um(b.top) == pytest.approx(T.H)
    return um(b.right)


@pytest.mark.parametrize("name", CELLS)
def test_pins_on_their_tracks_p_left_of_n(built, name):
    p = CELLS[name]
    ly, top = read_gds(built[name]["gds"])
    pins = _pins(ly, top)
    expected = {n for pair in PAIRS[p.type] for n in pair} | {"VB", "VCC", "VEE"}
    if p.switch:
        expected.add("EN")
    assert set(pins) == expected

    # signal pins: one Metal2 shape each, 0.20 um wide, centred on a track
    x = {}
    for pin in expected - {"VB", "VCC", "VEE"}:
        (ln, b), = pins[pin]
        assert ln == 10, pin
        assert b.width() == round(T.PIN_W * 1000), pin
        k = um(b.center().x) / T.M2_PITCH - 0.5
        assert k == pytest.approx(round(k)), f"{name}: {pin} is off the Metal2 tracks"
        x[pin] = um(b.center().x)
    for pos, neg in PAIRS[p.type]:
        assert x[neg] - x[pos] == pytest.approx(T.M2_PITCH), (pos, neg)
    print(name, " ".join(f"{k}={v:.2f}" for k, v in sorted(x.items(), key=lambda kv: kv[1])))

    # rails on Metal1 and VB on its Metal3 track
    assert pins["VEE"][0][0] == 8 and pins["VCC"][0][0] == 8
    (ln, vb), = pins["VB"]
    assert ln == 30 and um(vb.center().y) == pytest.approx(T.VB_Y)


@pytest.mark.parametrize("name", CELLS)
def test_width_is_whole_sites(built, name):
    ly, top = read_gds(built[name]["gds"])
    w = _width(ly, top)
    sites = w / T.SITE_W
    print(name, f"{w:.2f} um, {round(sites)} sites")
    assert sites == pytest.approx(round(sites)) and round(sites) > 0
    lef = built[name]["lef"].read_text()
    assert f"SIZE {w:g} BY {T.H:g}" in lef or f"SIZE {w:.3f} BY {T.H:.3f}" in lef


@pytest.mark.parametrize("name", CELLS)
def test_metal3_keeps_a_pitch_from_vb(built, name):
    ly, top = read_gds(built[name]["gds"])
    w = _width(ly, top)
    lo, hi = T.VB_Y - T.VB_W / 2, T.VB_Y + T.VB_W / 2
    merged = db.Region(top.begin_shapes_rec(ly.find_layer(30, 0))).merged()
    boxes = [tuple(um(v) for v in (q.bbox().left, q.bbox().bottom, q.bbox().right,
                                    q.bbox().top)) for q in merged.each()]
    others = [b for b in boxes if b != (0.0, round(lo, 3), w, round(hi, 3))]
    assert len(others) == 3                    # two VEE stacks and the island stack
    for b in others:
        assert b[1] >= hi + T.ROW_PITCH - 1e-9 or b[3] <= lo - T.ROW_PITCH + 1e-9, b


@pytest.mark.parametrize("name", CELLS)
def test_every_device_is_drawn_once(name, monkeypatch):
    from gesteer import circuits, layout
    from gesteer.layout.draw import Drawer
    p = CELLS[name]
    c = circuits.make(p)

    # record each placed device's name
    drawn = []
    real = Drawer.device

    def spy(self, dev_name, *args, **kwargs):
        drawn.append(dev_name)
        return real(self, dev_name, *args, **kwargs)
    monkeypatch.setattr(Drawer, "device", spy)
    d = layout.generate(c, p)
    print(name, len(drawn), "devices:", " ".join(drawn))
    assert Counter(drawn) == Counter(dv.name for dv in c.devices)

    # count the PCells' own type texts left in the flat cell
    li = d.ly.find_layer(63, 0)
    kinds = Counter(s.text.string.split()[0] for s in d.top.shapes(li).each() if s.is_text())
    models = Counter(dv.model for dv in c.devices)
    assert kinds["npn13G2"] == models["npn13G2"] == 7
    assert kinds["rppd"] == models["rppd"]
    assert kinds["nmos"] == models["sg13_lv_nmos"] == (2 if p.switch else 0)    # MN and MK


def test_hold_pair_has_no_pins_of_its_own(built):
    ly, top = read_gds(built["gs_dlat_1"]["gds"])
    assert not set(_pins(ly, top)) & {"B_P", "B_N", "H_P", "H_N"}


def test_load_that_does_not_fit_is_refused(tmp_path):
    # 0.3 V at 100 uA wants 3 kohm of rsil, 33 segments, over the 12 that a cell holds
    for kind in ("mux2", "dlat"):
        print("refusing", kind, "rsil at 100 uA")
        with pytest.raises(ValueError, match=r"^swing 300 mV: the rsil load .*33 segments"):
            build_cell(CellParams(kind, load="rsil"), tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_degeneration_in_the_way_of_the_loads_is_refused(tmp_path, monkeypatch):
    # At 26 uA the loads take five segments, which reach past the far pair's right device.
    # With degeneration segments of up to 10 um its column would rise into the band's wire.
    from gesteer import design
    monkeypatch.setattr(design, "RE_MAX_SEG_L", 10.0)
    print("refusing mux2 at 26 uA with 10 um degeneration segments")
    with pytest.raises(ValueError, match=r"^itail 26 uA, swing 300 mV: the loads take 5 "
                                         r"segments each.* swing can be at most 295 mV$"):
        build_cell(CellParams("mux2", itail=26e-6), tmp_path)
    assert not any(tmp_path.rglob("*"))
