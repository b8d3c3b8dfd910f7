"""Tests of the level rule."""
import pytest

from gesteer import levels
from gesteer.levels import LevelError
from gesteer.params import CellParams

KINDS = {
    "buf": {"A_P": "L1", "A_N": "L1", "Y_P": "out", "Y_N": "out", "EN": "cmos",
            "VB": "bias", "VCC": "supply", "VEE": "supply"},
    "ef": {"A_P": "L1", "A_N": "L1", "Y_P": "out2", "Y_N": "out2", "EN": "cmos",
           "VB": "bias", "VCC": "supply", "VEE": "supply"},
    "mux2": {"A_P": "L1", "A_N": "L1", "B_P": "L1", "B_N": "L1", "S_P": "L2", "S_N": "L2",
             "Y_P": "out", "Y_N": "out", "EN": "cmos", "VB": "bias", "VCC": "supply",
             "VEE": "supply"},
}
RAILS = {"EN": "en", "VB": "vb", "VCC": "vcc", "VEE": "0"}
SOURCES = {"a_p": "L1", "a_n": "L1", "en": "cmos"}


def buf(name, a, y):
    return (name, "buf", dict(RAILS, A_P=f"{a}_p", A_N=f"{a}_n", Y_P=f"{y}_p", Y_N=f"{y}_n"))


def ef(name, a, y):
    return (name, "ef", dict(RAILS, A_P=f"{a}_p", A_N=f"{a}_n", Y_P=f"{y}_p", Y_N=f"{y}_n"))


def mux2(name, a, b, s, y):
    return (name, "mux2", dict(RAILS, A_P=f"{a}_p", A_N=f"{a}_n", B_P=f"{b}_p",
                               B_N=f"{b}_n", S_P=f"{s}_p", S_N=f"{s}_n", Y_P=f"{y}_p",
                               Y_N=f"{y}_n"))


def test_select_through_a_follower_passes():
    print("mux2 with S from gs_ef and data from gs_buf")
    nets = [buf("X1", "a", "d"), ef("X2", "d", "s"), mux2("X3", "d", "d", "s", "y"),
            buf("X4", "y", "z")]
    found = levels.check(nets, KINDS, SOURCES)
    assert found["s_p"] == "L2" and found["d_p"] == "L1" and found["y_n"] == "L1"


def test_l1_output_on_an_l2_pin_is_refused():
    print("mux2 with S straight from gs_buf")
    nets = [buf("X1", "a", "d"), mux2("X3", "d", "d", "d", "y")]
    with pytest.raises(LevelError, match=r"X3.S_[PN] is an L2 pin .* driven by X1.Y_[PN] at L1"
                                         r".*through gs_ef"):
        levels.check(nets, KINDS, SOURCES)


def test_l2_output_on_an_l1_pin_is_refused():
    print("gs_buf fed from gs_ef")
    nets = [ef("X1", "a", "s"), buf("X2", "s", "y")]
    with pytest.raises(LevelError, match=r"X2.A_[PN] is an L1 pin .* driven by X1.Y_[PN] at L2"):
        levels.check(nets, KINDS, SOURCES)


def test_l2_source_on_an_l1_pin_is_refused():
    print("an L2 source on gs_buf's input")
    with pytest.raises(LevelError, match="A_[PN] is an L1 pin"):
        levels.check([buf("X1", "a", "y")], KINDS, dict(SOURCES, a_p="L2", a_n="L2"))


def test_two_drivers_are_refused_in_either_order():
    print("two outputs on one net, both orders")
    for first, second in (("X1", "X2"), ("X2", "X1")):
        nets = [buf(first, "a", "y"), buf(second, "a", "y")]
        with pytest.raises(LevelError, match="net y_[pn] has 2 drivers"):
            levels.check(nets, KINDS, SOURCES)


def test_undriven_input_and_missing_pin_fail():
    print("an input without a driver, a pin left out, a pin the cell lacks")
    with pytest.raises(LevelError, match="net b_[pn] has no driver"):
        levels.check([buf("X1", "b", "y")], KINDS, SOURCES)
    name, cell, pins = buf("X1", "a", "y")
    del pins["EN"]
    with pytest.raises(LevelError, match="pin EN is not connected"):
        levels.check([(name, cell, pins)], KINDS, SOURCES)
    with pytest.raises(LevelError, match="no pin Q_P"):
        levels.check([(name, cell, dict(pins, EN="en", Q_P="q"))], KINDS, SOURCES)


def test_garbled_tables_fail():
    print("an unknown cell, an unknown pin kind, a bad source level")
    with pytest.raises(LevelError, match="cell nand has no pin table"):
        levels.check([("X1", "nand", {})], KINDS, SOURCES)
    kinds = {"buf": dict(KINDS["buf"], EN="L3")}
    with pytest.raises(LevelError, match="unknown pin kind 'L3'"):
        levels.check([buf("X1", "a", "y")], kinds, SOURCES)
    with pytest.raises(LevelError, match="level 'L0'"):
        levels.check([buf("X1", "a", "y")], KINDS, dict(SOURCES, a_p="L0"))


def test_cell_kinds_come_from_the_circuits():
    print("pin tables of gs_ef_1, gs_mux2_1 and gs_dlat_1")
    kinds = levels.cell_kinds([CellParams(type=t) for t in ("ef", "mux2", "dlat")])
    assert kinds["gs_ef_1"]["Y_P"] == "out2" and kinds["gs_ef_1"]["A_N"] == "L1"
    assert kinds["gs_mux2_1"]["S_N"] == "L2" and kinds["gs_mux2_1"]["B_P"] == "L1"
    assert kinds["gs_dlat_1"]["CK_P"] == "L2" and kinds["gs_dlat_1"]["Q_N"] == "out"
