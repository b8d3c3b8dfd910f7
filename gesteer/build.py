"""Builds the views of a cell from its parameters: GDS (layout), CDL (circuit), LEF (from
the GDS) and Verilog (from the cell type), under ROOT/build/.

    build/gds/CELL.gds  build/cdl/CELL.cdl  build/lef/CELL.lef  build/verilog/CELL.v
    build/lef/gesteer_site.lef

`make views` copies the CDL, LEF and Verilog to the committed folders (cells/, lef/,
verilog/); signoff's rebuilt check compares the two.
"""
from pathlib import Path

from . import cdl, circuits, layout, lef, verilog


def build_cell(params, root: Path) -> dict:
    root = Path(root)
    circuit = circuits.make(params)
    drawing = layout.generate(circuit, params)       # raises before any file is written
    out = {k: root / "build" / k for k in ("gds", "cdl", "lef", "verilog")}
    for p in out.values():
        p.mkdir(parents=True, exist_ok=True)
    name = circuit.name
    files = {
        "gds": out["gds"] / f"{name}.gds",
        "cdl": out["cdl"] / f"{name}.cdl",
        "lef": out["lef"] / f"{name}.lef",
        "verilog": out["verilog"] / f"{name}.v",
    }
    drawing.write(files["gds"])
    files["cdl"].write_text(cdl.write(circuit))
    files["lef"].write_text(lef.write(files["gds"], name, circuit.pins))
    files["verilog"].write_text(verilog.write(params))
    (out["lef"] / "gesteer_site.lef").write_text(lef.site_lef())
    return files
