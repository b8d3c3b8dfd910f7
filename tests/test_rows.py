"""Rows of abutted cells in the kit DRC"""
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, finished, kit_drc

from gesteer import library, tech, wide_space
from gesteer import template as T
from gesteer.build import build_cells

RUN = ["gs_fill_1"] * 21

# Every row cell meets gs_fill_1 on either side, and a run of 21 gs_fill_1 joins its tie
# strips into one Metal1 line over 10 um wide (M1.f). Row 0 stands upright, row 1 is
# flipped onto its VCC rail and row 2, turned by 180 degrees, shares its VEE rail.
ROWS = [
    ["gs_bias", "gs_fill_1", "gs_buf_1", "gs_fill_1", "gs_mux2_1", "gs_fill_1", "gs_dlat_1",
     "gs_fill_1", "gs_ef_1", "gs_fill_1", "gs_fill_2", "gs_fill_1", "gs_fill_8"],
    ["gs_ef_1", "gs_fill_1", "gs_dlat_1", "gs_fill_1", "gs_mux2_1", "gs_fill_1", "gs_buf_1",
     "gs_fill_1", "gs_bias"] + RUN + ["gs_fill_4"],
    ["gs_buf_1", "gs_fill_1", "gs_fill_1", "gs_bias", "gs_fill_1", "gs_ef_1", "gs_fill_1",
     "gs_mux2_1", "gs_fill_1", "gs_dlat_1", "gs_fill_1"] + RUN,
]


def width(cell) -> int:
    """Width of a cell's prBoundary in database units."""
    layout = cell.layout()
    return cell.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()


def place(layout, top):
    """Put the rows of ROWS into TOP."""
    height = round(T.H / layout.dbu)
    for k, names in enumerate(ROWS):
        x = 0
        for name in names:
            cell = layout.cell(name)
            w = width(cell)
            trans = [db.Trans(db.Vector(x, 0)),
                     db.Trans(db.Trans.M0, db.Vector(x, 2 * height)),
                     db.Trans(db.Trans.R180, db.Vector(x + w, 0))][k]
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += w


def build_and_check(folder):
    """Build the default library in FOLDER, place ROWS in FOLDER/rows.gds and write the
    markers of the kit DRC and of wide_space to FOLDER/markers.json."""
    folder = Path(folder)
    print("rows: building the default library", flush=True)
    built = build_cells(library.load(ROOT / library.DEFAULT), folder)

    layout = db.Layout()
    for _, files in built:
        layout.read(str(files["gds"]))
    top = layout.create_cell("rows")
    place(layout, top)
    gds = folder / "rows.gds"
    layout.write(str(gds))

    print("rows: kit DRC", flush=True)
    drc = kit_drc(gds, "rows", folder / "drc", {"M1.e", "M1.f", "M1.b", "pSD.b", "Act.b"})
    print("rows: space beside wide metal, each cell and the rows", flush=True)
    spaces = [[rule, files["gds"].stem, str(pair)] for _, files in built
              for rule, pair in wide_space.check_gds(files["gds"])]
    spaces += [[rule, "rows", str(pair)] for rule, pair in wide_space.check(layout, top)]
    boxes = [[rule, cell, None if box is None else [box.left, box.bottom, box.right, box.top]]
             for rule, cell, box in drc]
    threads = [line for log in sorted((folder / "drc").glob("*.log"))
               for line in log.read_text(errors="replace").splitlines()
               if "thread(s)" in line]
    (folder / "markers.json").write_text(json.dumps({"drc": boxes, "wide": spaces,
                                                     "threads": threads}))


BACKGROUND = {"checked_rows": "build_and_check"}


@pytest.fixture(scope="module")
def checked_rows(background):
    folder = finished(background, "checked_rows", 600)
    layout = db.Layout()
    layout.read(str(folder / "rows.gds"))
    return layout, json.loads((folder / "markers.json").read_text())


def test_rows_hold_every_row_cell_beside_gs_fill_1():
    pairs = [(row[k], row[k + 1]) for row in ROWS for k in range(len(row) - 1)]
    for name in {name for name in sum(ROWS, []) if not name.startswith("gs_fill")}:
        assert (name, "gs_fill_1") in pairs and ("gs_fill_1", name) in pairs, name


def test_the_run_joins_strips_over_10_um(checked_rows):
    layout, _ = checked_rows
    top = layout.cell("rows")
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1"]))).merged()
    widest = max(p.bbox().width() for p in metal1.sized(-5000).sized(5000).each())
    print(f"widest Metal1 line of the rows: {widest * layout.dbu:.2f} um")
    assert widest * layout.dbu > 10.0


def test_rows_are_clean_in_the_kit_drc(checked_rows):
    _, markers = checked_rows
    for marker in markers["drc"]:
        print(marker)
    assert markers["drc"] == []


def test_rows_and_cells_keep_the_space_beside_wide_metal(checked_rows):
    _, markers = checked_rows
    for marker in markers["wide"]:
        print(marker)
    assert markers["wide"] == []


def test_the_kit_drc_of_the_rows_ran_without_worker_threads(checked_rows):
    _, markers = checked_rows
    for line in markers["threads"]:
        print(line)
    counts = [re.search(r"use (\d+) thread\(s\)", line) for line in markers["threads"]]
    assert len(counts) >= 2 and all(c is not None for c in counts)
    assert {c.group(1) for c in counts} == {"0"}
