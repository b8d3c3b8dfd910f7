"""Liberty writer and reader, and the specify blocks taken from a Liberty."""
from pathlib import Path

import pytest

from gesteer import liberty, verilog
from gesteer.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
SPECIFY = CASES / "specify.lib"
PS = 1e-12
FF = 1e-15


def rows(base):
    """A 2 x 2 table in seconds (or joules) whose entries differ."""
    return [[base, base * 1.5], [base * 2, base * 3.25]]


def flat(table_rows):
    return [value for row in table_rows for value in row]


def small_library() -> liberty.Library:
    levels = [liberty.Level("cml_l1", 2.15, 2.45, 2.18, 2.42),
              liberty.Level("cml_l1_out", 2.15, 2.45, 2.18, 2.42)]
    templates = {
        "delay_cml": ("input_net_transition", (10 * PS, 40 * PS),
                      "total_output_net_capacitance", (2 * FF, 10 * FF)),
        "energy_cml": ("input_transition_time", (10 * PS, 40 * PS),
                       "total_output_net_capacitance", (2 * FF, 10 * FF)),
        "constraint_3x3": ("constrained_pin_transition", (10 * PS, 40 * PS),
                           "related_pin_transition", (10 * PS, 40 * PS)),
    }
    data = liberty.Pin("D_P", "input", "cml_l1", (3 * FF, 4 * FF), 160 * PS)
    data.constraints = [liberty.Constraint("CK_P", "setup_falling", rows(5 * PS), rows(6 * PS))]
    out = liberty.Pin("Q_P", "output", "cml_l1_out", function="IQ", max_capacitance=40 * FF)
    out.arcs = [liberty.Arc("D_P", "positive_unate", rise=rows(30 * PS), rise_slew=rows(20 * PS),
                            fall=rows(32 * PS), fall_slew=rows(22 * PS))]
    out.powers = [liberty.Power("D_P", "energy_cml", rows(10e-15), rows(11e-15))]
    cell = liberty.CellView("gs_dlat_1", 544.32, 300e-6, {"EN": 300e-6, "!EN": 2e-6},
                            [data, out], {"enable": "CK_P", "data_in": "D_P"})
    return liberty.Library("gesteer_tt", 2.5, 25.0, levels, templates, [cell])


def table(group, kind, unit):
    """A table's values in seconds (or joules), row after row."""
    return [value * unit for row in group.one(kind).attrs["values"]
            for value in liberty.numbers(row)]


# ------------------------------------------------------------------ round trip

@pytest.fixture(scope="module")
def read_back():
    return liberty.parse(liberty.text(small_library()))


def test_round_trip_library(read_back):
    assert (read_back.kind, read_back.args) == ("library", ["gesteer_tt"])
    assert float(read_back.attrs["nom_voltage"]) == 2.5
    template = read_back.one("lu_table_template", "delay_cml")
    assert liberty.numbers(template.attrs["index_1"][0]) == [0.01, 0.04]
    assert liberty.numbers(template.attrs["index_2"][0]) == [0.002, 0.01]
    assert read_back.find("power_lut_template", "energy_cml")
    level = read_back.one("output_voltage", "cml_l1_out")
    assert (float(level.attrs["vol"]), float(level.attrs["voh"])) == (2.18, 2.42)


def test_round_trip_cell(read_back):
    cell = read_back.one("cell", "gs_dlat_1")
    assert float(cell.attrs["area"]) == 544.32
    assert float(cell.attrs["cell_leakage_power"]) == pytest.approx(300)
    assert {group.attrs["when"]: float(group.attrs["value"])
            for group in cell.find("leakage_power")} == pytest.approx({"EN": 300, "!EN": 2})
    assert cell.one("latch").attrs == {"enable": "CK_P", "data_in": "D_P"}


def test_round_trip_input_pin(read_back):
    pin = read_back.one("cell", "gs_dlat_1").one("pin", "D_P")
    assert pin.attrs["direction"] == "input"
    assert float(pin.attrs["rise_capacitance"]) == pytest.approx(0.003)
    assert float(pin.attrs["fall_capacitance"]) == pytest.approx(0.004)
    assert float(pin.attrs["max_transition"]) == pytest.approx(0.16)
    timing = pin.one("timing")
    assert (timing.attrs["related_pin"], timing.attrs["timing_type"]) == ("CK_P", "setup_falling")
    assert table(timing, "rise_constraint", 1e-9) == pytest.approx(flat(rows(5 * PS)))
    assert table(timing, "fall_constraint", 1e-9) == pytest.approx(flat(rows(6 * PS)))


def test_round_trip_arc_and_power(read_back):
    pin = read_back.one("cell", "gs_dlat_1").one("pin", "Q_P")
    assert (pin.attrs["function"], pin.attrs["output_voltage"]) == ("IQ", "cml_l1_out")
    timing = pin.one("timing")
    assert timing.attrs == {"related_pin": "D_P", "timing_sense": "positive_unate",
                            "timing_type": "combinational"}
    assert timing.one("cell_rise").args == ["delay_cml"]
    for kind, expected in (("cell_rise", rows(30 * PS)), ("rise_transition", rows(20 * PS)),
                           ("cell_fall", rows(32 * PS)), ("fall_transition", rows(22 * PS))):
        assert table(timing, kind, 1e-9) == pytest.approx(flat(expected))
    power = pin.one("internal_power")
    assert power.attrs["related_pin"] == "D_P"
    assert table(power, "rise_power", 1e-12) == pytest.approx(flat(rows(10e-15)))
    assert table(power, "fall_power", 1e-12) == pytest.approx(flat(rows(11e-15)))


def test_arc_without_fall_writes_no_fall_tables():
    library = small_library()
    arc = library.cells[0].pins[1].arcs[0]
    arc.fall = arc.fall_slew = None
    timing = liberty.parse(liberty.text(library)).one("cell").one("pin", "Q_P").one("timing")
    assert [group.kind for group in timing.groups] == ["cell_rise", "rise_transition"]


# ------------------------------------------------------------------ refused text

WHOLE = 'library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n'


@pytest.mark.parametrize("text, says", [
    (WHOLE[:WHOLE.index("1;")], "ends inside a group"),
    (WHOLE[:WHOLE.index("area")], "is not closed"),
    (WHOLE.rstrip()[:-1], "group library x is not closed"),
    ("", "ends inside a group"),
    (WHOLE.replace("area : 1", 'area : "1'), "unreadable text"),
    (WHOLE.replace("cell (a)", "cell a"), r"'\(' expected"),
    (WHOLE + "cell (b) { }\n", "text after the library group"),
], ids=["cut in attribute", "cut in group", "unclosed", "empty", "open quote", "no arguments",
        "trailing group"])
def test_parse_refuses(text, says):
    with pytest.raises(LibertyError, match=says):
        liberty.parse(text)


@pytest.mark.parametrize("text", [
    WHOLE.replace("area : 1", "area : "),
    WHOLE.replace("area : 1;", "area : {"),
    WHOLE.replace("cell (a)", "cell (a ; b)"),
], ids=["no value", "brace for value", "semicolon in arguments"])
def test_parse_refuses_a_mark_for_a_word(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_parse_hand_written_liberty():
    top = liberty.parse(SPECIFY.read_text())
    assert [cell.args[0] for cell in top.find("cell")] == ["gs_buf_1", "gs_dlat_1"]


def test_numbers():
    assert liberty.numbers("0.01, 0.04, -1e-3") == [0.01, 0.04, -0.001]
    with pytest.raises(LibertyError, match="not a list of numbers"):
        liberty.numbers("0.01, O.04")


def test_area_from_lef(tmp_path):
    lef = tmp_path / "gs_buf_1.lef"
    lef.write_text("MACRO gs_buf_1\n  SIZE 36.000 BY 15.120 ;\nEND gs_buf_1\n")
    assert liberty.area_from_lef(lef) == pytest.approx(544.32)
    lef.write_text("MACRO gs_buf_1\nEND gs_buf_1\n")
    with pytest.raises(LibertyError, match="no SIZE"):
        liberty.area_from_lef(lef)
    with pytest.raises(LibertyError, match="no such file"):
        liberty.area_from_lef(tmp_path / "none.lef")


# ------------------------------------------------------------------ specify

HEADER = "\t\t// specify.lib at an input transition of 40 ps (EN 100 ps) and 10 fF"


def test_specify_combinational_arcs():
    assert verilog.specify("gs_buf_1", SPECIFY) == [
        "\tspecify", HEADER,
        "\t\t(A_P => Y_P) = (0.0220, 0.0240);",
        "\t\t(EN => Y_P) = (0.0420, 0.0440);",
        "\tendspecify", ""]


def test_specify_edge_arc_and_setuphold():
    # setup takes the rise constraint (greater), hold the fall constraint (greater)
    assert verilog.specify("gs_dlat_1", SPECIFY) == [
        "\tspecify", HEADER,
        "\t\t(posedge CK_P => (Q_P : D_P)) = (0.0620, 0.0640);",
        "\t\t$setuphold(negedge CK_P, D_P, 0.0150, -0.0040);",
        "\tendspecify", ""]


def test_specify_point_on_the_characterised_grids():
    from gesteer.characterise import grid
    assert verilog.SPECIFY_SLEW in grid.SLEWS
    assert verilog.SPECIFY_SLEW in grid.CONSTRAINT_SLEWS
    assert verilog.SPECIFY_EN_SLEW in grid.EN_SLEWS
    assert verilog.SPECIFY_LOAD in grid.LOADS


def test_specify_cell_not_in_liberty():
    assert verilog.specify("gs_mux2_1", SPECIFY) == []


def test_specify_missing_liberty(tmp_path):
    assert verilog.specify("gs_buf_1", tmp_path / "gesteer_tt.lib") == []


def test_specify_point_off_the_index_fails(tmp_path):
    path = tmp_path / "specify.lib"
    text = SPECIFY.read_text()
    assert 'index_2 ("0.002, 0.01");' in text
    path.write_text(text.replace('index_2 ("0.002, 0.01");', 'index_2 ("0.002, 0.02");', 1))
    with pytest.raises(LibertyError, match="is not a point of the index"):
        verilog.specify("gs_buf_1", path)


def test_specify_arc_with_one_table(tmp_path):
    # an output that only rises keeps one delay
    path = tmp_path / "specify.lib"
    text = SPECIFY.read_text()
    start = text.index("        cell_fall (delay_cml) {")
    end = text.index("}", start) + 1
    path.write_text(text[:start] + text[end:])
    lines = verilog.specify("gs_buf_1", path)
    assert any(line.strip().startswith("(A_P => Y_P) = (") and line.count(",") == 0
               for line in lines)


def test_specify_setup_without_hold_fails(tmp_path):
    path = tmp_path / "specify.lib"
    text = SPECIFY.read_text()
    start = text.rindex("      timing () {", 0, text.index("hold_falling"))
    end = text.index("\n      }\n", text.index("hold_falling")) + len("\n      }\n")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="needs both a setup and a hold"):
        verilog.specify("gs_dlat_1", path)


def test_specify_unknown_timing_type_fails(tmp_path):
    path = tmp_path / "specify.lib"
    path.write_text(SPECIFY.read_text().replace("hold_falling", "hold_rising"))
    with pytest.raises(LibertyError, match="has no specify form"):
        verilog.specify("gs_dlat_1", path)


def test_lookup_between_points_only_when_not_exact():
    top = liberty.parse(SPECIFY.read_text())
    rise = top.one("cell", "gs_buf_1").one("pin", "Y_P").find("timing")[0].one("cell_rise")
    assert liberty.lookup(top, rise, 0.01, 0.006) == pytest.approx(0.0115, rel=1e-9, abs=0)
    with pytest.raises(LibertyError, match="is not a point of the index"):
        liberty.lookup(top, rise, 0.01, 0.006, exact=True)


def test_specify_falling_edge_arc(tmp_path):
    path = tmp_path / "specify.lib"
    text = SPECIFY.read_text()
    old = 'related_pin : "CK_P";\n        timing_sense : non_unate;\n        timing_type : rising_edge;'
    assert old in text
    path.write_text(text.replace(old, old.replace("CK_P", "CK_N").replace("rising", "falling")))
    lines = verilog.specify("gs_dlat_1", path)
    assert "\t\t(negedge CK_N => (Q_P : D_P)) = (0.0620, 0.0640);" in lines
    assert not any("posedge" in line for line in lines)
