"""Cf split into several cap_cmim within MIM.g."""
import json
import math
import time
from pathlib import Path

import klayout.db as db
import pytest

from conftest import finished, kit_drc, read_gds, um

from gesteer import cdl, circuits, datasheet, design, fit
from gesteer import template as T
from gesteer import tech
from gesteer.build import build_cell
from gesteer.characterise import energy
from gesteer.params import CellParams

LIMIT = 5625.0 / T.MIM_L               # MIM.g at the tile's MIM height, 422.297 um
WIDEST = 422.295                       # the same on the 5 nm grid

# Cells with a split Cf, drawn once and checked by one run of the kit DRC. The first has the
# smallest Cf over the limit (mux2 x10 at 871 uA and 397 mV has 422.295 um, just under it),
# the second the largest Cf of the parameter ranges.
SPLIT = {
    "just past": (CellParams("buf", nx=8, itail=748e-6, swing=0.495), (211.15, 211.15)),
    "largest": (CellParams("ef", nx=10, itail=672e-6, swing=0.5), (351.775, 351.775, 351.77)),
    "x6 at 26 uA": (CellParams("ef", nx=6, itail=26e-6, swing=0.443), (273.46, 273.46)),
}

# Stack the cells this far apart, beyond every spacing rule of the deck without density, so
# that one run checks each as if alone.
STACK_GAP = 50.0


# ------------------------------------------------------------------ the split

def test_just_under_the_limit_is_one_device():
    assert WIDEST * T.MIM_L <= 5625.0 < (WIDEST + tech.GRID) * T.MIM_L
    assert design.mim_widths(WIDEST, T.MIM_L) == (WIDEST,)
    p = CellParams("mux2", nx=10, itail=871e-6, swing=0.397)
    assert [d.name for d in circuits.make(p).filter_caps()] == ["CF"]


def test_just_past_the_limit_is_two_devices():
    assert design.mim_widths(422.3, T.MIM_L) == (211.15, 211.15)
    assert design.mim_widths(422.305, T.MIM_L) == (211.155, 211.15)
    assert design.mim_widths(2 * WIDEST, T.MIM_L) == (WIDEST, WIDEST)
    assert len(design.mim_widths(2 * WIDEST + tech.GRID, T.MIM_L)) == 3


@pytest.mark.parametrize("label", list(SPLIT))
def test_split_cells_keep_the_total(label):
    p, widths = SPLIT[label]
    f = design.filter_sizes(p, T.MIM_L)
    caps = circuits.make(p).filter_caps()
    print(label, p.name, f"Cf {f.cf * 1e12:.3f} pF, {f.cf_w:g} um as", f.cf_widths)
    assert f.cf_widths == widths
    assert [d.name for d in caps] == [f"CF{k + 1}" for k in range(len(widths))]
    assert all(d.nets == {"PLUS": "VCCI", "MINUS": "VEE"} for d in caps)
    assert round(sum(widths), 3) == f.cf_w
    assert all(w * T.MIM_L <= 5625.0 for w in widths)
    assert len(widths) == math.ceil(f.cf_w / LIMIT)


def test_largest_cf_of_the_ranges():
    # The largest Cf was found by design.filter_sizes over every filtered type, nx, itail in
    # whole uA and swing in whole mV. Its neighbours here are each smaller.
    p, widths = SPLIT["largest"]
    f = design.filter_sizes(p, T.MIM_L)
    assert f.cf_w == pytest.approx(1055.32) and len(widths) == 3
    neighbours = [CellParams("ef", nx=10, itail=671e-6, swing=0.5),
                  CellParams("ef", nx=10, itail=672e-6, swing=0.499),
                  CellParams("ef", nx=9, itail=672e-6, swing=0.5)]
    neighbours += [CellParams(t, nx=10, itail=1344e-6, swing=0.5) for t in ("buf", "mux2", "dlat")]
    for q in neighbours:
        assert design.filter_sizes(q, T.MIM_L).cf_w < f.cf_w, q.name


@pytest.mark.parametrize("width, height, says", [
    (float("nan"), T.MIM_L, "not a number"),
    ("422u", T.MIM_L, "not a number"),
    (None, T.MIM_L, "not a number"),
    (True, T.MIM_L, "not a number"),
    (-10.0, T.MIM_L, "under MIM.a"),
    (0.0, T.MIM_L, "under MIM.a"),
    (1.135, T.MIM_L, "under MIM.a"),
    (422.3001, T.MIM_L, "off the 0.005 um grid"),
    (10.0, float("inf"), "not a number"),
    (10.0, 5000.0, "over MIM.g"),             # 1.125 um at most, under MIM.a's width
    (2.0, 4900.0, "under MIM.a or MIM.f"),    # two devices of 1 um
    (1.14, 1.14, "under MIM.a or MIM.f"),     # 1.2996 um2, under MIM.f
])
def test_garbled_or_impossible_mim_fails(width, height, says):
    with pytest.raises(ValueError, match=says):
        design.mim_widths(width, height)


# ------------------------------------------------------------------ readers of Cf

def test_readers_take_every_device():
    p, widths = SPLIT["x6 at 26 uA"]
    c = circuits.make(p)
    total = design.CMIM_DENSITY * sum(widths) * T.MIM_L * 1e-12
    text = cdl.write(c)
    assert "XCF1 VCCI VEE cap_cmim w=273.46u l=13.32u" in text
    assert "XCF2 VCCI VEE cap_cmim w=273.46u l=13.32u" in text
    assert "XCF " not in text
    filter_charge, _, _ = energy.en_hand(p)
    assert filter_charge == pytest.approx(total * design.V_FILTER)
    paragraph = datasheet.filter_text(p, c, "The follower collectors hang", "the followers")
    print(paragraph)
    assert f"2 cap_cmim in parallel, {total * 1e12:.2f} pF in all" in paragraph


def test_check_accepts_the_split_sets():
    for p, _ in SPLIT.values():
        assert fit.check(p.as_dict()).name == p.name


# ------------------------------------------------------------------ drawn and the kit DRC

def draw_and_check(folder):
    """Build the SPLIT cells, stack them in FOLDER/mim_drc.gds and run the kit's DRC once;
    write the markers to FOLDER/markers.json as [rule, cell, [left, bottom, right, top]]."""
    folder = Path(folder)
    ly = db.Layout()
    for label, (p, _) in SPLIT.items():
        print(f"mim: building {p.name} ({label})", flush=True)
        ly.read(str(build_cell(p, folder)["gds"]))
    top = ly.create_cell("mim_drc")
    for name, y in places().values():
        top.insert(db.CellInstArray(ly.cell(name).cell_index(),
                                    db.Trans(db.Vector(0, round(y * 1000)))))
    gds = folder / "mim_drc.gds"
    ly.write(str(gds))

    print("mim: kit DRC of the three cells in one run", flush=True)
    start = time.monotonic()
    markers = kit_drc(gds, "mim_drc", folder / "drc", {"MIM.g", "MIM.c", "TM1.b", "TV1.a"})
    print(f"mim: kit DRC took {time.monotonic() - start:.1f} s, {len(markers)} markers",
          flush=True)
    boxes = [[rule, cell, None if box is None else [box.left, box.bottom, box.right, box.top]]
             for rule, cell, box in markers]
    (folder / "markers.json").write_text(json.dumps(boxes))


def places():
    """{label: (cell name, its y in the stack)}."""
    return {label: (p.name, k * (T.H + STACK_GAP)) for k, (label, (p, _)) in
            enumerate(SPLIT.items())}


# Queue the build and the kit DRC with the session, because they hold a core for about half
# a minute.
BACKGROUND = {"checked": "draw_and_check"}


@pytest.fixture(scope="module")
def checked(background):
    """{label: (layout, cell, its markers)} of the SPLIT cells, stacked in one layout and run
    once through the kit's DRC."""
    folder = finished(background, "checked", 900)
    ly = db.Layout()
    ly.read(str(folder / "mim_drc.gds"))
    markers = [(rule, cell, None if box is None else db.DBox(*box))
               for rule, cell, box in json.loads((folder / "markers.json").read_text())]
    # a marker in a cell is that cell's, one in the stack is the cell's that it falls on
    out = {}
    for label, (name, y) in places().items():
        band = db.DBox(-1.0, y - 1.0, 1e4, y + T.H + 1.0)
        mine = [marker for marker in markers if marker[1] == name or marker[1] == "mim_drc"
                and (marker[2] is None or marker[2].overlaps(band))]
        out[label] = (ly, ly.cell(name), mine)
    return out


def _region(ly, cell, layer):
    li = ly.find_layer(*tech.LAYERS[layer])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


@pytest.mark.parametrize("label", list(SPLIT))
def test_split_cf_is_drawn_and_clean_in_the_kit_drc(checked, label):
    ly, cell, markers = checked[label]
    _, widths = SPLIT[label]
    assert markers == [], markers

    # one MIM a device, each within MIM.g, side by side at the tile's height
    mims = sorted(_region(ly, cell, "MIM").each(), key=lambda m: m.bbox().left)
    print(label, cell.name, [(um(m.bbox().width()), um(m.bbox().height())) for m in mims])
    assert [um(m.bbox().width()) for m in mims] == list(widths)
    assert all(um(m.bbox().height()) == pytest.approx(T.MIM_L) for m in mims)
    assert all(m.area() / 1e6 <= 5625.0 for m in mims)

    # the top plates are one TopMetal1 shape with the island's TopVia1
    tm1 = _region(ly, cell, "TopMetal1")
    plates = tm1.interacting(_region(ly, cell, "MIM"))
    assert plates.count() == 1
    assert _region(ly, cell, "TopVia1").inside(plates).count() == 1

    # each bottom plate has its own Via4 stacks down to VEE
    m5 = _region(ly, cell, "Metal5").interacting(_region(ly, cell, "MIM"))
    assert m5.count() == len(widths)
    via4 = _region(ly, cell, "Via4")
    assert all(via4.inside(db.Region(plate)).count() == 2 for plate in m5.each())
