"""Layouts on the tile (doc/template.md) and their LEF."""
import re

import klayout.db as db
import pytest

from conftest import read_gds, um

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


def _shapes(ly, cell, ln, dt):
    li = ly.find_layer(ln, dt)
    return [] if li is None else list(cell.shapes(li).each())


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
    ly, top = read_gds(files[name]["gds"])
    assert top.name == name
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert (b.left, b.bottom) == (0, 0)
    assert um(b.top) == pytest.approx(T.H)
    sites = um(b.right) / T.SITE_W
    assert sites == pytest.approx(round(sites)) and round(sites) > 0


@pytest.mark.parametrize("name", CELLS)
def test_rails_and_vb_span_the_cell(built, name):
    _, files = built
    ly, top = read_gds(files[name]["gds"])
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
    ly, top = read_gds(files["gs_buf_1"]["gds"])
    x = {}
    for name, shapes in _labelled_pins(ly, top).items():
        for ln, b in shapes:
            if ln != 10:
                continue
            assert b.width() == round(T.PIN_W * 1000)
            x_um = um(b.center().x)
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
    ly, top = read_gds(files[name]["gds"])
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert (w, h) == (um(b.right), um(b.top))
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
    # 0.3 V at 100 uA wants 3 kohm of rsil, 33 segments: refused before a file is written
    with pytest.raises(ValueError, match="33 segments"):
        build_cell(CellParams("buf", itail=100e-6, swing=0.3, load="rsil"), tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("sites", [1, 2, 8])
def test_fill_is_its_sites_wide_and_ties_the_substrate(tmp_path, sites):
    files = build_cell(CellParams("fill", sites=sites), tmp_path)
    ly, top = read_gds(files["gds"])
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    assert um(b.right) == pytest.approx(sites * T.SITE_W)
    conts = [s.bbox() for s in _shapes(ly, top, 6, 0)]
    assert conts, "no substrate contact"
    # contacts never overlap (a one-site filler has a single column of them)
    r = db.Region()
    for c in conts:
        r.insert(c)
    assert r.merged().count() == len(conts)
    assert all(c.width() == 160 and c.height() == 160 for c in conts)


# The degeneration V(Re) / itail (0.2 V, or 0.23 V without the switch) was refused above
# 500 uA (575 uA without the switch), where 0.5 um wide rppd falls under the kit's 0.5 um
# (Rppd.e). It is now drawn wider, so every segment keeps 0.5 um of body, and at least as
# wide as its current needs.

@pytest.mark.parametrize("itail,switch", [(500e-6, True), (505e-6, True), (575e-6, False),
                                          (580e-6, False), (1.2e-3, True)])
def test_degeneration_keeps_the_kit_minimum(itail, switch):
    from gesteer import circuits, design
    c = circuits.make(CellParams("buf", itail=itail, swing=0.5, switch=switch))
    segments = [dv for dv in c.devices if dv.role == "degeneration"]
    print(itail, [(dv.params["w"], dv.params["l"]) for dv in segments])
    for dv in segments:
        assert dv.params["l"] >= 0.5e-6 - 1e-12
        assert design.res_current_limit("rppd", dv.params["w"] * 1e6) >= itail


def test_degeneration_past_the_old_limit_builds(tmp_path):
    # 505 uA with the switch: 396 ohm, 0.64 um wide (two contacts' width) and 0.705 um long
    files = build_cell(CellParams("buf", itail=505e-6, swing=0.5), tmp_path)
    ly, top = read_gds(files["gds"])
    bodies = [(round(b[2] - b[0], 3), round(b[3] - b[1], 3)) for b in _boxes_um(ly, top, 128, 0)]
    assert (0.64, 0.705) in bodies, bodies
    assert all(l >= 0.5 for _, l in bodies), bodies


# --- the supply filter: Rf in the load band, Cf's MIM over the cell ----------------------

def _boxes_um(ly, top, ln, dt):
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    r = db.Region(top.begin_shapes_rec(li)).merged()
    return [tuple(um(v) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
            for p in r.each()]


def _width(ly, top):
    (b,) = [s.bbox() for s in _shapes(ly, top, 189, 4)]
    return um(b.right)


def test_buf_mim_is_cf_and_keeps_the_edges(built):
    from gesteer import circuits
    _, files = built
    ly, top = read_gds(files["gs_buf_1"]["gds"])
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
    ly, top = read_gds(files["gs_buf_1"]["gds"])
    w = _width(ly, top)
    lo, hi = T.VB_Y - T.VB_W / 2, T.VB_Y + T.VB_W / 2
    others = [b for b in _boxes_um(ly, top, 30, 0) if b != (0.0, round(lo, 3), w, round(hi, 3))]
    assert len(others) == 3                    # two VEE stacks and the island stack
    for b in others:
        assert b[1] >= hi + T.ROW_PITCH - 1e-9 or b[3] <= lo - T.ROW_PITCH + 1e-9, b


def test_buf_1_is_drawn_wider_and_says_so(tmp_path, capsys):
    files = build_cell(CellParams("buf"), tmp_path)
    out = capsys.readouterr().out
    ly, top = read_gds(files["gds"])
    assert _width(ly, top) == pytest.approx(36.0)
    assert "gs_buf_1: drawn 36.00 um wide" in out and "its devices need 30.24 um" in out, out


# Where the widths cross, with the generator as it is: at swing 0.26 the devices need 32.64 um
# up to 99 uA and 30.24 um from 100 uA (one degeneration segment instead of three), against
# 31.68 um for the MIM. At swing 0.25 the switch's second finger takes the devices from
# 30.24 um to 31.20 um at 164 uA, as wide as the MIM there, and Cf outgrows them at 175 uA.
@pytest.mark.parametrize("itail,swing,width,devices", [
    (99e-6, 0.26, 32.64, None), (100e-6, 0.26, 31.68, 30.24),
    (163e-6, 0.25, 31.20, 30.24), (164e-6, 0.25, 31.20, None), (175e-6, 0.25, 31.68, 31.20)])
def test_width_where_cf_stops_fitting(tmp_path, capsys, itail, swing, width, devices):
    files = build_cell(CellParams("buf", itail=itail, swing=swing), tmp_path)
    out = capsys.readouterr().out
    ly, top = read_gds(files["gds"])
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
        F.draw_cf(Drawer("t"), [cf], F.width_for_mim(w) - T.SITE_W)
    # a MIM of another height than the tile's
    import dataclasses
    short = dataclasses.replace(cf, params=dict(cf.params, l=(T.MIM_L - 0.005) * 1e-6))
    with pytest.raises(ValueError, match="not the tile's 13.32 um"):
        F.draw_cf(Drawer("t"), [short], F.width_for_mim(w))


def test_rf_just_under_the_kit_minimum_is_drawn_wider(tmp_path):
    # At 126 uA Rf = 397 ohm would be under 0.5 um of 0.5 um rppd (Rppd.e): it is drawn
    # 0.505 um wide and 0.5 um long. The kit DRC of this cell runs outside pytest.
    from gesteer import circuits
    p = CellParams("buf", itail=126e-6)
    rf = circuits.make(p).device("RF")
    assert (rf.params["w"], rf.params["l"]) == pytest.approx((0.505e-6, 0.5e-6))
    files = build_cell(p, tmp_path)
    ly, top = read_gds(files["gds"])
    bodies = [(round(b[2] - b[0], 3), round(b[3] - b[1], 3)) for b in _boxes_um(ly, top, 128, 0)]
    assert (0.505, 0.5) in bodies, bodies


# --- sizes across the ranges: nx, wide resistors, switch fingers, rsil loads --------------

RANGE_CELLS = {
    "nx 2": CellParams("buf", nx=2),
    "nx 10": CellParams("buf", nx=10),
    "fingers": CellParams("buf", itail=164e-6),
    "600 uA": CellParams("buf", itail=600e-6),
    "rppd 1 mA": CellParams("buf", itail=1e-3, swing=0.5),
    "rsil 1 mA": CellParams("buf", itail=1e-3, swing=0.2, load="rsil"),
    "20 uA": CellParams("buf", itail=20e-6, swing=0.2),
}


@pytest.fixture(scope="module")
def range_built(tmp_path_factory):
    root = tmp_path_factory.mktemp("range")
    out = {}
    for label, p in RANGE_CELLS.items():
        print("building", label, p.name)
        out[label] = build_cell(p, root)
    return out


def _npn_pads(ly, top):
    """The npn13G2 emitter pads (Metal2.pin marks the PCells leave), left to right."""
    li = ly.find_layer(10, 2)
    texts = {(t.text.x, t.text.y) for t in _shapes(ly, top, 10, 25)}
    pads = [s.bbox() for s in top.shapes(li).each()
            if not any(s.bbox().contains(x, y) for x, y in texts)]
    return sorted(pads, key=lambda b: b.left)


def _joined(m1, box):
    """The merged Metal1 polygons that reach into box."""
    return m1.interacting(db.Region(box))


@pytest.mark.parametrize("label,nx", [("nx 2", 2), ("nx 10", 10), ("600 uA", 1)])
def test_every_emitter_strip_is_joined(range_built, label, nx):
    ly, top = read_gds(range_built[label]["gds"])
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(8, 0))).merged()
    pads = _npn_pads(ly, top)
    assert len(pads) == 4, pads                        # QL, QR, QD, QT
    strip_w = round(1.85 * 1000) * (nx - 1) + 1490     # the PCell's pad: 1.49 um at Nx = 1
    assert all(p.width() == strip_w for p in pads), [p.width() for p in pads]

    # one Metal1 net over each pad's emitter strips, QL and QR on the same one
    nets = [_joined(m1, p) for p in pads]
    assert all(n.count() == 1 for n in nets), [n.count() for n in nets]
    assert (nets[0] ^ nets[1]).is_empty()
    strips = db.Region(top.begin_shapes_rec(ly.find_layer(8, 0))) & db.Region(pads[0])
    assert (strips - nets[0]).is_empty()


@pytest.mark.parametrize("label", list(RANGE_CELLS))
def test_range_cell_pins_on_tracks(range_built, label):
    ly, top = read_gds(range_built[label]["gds"])
    x = {}
    for name, shapes in _labelled_pins(ly, top).items():
        for ln, b in shapes:
            if ln == 10:
                k = um(b.center().x) / T.M2_PITCH - 0.5
                assert k == pytest.approx(round(k)), f"{label}: pin {name} off the Metal2 tracks"
                assert b.width() == round(T.PIN_W * 1000)
                x[name] = um(b.center().x)
    assert set(x) == {"A_P", "A_N", "Y_P", "Y_N", "EN"}
    assert x["A_N"] - x["A_P"] == pytest.approx(T.M2_PITCH)
    assert x["Y_N"] - x["Y_P"] == pytest.approx(T.M2_PITCH)
    (w, _), pins = _lef_macro(range_built[label]["lef"].read_text())
    assert w == pytest.approx(_width(ly, top)) and set(pins) == set(_labelled_pins(ly, top))


def test_cell_grows_with_nx():
    from gesteer import circuits, layout
    widths = []
    for nx in (1, 2, 10):
        p = CellParams("buf", nx=nx)
        d = layout.generate(circuits.make(p), p)
        widths.append(um(d.top.bbox().width()))
        print("nx", nx, "width", widths[-1], d.note)
    assert widths[0] < widths[1] < widths[2]


def test_switch_with_fingers(range_built):
    # 164 uA wants 3.28 um of switch, more than one finger below the 2.075 um degeneration
    # holds (3.275 um): two fingers of 1.64 um
    from gesteer import circuits
    mn = circuits.make(RANGE_CELLS["fingers"]).device("MN")
    assert (mn.params["ng"], mn.params["w"]) == (2, pytest.approx(3.28e-6))
    # two channels (GatPoly over Activ) of the switch's length beside the keeper's, their
    # gates one poly net
    ly, top = read_gds(range_built["fingers"]["gds"])
    act = db.Region(top.begin_shapes_rec(ly.find_layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(ly.find_layer(5, 0))).merged()
    channels = db.Region([p for p in (act & poly).merged().each() if p.bbox().width() == 130])
    assert channels.count() == 2
    assert poly.interacting(channels).count() == 1
    # 163 uA still fits one finger of 3.26 um
    one = circuits.make(CellParams("buf", itail=163e-6)).device("MN")
    assert (one.params["ng"], one.params["w"]) == (1, pytest.approx(3.26e-6))


@pytest.mark.parametrize("itail,nx", [(164e-6, 1), (300e-6, 1), (1.2e-3, 1), (1.201e-3, 2),
                                     (1.344e-3, 2)])
def test_switch_keeps_its_width_per_drive_unit(itail, nx):
    from gesteer import circuits
    mn = circuits.make(CellParams("buf", nx=nx, itail=itail, swing=0.5)).device("MN")
    assert mn.params["w"] == pytest.approx(2e-6 * itail / 100e-6, abs=mn.params["ng"] * 5e-9)
    assert mn.params["w"] >= 2e-6 * itail / 100e-6 - 1e-12


def test_switch_fingers_at_their_bound():
    from gesteer import design
    # one finger up to head - 2.24 um, that is re_l + 1.2 um; 5 nm more takes two
    assert design.switch_fingers(3.2, 2.0) == (1, 3.2)
    assert design.switch_fingers(3.205, 2.0) == (2, pytest.approx(1.605))
    # fingers of at most re_l + 1.76 um, split exactly where the grid allows
    assert design.switch_fingers(24.0, 0.575) == (12, 2.0)
    ng, finger = design.switch_fingers(24.02, 0.575)
    assert finger <= 0.575 + 1.76 and ng * finger >= 24.02 - 1e-9


def test_rsil_load_near_one_milliamp(range_built):
    # 200 ohm of rsil carrying 1 mA: four contacts' width (1.32 um) in six segments
    from gesteer import circuits, design
    c = circuits.make(RANGE_CELLS["rsil 1 mA"])
    loads = [dv for dv in c.devices if dv.role == "load"]
    assert {dv.model for dv in loads} == {"rsil"} and len(loads) == 12
    for dv in loads:
        assert dv.params["w"] == pytest.approx(1.32e-6)
        assert dv.params["l"] <= design.RES_CHAIN_SEG_L["rsil"] * 1e-6
        assert design.res_current_limit("rsil", dv.params["w"] * 1e6) >= 1e-3
    ohm = sum(design.SHEET["rsil"] * dv.params["l"] / dv.params["w"]
              + 2 * design.HEAD["rsil"] / (dv.params["w"] * 1e6) for dv in loads[:6])
    assert ohm == pytest.approx(200, rel=0.01)
    ly, top = read_gds(range_built["rsil 1 mA"]["gds"])
    assert len(_boxes_um(ly, top, 128, 0)) == 12 + 1 + 1     # loads, Rf, the degeneration


def test_rppd_load_at_high_current_is_wide():
    from gesteer import circuits, design
    c = circuits.make(RANGE_CELLS["rppd 1 mA"])
    for dv in c.devices:
        if dv.model in ("rppd", "rsil"):
            current = 1e-3
            assert design.res_current_limit(dv.model, dv.params["w"] * 1e6) >= current, dv.name
            assert dv.params["l"] >= 0.5e-6 - 1e-12, dv.name


@pytest.mark.parametrize("current,width", [(300e-6, 0.5), (301e-6, 0.64), (600e-6, 0.64),
                                           (601e-6, 0.98), (1.2e-3, 1.32), (1.201e-3, 1.66)])
def test_width_for_a_current(current, width):
    from gesteer import design
    assert design.current_width("rsil", current) == pytest.approx(width)
    assert design.current_width("rppd", current) == pytest.approx(width)
    assert design.res_current_limit("rsil", width) >= current
    assert design.res_current_limit("rsil", round(width - 0.005, 3)) < current or width == 0.5


def test_current_limit_takes_the_lesser(monkeypatch):
    from gesteer import design
    # contacts bind at the kit's numbers; a body limit under them binds instead
    assert design.res_current_limit("rppd", 0.5) == pytest.approx(0.3e-3)
    monkeypatch.setitem(design.BODY_MA_PER_UM, "rppd", 0.2)
    assert design.res_current_limit("rppd", 0.5) == pytest.approx(0.1e-3)
    assert design.current_width("rppd", 0.2e-3) == pytest.approx(1.0)


def test_load_past_its_segments_is_refused(tmp_path):
    # rsil at 300 uA, 0.5 um wide: twelve segments of at most 5.3 um (92.2 ohm each, the
    # length on the 5 nm grid) hold 332 mV; 333 mV is refused before a file is written
    from gesteer import circuits, layout
    p = CellParams("buf", itail=300e-6, swing=0.332, load="rsil")
    c = circuits.make(p)
    assert len([dv for dv in c.devices if dv.role == "load"]) == 24
    layout.generate(c, p)
    with pytest.raises(ValueError, match=r"swing 333 mV: .* 13 segments .* at most 332 mV"):
        build_cell(CellParams("buf", itail=300e-6, swing=0.333, load="rsil"), tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_load_too_long_for_any_swing_says_so():
    from gesteer import circuits
    with pytest.raises(ValueError, match="no swing from 200 mV fits"):
        circuits.make(CellParams("buf", itail=100e-6, swing=0.2, load="rsil"))


def test_loads_beyond_the_pair_need_a_low_degeneration(tmp_path, monkeypatch):
    # At 0.3 V, 27 uA takes four 0.5 um segments, which fit over the pair. 26 uA takes five,
    # which reach past QR. With degeneration segments of up to 10 um (the limit before
    # design.RE_MAX_SEG_L kept them under the Y_P wire) its column rises into the wire's way.
    # The refusal names the swing that keeps four segments at 26 uA, which builds.
    from gesteer import circuits, design, layout
    p = CellParams("buf", itail=26e-6)
    layout.generate(circuits.make(p), p)
    monkeypatch.setattr(design, "RE_MAX_SEG_L", 10.0)
    for p in (CellParams("buf", itail=27e-6), CellParams("buf", itail=26e-6, swing=0.295)):
        layout.generate(circuits.make(p), p)
    with pytest.raises(ValueError, match=r"^itail 26 uA, swing 300 mV: .*degeneration's "
                                         r"column.* swing can be at most 295 mV$"):
        build_cell(CellParams("buf", itail=26e-6), tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_npn_terminal_reader_refuses_a_garbled_device():
    from gesteer.layout.draw import Drawer, _terminals
    d = Drawer("t")
    cell = d.ly.create_cell("npn13G2", "SG13_dev", {"Nx": 3, "le": "0.9u", "we": "0.07u"})
    t = _terminals(d.ly, cell, "npn13G2", {"Nx": 3})
    assert [k for k in t if k[:1] == "E" and k[1:].isdigit()] == ["E0", "E1", "E2"]
    assert t["B"].cy < t["E1"].cy < t["C"].cy
    assert t["EM2"].x0 <= t["E0"].x0 and t["E2"].x1 <= t["EM2"].x1
    with pytest.raises(RuntimeError, match="5 Metal1 shapes, expected 4"):
        _terminals(d.ly, cell, "npn13G2", {"Nx": 2})


def test_switch_room_in_the_sizing_is_the_drawn_one(monkeypatch):
    # design.switch_fingers counts on the head's lower edge at SWITCH_HEAD_Y + the segment's
    # length; the drawing must put it there
    from gesteer import circuits, design, layout
    from gesteer.layout import buf
    seen = []
    for name in ("_switch", "_switch_fingers"):
        real = getattr(buf, name)

        def spy(d, MN, head, x_left, real=real):
            seen.append(head)
            return real(d, MN, head, x_left)
        monkeypatch.setattr(buf, name, spy)
    for itail in (100e-6, 164e-6, 1.2e-3):
        seen.clear()
        p = CellParams("buf", itail=itail, swing=0.5)
        c = circuits.make(p)
        layout.generate(c, p)
        re_l = c.device("RE").params["l"] * 1e6
        assert seen[0].y0 == pytest.approx(design.SWITCH_HEAD_Y + re_l), itail


def test_fingers_that_do_not_fit_are_refused():
    from gesteer import circuits
    from gesteer.layout import buf
    from gesteer.layout.draw import Box, Drawer
    mn = circuits.make(CellParams("buf", itail=164e-6)).device("MN")
    # two fingers of 1.64 um need the head's lower edge at 1.64 + 1.68 = 3.32 um at least
    with pytest.raises(ValueError, match="do not fit below the degeneration's head"):
        buf._switch_fingers(Drawer("t"), mn, Box(10.0, 3.315, 10.46, 3.615), 10.7)
    width, foot = buf._switch_fingers(Drawer("t"), mn, Box(10.0, 3.32, 10.46, 3.62), 10.7)
    assert foot is None and width > 10.7


@pytest.mark.parametrize("switch", ["on", "off"])
def test_currents_across_the_range_draw(switch):
    # a coarse sweep; every whole uA is swept outside pytest (see the range notes in
    # doc/template.md)
    from gesteer import circuits, layout
    for ua in range(164, 1201, 73):
        p = CellParams.checked(type="buf", itail=f"{ua}u", swing=0.3, switch=switch)
        layout.generate(circuits.make(p), p)


@pytest.mark.parametrize("itail", [163e-6, 164e-6, 600e-6, 1200e-6])
def test_every_metal1_piece_keeps_the_minimum_area(itail, tmp_path):
    # The finger switch's gate pad once fell to 0.075 um2 at 1.2 mA, where EN's track
    # comes close (M1.d in the kit DRC).
    files = build_cell(CellParams.checked(type="buf", itail=itail), tmp_path)
    ly = db.Layout()
    ly.read(str(files["gds"]))
    top = ly.top_cell()
    metal1 = db.Region(top.begin_shapes_rec(ly.find_layer(8, 0)))
    metal1.merge()
    smallest = min(p.area() for p in metal1.each()) * ly.dbu ** 2
    print(f"{itail * 1e6:.0f} uA: smallest Metal1 piece {smallest:.4f} um2")
    assert smallest >= 0.09 - 1e-9


# --- the keeper MK beside the tree switch --------------------------------------------------

# cell, parameters and its width (None: not pinned here)
KEEPER_CELLS = {
    "gs_buf_1": (CellParams("buf"), 36.00),
    "gs_mux2_1": (CellParams("mux2"), 49.44),
    "gs_dlat_1": (CellParams("dlat"), 49.44),
    "gs_ef_1": (CellParams("ef"), 68.16),
    "switch in fingers": (CellParams("buf", itail=164e-6), None),
    "under the load band": (CellParams("buf", itail=348e-6, load="rsil"), 41.28),
    "longest, 20 uA": (CellParams("buf", itail=20e-6), 36.96),
    "longest in a tree": (CellParams("mux2", itail=20e-6, swing=0.5), None),
    "widest, 1.344 mA": (CellParams("ef", nx=2, itail=672e-6), None),
    "widest in a tree": (CellParams("mux2", nx=2, itail=1.344e-3, swing=0.5), None),
    "0.155 um wide": (CellParams("buf", itail=101e-6), None),
}


@pytest.fixture(scope="module")
def keeper_drawn():
    from gesteer import circuits, layout
    out = {}
    for label, (p, _) in KEEPER_CELLS.items():
        print("drawing", label, p.name)
        c = circuits.make(p)
        out[label] = (c, layout.generate(c, p))
    return out


def _keeper_nets(d):
    """MK's channel, Activ and the Metal1 pieces on its drain, gate and source, with the
    pieces on the switch's drains and on the VEE rail."""
    def region(ln):
        return db.Region(d.top.begin_shapes_rec(d.ly.find_layer(ln, 0))).merged()
    act, poly, cont, m1 = region(1), region(5), region(6), region(8)
    channels = (act & poly).merged()
    # MN's channels are 0.13 um long, the keeper's much longer
    (channel,) = [p for p in channels.each() if p.bbox().width() > 130]
    mk_act = act.interacting(db.Region(channel))
    mn_act = act.interacting(db.Region([p for p in channels.each() if p.bbox().width() == 130]))
    # a column of contacts at each end of its Activ, one contact on its gate
    sd = sorted((cont & mk_act).each(), key=lambda p: p.bbox().left)
    gate = [p for p in (cont - act).interacting(poly.interacting(db.Region(channel))).each()]
    assert {p.bbox().left for p in sd} == {sd[0].bbox().left, sd[-1].bbox().left}
    assert sd[0].bbox().left < sd[-1].bbox().left and len(gate) == 1, (sd, gate)

    def piece(p):
        return m1.interacting(db.Region(p))
    vee = m1.interacting(db.Region(db.Box(0, -10, round(_width(d.ly, d.top) * 1000), 10)))
    return {"channel": channel.bbox(), "act": mk_act.bbox(), "drain": piece(sd[0]),
            "source": piece(sd[-1]), "gate": piece(gate[0]), "vee": vee,
            "switch": m1.interacting(cont & mn_act)}


@pytest.mark.parametrize("label", list(KEEPER_CELLS))
def test_keeper_is_drawn_at_its_size(keeper_drawn, label):
    c, d = keeper_drawn[label]
    mk = c.device("MK")
    nets = _keeper_nets(d)
    print(label, "MK", mk.params, "channel", nets["channel"])
    assert um(nets["channel"].width()) == pytest.approx(mk.params["l"] * 1e6)
    assert um(nets["channel"].height()) == pytest.approx(mk.params["w"] * 1e6)


@pytest.mark.parametrize("label", list(KEEPER_CELLS))
def test_keeper_gate_and_drain_on_sw_source_on_vee(keeper_drawn, label):
    _, d = keeper_drawn[label]
    nets = _keeper_nets(d)
    assert (nets["drain"] ^ nets["gate"]).is_empty()
    assert (nets["source"] ^ nets["vee"]).is_empty()
    # SW shares Metal1 with some of the switch's strips and never with VEE
    assert not (nets["drain"] & nets["switch"]).is_empty()
    assert (nets["drain"] & nets["vee"]).is_empty()


@pytest.mark.parametrize("label", list(KEEPER_CELLS))
def test_keeper_stands_inside_the_ring_and_rails(keeper_drawn, label):
    from gesteer import tech
    _, width = KEEPER_CELLS[label]
    _, d = keeper_drawn[label]
    drawn_w = _width(d.ly, d.top)
    if width is not None:
        assert drawn_w == pytest.approx(width)
    act = _keeper_nets(d)["act"]
    edge = T.TAP_W + tech.ACT_SPACE
    assert um(act.left) >= edge - 1e-9 and um(act.right) <= drawn_w - edge + 1e-9
    assert um(act.bottom) >= T.RAIL_IN and um(act.top) <= T.H - T.RAIL_IN


def test_keeper_pads_of_an_odd_width_are_contacted(keeper_drawn):
    # The kit's PCell draws no contacts at 0.155 um, so the layout adds them in its pads.
    c, d = keeper_drawn["0.155 um wide"]
    assert c.device("MK").params["w"] == pytest.approx(0.155e-6)
    nets = _keeper_nets(d)
    assert not nets["drain"].is_empty() and not nets["source"].is_empty()


def test_keeper_without_room_is_refused():
    from gesteer import circuits
    from gesteer.layout import keeper
    from gesteer.layout.draw import Box, Drawer
    c = circuits.make(CellParams("ef"))
    d = Drawer("t")
    d.rect("Metal1", 0, 9.6, 40, 14)
    with pytest.raises(ValueError, match=r"^MK: no room for the keeper of [\d.]+ x [\d.]+ um"):
        keeper.over_wire(d, c, Box(1.0, 8.5, 20.0, 9.0), Box(10.0, 7.0, 10.46, 9.0), 7.49, 30.0)
