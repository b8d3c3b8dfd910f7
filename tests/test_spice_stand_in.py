"""The ngspice stand-in of the bench tests."""
import pytest

import spice_stand_in as stand_in
from gesteer import bench, cdl, circuits, spice
from gesteer.levels import LevelError

CELLS = ("gs_bias", "gs_buf_1", "gs_ef_1", "gs_mux2_1")
PROBES = "v(y_p) v(y_n) i(vccd) i(veed)"


def setup(folder):
    """A setup of the cells' schematics, without models: the stand-in reads no model."""
    netlists = {name: spice.as_subcircuit_calls(cdl.write(circuits.make(bench.cell_params(name))))
                for name in CELLS}
    return bench.Setup("tt", 2.5, 25, "* no models", netlists, folder)


def body(select="sf", high=2.45):
    """A gs_buf_1 drives every pair of a gs_mux2_1, its S pair through a gs_ef_1 (from net
    SELECT)."""
    return "\n".join([*bench.supply_lines(2.5), f"VAP a_p 0 {high}", "VAN a_n 0 2.15",
                      "XB a_p a_n d_p d_n en vb vcc 0 gs_buf_1",
                      "XF d_p d_n sf_p sf_n en vb vcc 0 gs_ef_1",
                      f"XM d_p d_n d_p d_n {select}_p {select}_n y_p y_n en_dut vb vccd veed "
                      "gs_mux2_1"])


def test_answers_follow_the_cells_logic(tmp_path):
    print("a mux fed one bit on every pair, then the other")
    runner = stand_in.Runner(tmp_path)
    control = (f"op\necho @@ one\nprint {PROBES}\n"
               f"alter VAP dc=2.15\nalter VAN dc=2.45\nop\necho @@ zero\nprint {PROBES}")
    output = runner.run("dc", setup(tmp_path).deck("stand-in dc", body(), control))
    values = bench.states(output, {"one": PROBES.split(), "zero": PROBES.split()})
    swing = bench.cell_params("gs_mux2_1").swing
    assert values["one"]["v(y_p)"] - values["one"]["v(y_n)"] == pytest.approx(swing)
    assert values["zero"]["v(y_p)"] - values["zero"]["v(y_n)"] == pytest.approx(-swing)
    assert values["one"]["i(vccd)"] == -values["one"]["i(veed)"] == -stand_in.CURRENT
    assert runner.runs == 1 and (tmp_path / "dc.sp").is_file()


def test_l1_output_on_an_l2_pin_is_refused(tmp_path):
    print("the mux's S pair straight from gs_buf_1")
    with pytest.raises(LevelError, match="XM.S_[PN] is an L2 pin .* through gs_ef"):
        stand_in.Runner(tmp_path).run("dc", setup(tmp_path).deck("stand-in", body("d"), "op"))


@pytest.mark.parametrize("high", [2.46, 2.44])
def test_source_off_its_levels_is_refused(tmp_path, high):
    print(f"an L1 high at {high} V, 10 mV off")
    with pytest.raises(stand_in.DeckError, match="neither the L1 levels"):
        stand_in.Runner(tmp_path).run("dc", setup(tmp_path).deck("stand-in", body(high=high),
                                                                 "op"))


@pytest.mark.parametrize("control, says", [
    ("op\nmeas tran t1 when v(y_p)=2", "control line not read"),
    ("op\nprint v(y_p) q(y_n)", "vector q\\(y_n\\) has no answer"),
    ("op\nalter VXX dc=1", "alter of a source the deck lacks"),
    ("let vout = v(y_p) - v(y_n)", "let before any analysis"),
    ("tran 1e-12 1e-10\nprint v(y_p)", "print after a transient"),
])
def test_a_deck_the_stand_in_cannot_answer_fails(tmp_path, control, says):
    with pytest.raises(stand_in.DeckError, match=says):
        stand_in.Runner(tmp_path).run("dc", setup(tmp_path).deck("stand-in", body(), control))
