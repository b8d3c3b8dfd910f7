"""The gesteer PCell library."""
import klayout.db as db
import pytest

from gesteer import circuits, layout, pcells
from gesteer.params import CellParams


def _shapes(ly, cell):
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r.merged()
    return out


@pytest.mark.parametrize("cell_type,kw", [("buf", {"itail": 100e-6, "swing": 0.3}),
                                          ("buf", {"swing": 0.5, "switch": False}),
                                          ("buf", {"nx": 2}),
                                          ("buf", {"itail": 164e-6}),
                                          ("buf", {"itail": 1e-3, "swing": 0.2, "load": "rsil"}),
                                          ("bias", {})])
def test_pcell_draws_the_generator_cell(cell_type, kw):
    lib = pcells.register()
    assert pcells.LIBRARY in db.Library.library_names() and lib is pcells.register()
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(f"gs_{cell_type}", pcells.LIBRARY, kw)
    assert cell is not None
    p = CellParams(cell_type, **kw)
    ref = layout.generate(circuits.make(p), p)
    got, want = _shapes(ly, cell), _shapes(ref.ly, ref.top)
    assert set(got) == set(want)
    for k in want:
        assert (got[k] ^ want[k]).is_empty(), k


def test_pcell_with_bad_parameters_says_so():
    pcells.register()
    decl = pcells._declaration("buf")()
    decl.swing = 0.6
    decl.nx, decl.itail, decl.load, decl.switch = 1, 100e-6, "rppd", True
    assert "swing" in decl.display_text_impl()


def test_pcell_bias_on_rsil_says_its_reference_does_not_fit():
    pcells.register()
    decl = pcells._declaration("bias")()
    decl.nx, decl.itail, decl.swing, decl.load, decl.switch = 1, 100e-6, 0.3, "rsil", True
    assert decl.display_text_impl().startswith(
        "gs_bias: load rsil: the reference resistor of gs_bias")


@pytest.mark.parametrize("cell_type", ["mux2", "dlat", "ef"])
def test_two_level_and_follower_pcells_draw_the_generator_cell(cell_type):
    print(f"gs_{cell_type} PCell against the generator's drawing")
    pcells.register()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell(f"gs_{cell_type}", pcells.LIBRARY, {})
    p = CellParams(type=cell_type)
    drawn = layout.generate(circuits.make(p), p)
    assert cell.dbbox().width() == pytest.approx(drawn.top.dbbox().width(), abs=1e-3)
