"""Layouts on the tile (doc/template.md) and their LEF."""
import re

import klayout.db as db
import pytest

from gesteer import template as T
from gesteer.build import build_cell
from gesteer.params import CellParams

CELLS = {"gs_bias": CellParams("bias"), "gs_buf_1": CellParams("buf"),
         "gs_fill_1": CellParams("fill", sites=1), "gs_fill_2": CellParams("fill", sites=2)}


# real GDS from the kit's device PCells, about a second a cell; the kit's DRC and LVS of
# these cells run in signoff (make test)
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    return root, {name: build_cell(p, root) for name, p in CELLS.items()}


def _layout(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def _shapes(ly, cell, ln, dt):
    li = ly.find_layer(ln, dt)
    return [] if li is None else list(cell.shapes(li).each())


def _um(v):
    return round(v / 1000.0, 3)


def test_tile_numbers_on_their_grids():
    assert T.H == pytest.approx(36 * 0.42)
    assert T.VB_Y == pytest.approx(18 * 0.42)
    assert T.SITE_W == pytest.approx(0.48)
    for k in range(40):
        assert round(T.track_x(k) / 0.005, 6) == int(round(T.track_x(k) / 0.005))
    assert T.width_for(0.48) == pytest.approx(0.48)
    assert T.width_for(0.481) == pytest.approx(0.96)


@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_whole_sites(built, name):
    _, files = built
    ly, top = _layout(files[name]["gds"])
    assert top.name == name
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert (b.left, b.bottom) == (0, 0)
    assert _um(b.top) == pytest.approx(T.H)
    sites = _um(b.right) / T.SITE_W
    assert sites == pytest.approx(round(sites)) and round(sites) > 0


@pytest.mark.parametrize("name", CELLS)
def test_rails_and_vb_span_the_cell(built, name):
    _, files = built
    ly, top = _layout(files[name]["gds"])
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    labels = {}
    for ln in (8, 10, 30):
        for s in _shapes(ly, top, ln, 25):
            labels[s.text.string] = (ln, s.text.x, s.text.y)
    pins = {(ln, s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
            for ln in (8, 10, 30) for s in _shapes(ly, top, ln, 2)}
    half = round(T.RAIL_IN * 1000)
    assert (8, 0, -half, b.right, half) in pins                         # VEE
    assert (8, 0, b.top - half, b.right, b.top + half) in pins          # VCC
    vb = round(T.VB_Y * 1000), round(T.VB_W * 500)
    assert (30, 0, vb[0] - vb[1], b.right, vb[0] + vb[1]) in pins       # VB
    assert labels["VEE"][0] == 8 and labels["VCC"][0] == 8 and labels["VB"][0] == 30


def _labelled_pins(ly, top):
    """The cell's own pins: pin-purpose shapes that carry a label on the metal's text layer
    (the kit's device PCells leave unlabelled terminal marks on the pin purposes too)."""
    pins = {}
    for ln in (8, 10, 30):
        texts = _shapes(ly, top, ln, 25)
        for s in _shapes(ly, top, ln, 2):
            b = s.bbox()
            hits = [t.text.string for t in texts if b.contains(t.text.x, t.text.y)]
            assert len(hits) <= 1, f"two labels on one pin shape: {hits}"
            if hits:
                pins.setdefault(hits[0], []).append((ln, b))
    return pins


def test_buf_signal_pins_on_tracks_p_left_of_n(built):
    _, files = built
    ly, top = _layout(files["gs_buf_1"]["gds"])
    x = {}
    for name, shapes in _labelled_pins(ly, top).items():
        for ln, b in shapes:
            if ln != 10:
                continue
            assert b.width() == round(T.PIN_W * 1000)
            x_um = _um(b.center().x)
            k = x_um / T.M2_PITCH - 0.5
            assert k == pytest.approx(round(k)), f"pin {name} at x={x_um} is off the Metal2 tracks"
            x[name] = x_um
    assert set(x) == {"A_P", "A_N", "Y_P", "Y_N", "EN"}
    assert x["A_N"] - x["A_P"] == pytest.approx(T.M2_PITCH)
    assert x["Y_N"] - x["Y_P"] == pytest.approx(T.M2_PITCH)


def _lef_macro(text):
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    rect = r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;"
    pins = {}
    for m in re.finditer(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        pins[m.group(1)] = [tuple(float(v) for v in r.groups())
                            for r in re.finditer(rect, m.group(2))]
    return (float(size.group(1)), float(size.group(2))), pins


def _region(rects_um):
    r = db.Region()
    for x0, y0, x1, y1 in rects_um:
        r.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


@pytest.mark.parametrize("name", CELLS)
def test_lef_size_site_and_pins_equal_the_gds(built, name):
    _, files = built
    text = files[name]["lef"].read_text()
    assert "SITE gesteer_cml ;" in text
    (w, h), pins = _lef_macro(text)
    ly, top = _layout(files[name]["gds"])
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert (w, h) == (_um(b.right), _um(b.top))
    drawn = _labelled_pins(ly, top)
    assert set(pins) == set(drawn)
    for p in pins:
        # each labelled pin shape lies inside the LEF PIN (which may add touching marks)
        lef_pin = _region(pins[p])
        for _, bb in drawn[p]:
            assert (db.Region(bb) - lef_pin).is_empty(), p


def test_same_parameters_give_identical_views(tmp_path, built):
    root, files = built
    again = build_cell(CELLS["gs_buf_1"], tmp_path)
    for view in ("gds", "cdl", "lef", "verilog"):
        assert again[view].read_bytes() == files["gs_buf_1"][view].read_bytes(), view


def test_load_that_does_not_fit_writes_nothing(tmp_path):
    # swing 0.5 V at 20 uA wants a 25 kohm load: refused before a file is written
    with pytest.raises(ValueError):
        build_cell(CellParams("buf", itail=20e-6, swing=0.5), tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("sites", [1, 2, 8])
def test_fill_is_its_sites_wide_and_ties_the_substrate(tmp_path, sites):
    files = build_cell(CellParams("fill", sites=sites), tmp_path)
    ly, top = _layout(files["gds"])
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert _um(b.right) == pytest.approx(sites * T.SITE_W)
    conts = [s.bbox() for s in _shapes(ly, top, 6, 0)]
    assert conts, "no substrate contact"
    # contacts never overlap (a one-site filler has a single column of them)
    r = db.Region()
    for c in conts:
        r.insert(c)
    assert r.merged().count() == len(conts)
    assert all(c.width() == 160 and c.height() == 160 for c in conts)


# The degeneration V(Re) / itail (V(Re) is 0.2 V, or 0.23 V without the switch) must be at
# least the kit's 0.5 um of rppd (Rppd.e), which is 400 ohm. The generator therefore draws a
# tree up to 500 uA (575 uA without the switch) and refuses more before writing a file. The
# parameters allow up to 1.2 mA per emitter, which would need a wider degeneration resistor.

@pytest.mark.parametrize("itail,switch", [(500e-6, True), (575e-6, False)])
def test_degeneration_at_the_kit_minimum(itail, switch):
    from gesteer import circuits
    c = circuits.make(CellParams("buf", itail=itail, swing=0.5, switch=switch))
    assert min(dv.params["l"] for dv in c.devices if dv.role == "degeneration") >= 0.5e-6


@pytest.mark.parametrize("itail,switch", [(505e-6, True), (580e-6, False)])
def test_degeneration_under_the_kit_minimum_writes_nothing(tmp_path, itail, switch):
    with pytest.raises(ValueError, match="Rppd.e"):
        build_cell(CellParams("buf", itail=itail, swing=0.5, switch=switch), tmp_path)
    assert not any(tmp_path.rglob("*"))


# --- the supply filter: Rf in the load band, Cf's MIM over the cell ----------------------

def _boxes_um(ly, top, ln, dt):
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    r = db.Region(top.begin_shapes_rec(li)).merged()
    return [tuple(_um(v) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
            for p in r.each()]


def _width(ly, top):
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    return _um(b.right)


def test_buf_mim_is_cf_and_keeps_the_edges(built):
    from gesteer import circuits
    _, files = built
    ly, top = _layout(files["gs_buf_1"]["gds"])
    w = _width(ly, top)
    cf = circuits.make(CELLS["gs_buf_1"]).device("CF")
    (mim,) = _boxes_um(ly, top, 36, 0)
    assert mim[1] == pytest.approx(T.MIM_EDGE) and mim[3] == pytest.approx(T.H - T.MIM_EDGE)
    assert mim[0] >= T.MIM_EDGE - 1e-9 and mim[2] <= w - T.MIM_EDGE + 1e-9
    assert mim[2] - mim[0] == pytest.approx(cf.params["w"] * 1e6)
    assert mim[3] - mim[1] == pytest.approx(cf.params["l"] * 1e6)

    # Metal5 and TopMetal1 kept inside the edges for the neighbours' plates
    for ln, edge in ((67, T.M5_EDGE), (126, T.TM1_EDGE)):
        boxes = _boxes_um(ly, top, ln, 0)
        assert boxes, ln
        for x0, y0, x1, y1 in boxes:
            assert min(x0, y0, w - x1, T.H - y1) >= edge - 1e-9, (ln, (x0, y0, x1, y1))


def test_buf_metal3_keeps_a_pitch_from_vb(built):
    _, files = built
    ly, top = _layout(files["gs_buf_1"]["gds"])
    w = _width(ly, top)
    lo, hi = T.VB_Y - T.VB_W / 2, T.VB_Y + T.VB_W / 2
    others = [b for b in _boxes_um(ly, top, 30, 0) if b != (0.0, round(lo, 3), w, round(hi, 3))]
    assert len(others) == 3                    # two VEE stacks and the island stack
    for b in others:
        assert b[1] >= hi + T.ROW_PITCH - 1e-9 or b[3] <= lo - T.ROW_PITCH + 1e-9, b


def test_buf_1_is_drawn_wider_and_says_so(tmp_path, capsys):
    files = build_cell(CellParams("buf"), tmp_path)
    out = capsys.readouterr().out
    ly, top = _layout(files["gds"])
    assert _width(ly, top) == pytest.approx(36.0)
    assert "gs_buf_1: drawn 36.00 um wide" in out and "its devices need 30.24 um" in out, out


# Where the widths cross, with the generator as it is: at swing 0.26 the devices need 32.64 um
# up to 37 uA and 30.24 um from 38 uA (one degeneration segment instead of three), against
# 31.20 um for the MIM. At swing 0.25 Cf outgrows the devices' 30.24 um from 84 uA.
@pytest.mark.parametrize("itail,swing,width,devices", [
    (37e-6, 0.26, 32.64, None), (38e-6, 0.26, 31.20, 30.24),
    (83e-6, 0.25, 30.24, None), (84e-6, 0.25, 30.72, 30.24)])
def test_width_where_cf_stops_fitting(tmp_path, capsys, itail, swing, width, devices):
    files = build_cell(CellParams("buf", itail=itail, swing=swing), tmp_path)
    out = capsys.readouterr().out
    ly, top = _layout(files["gds"])
    assert _width(ly, top) == pytest.approx(width)
    if devices is None:
        assert "drawn" not in out, out
    else:
        assert f"drawn {width:.2f} um wide" in out and f"devices need {devices:.2f} um" in out, out


def test_width_for_mim_just_past_a_site():
    from gesteer.layout import supply_filter as F
    # 26.55 um of MIM needs exactly 30.24 um (63 sites); 5 nm more takes a site more
    assert F.width_for_mim(26.55) == pytest.approx(30.24)
    assert F.width_for_mim(26.555) == pytest.approx(30.72)


def test_mim_that_does_not_fit_is_refused():
    from gesteer import circuits
    from gesteer.layout import supply_filter as F
    from gesteer.layout.draw import Drawer
    cf = circuits.make(CellParams("buf")).device("CF")
    w = cf.params["w"] * 1e6
    with pytest.raises(ValueError, match="does not fit a cell"):
        F.draw_cf(Drawer("t"), cf, F.width_for_mim(w) - T.SITE_W)
    # a MIM of another height than the tile's
    import dataclasses
    short = dataclasses.replace(cf, params=dict(cf.params, l=(T.MIM_L - 0.005) * 1e-6))
    with pytest.raises(ValueError, match="not the tile's 13.32 um"):
        F.draw_cf(Drawer("t"), short, F.width_for_mim(w))


def test_rf_just_under_the_kit_minimum_is_drawn_wider(tmp_path):
    # At 126 uA Rf = 397 ohm would be under 0.5 um of 0.5 um rppd (Rppd.e): it is drawn
    # 0.505 um wide and 0.5 um long. The kit DRC of this cell runs outside pytest.
    from gesteer import circuits
    p = CellParams("buf", itail=126e-6)
    rf = circuits.make(p).device("RF")
    assert (rf.params["w"], rf.params["l"]) == pytest.approx((0.505e-6, 0.5e-6))
    files = build_cell(p, tmp_path)
    ly, top = _layout(files["gds"])
    bodies = [(round(b[2] - b[0], 3), round(b[3] - b[1], 3)) for b in _boxes_um(ly, top, 128, 0)]
    assert (0.505, 0.5) in bodies, bodies
