"""Space beside wide metal"""
import json

import klayout.db as db
import pytest

from gesteer import wide_space
from gesteer.tech import LAYERS

M1E = wide_space.Rule("M1.e", "Metal1", 0.22, 0.3, 1.0)
M1F = wide_space.Rule("M1.f", "Metal1", 0.6, 10.0, 10.0)
M2E = wide_space.Rule("M2.e", "Metal2", 0.24, 0.39, 1.0)


def nm(value):
    return round(value * 1000)


def region(*boxes):
    """A region of boxes given as (left, bottom, right, top) in um."""
    return db.Region([db.Box(*(nm(v) for v in box)) for box in boxes])


def rail_and_strip(space, strip_w, rail_w=1.68, length=3.0):
    """A rail LENGTH long and a strip STRIP_W wide and 2 um high, SPACE under it."""
    return region((0, 2.0 + space, length, 2.0 + space + rail_w), (0, 0, strip_w, 2.0))


def found(shapes, rule=M1E):
    return len(wide_space.markers(shapes, rule, 0.001))


# ------------------------------------------------------------------ the limits

def test_strip_under_a_rail_just_closer_than_the_space():
    assert found(rail_and_strip(0.215, 1.2)) == 1


def test_strip_under_a_rail_at_the_space():
    assert found(rail_and_strip(0.22, 1.2)) == 0


def test_run_at_and_just_past_the_limit():
    assert found(rail_and_strip(0.18, 1.0)) == 0
    assert found(rail_and_strip(0.18, 1.005)) == 1


def test_lines_at_and_just_past_the_width():
    # two lines side by side, 3 um long
    def pair(left_w, right_w):
        return region((0, 0, left_w, 3.0), (left_w + 0.18, 0, left_w + 0.18 + right_w, 3.0))
    assert found(pair(0.3, 0.3)) == 0
    assert found(pair(0.305, 0.3)) == 1
    assert found(pair(0.3, 0.305)) == 1


def test_wide_line_above_or_below():
    wide, narrow = (0, 0, 3.0, 0.5), (0, 0.7, 3.0, 0.9)
    assert found(region(wide, narrow)) == 1
    assert found(region((0, -0.4, 3.0, -0.2), wide)) == 1


def test_run_counts_only_the_wide_part():
    # a narrow rail over a strip that is wide for part of its 2 um run beside the rail
    def strip(wide_run):
        return region((0, 0.5, 3.0, 0.7), (0, 0, wide_run, 0.32), (wide_run, 0.12, 2.0, 0.32))
    assert found(strip(0.9)) == 0
    assert found(strip(1.1)) == 1


def test_the_widest_rule():
    block = (0, 0, 10.32, 14.0)
    assert found(region(block, (0, 14.42, 12.0, 16.1)), M1F) == 1
    assert found(region(block, (0, 14.6, 12.0, 16.28)), M1F) == 0
    assert found(region((0, 0, 10.0, 14.0), (0, 14.42, 12.0, 16.1)), M1F) == 0


def test_metal2_takes_its_own_width():
    def pair(width):
        return region((0, 0, width, 3.0), (width + 0.23, 0, 2 * width + 0.23, 3.0))
    assert found(pair(0.39), M2E) == 0
    assert found(pair(0.395), M2E) == 1


# ------------------------------------------------------------------ layouts and rule values

def test_check_reads_each_layer_of_a_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    metal1 = layout.layer(*LAYERS["Metal1"])
    cell.shapes(metal1).insert(rail_and_strip(0.18, 1.2))
    metal2 = layout.layer(*LAYERS["Metal2"])
    cell.shapes(metal2).insert(rail_and_strip(0.18, 1.2))
    names = sorted(name for name, _ in wide_space.check(layout, cell, [M1E, M1F, M2E]))
    print(names)
    assert names == ["M1.e", "M2.e"]


def test_rules_come_from_the_kit_table():
    rules = {rule.name: rule for rule in wide_space.rules()}
    assert sorted(rules) == [f"M{n}.{letter}" for n in range(1, 6) for letter in "ef"]
    assert rules["M1.e"] == M1E
    assert rules["M1.f"] == M1F
    assert rules["M2.e"] == M2E


def test_rules_fail_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(OSError):
        wide_space.rules(tmp_path / "none.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ drc_rules")
    with pytest.raises(ValueError):
        wide_space.rules(garbled)

    short = tmp_path / "short.json"
    values = {f"{key}_{letter}{tail}": 1.0 for key in ("M1", "Mn") for letter in "ef"
              for tail in ("", "_w", "_cr")}
    del values["Mn_f_cr"]
    short.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(ValueError, match="M2.f"):
        wide_space.rules(short)


def test_check_gds_fails_on_a_missing_file_or_cell(tmp_path):
    with pytest.raises(RuntimeError):
        wide_space.check_gds(tmp_path / "none.gds")
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "one.gds"))
    with pytest.raises(ValueError, match="no cell other"):
        wide_space.check_gds(tmp_path / "one.gds", "other")
