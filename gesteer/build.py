"""Views of one cell."""
from pathlib import Path

from . import cdl, circuits, layout, lef, verilog


def build_cell(params, root: Path) -> dict:
    """Writes the GDS, CDL, LEF and Verilog of a cell and the site LEF under ROOT/build/,
    and returns the path of each view by kind."""
    root = Path(root)
    circuit = circuits.make(params)

    # draw first, so that a layout error leaves no file
    drawing = layout.generate(circuit, params)

    # one folder per view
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

    # write the views, the LEF from the written GDS
    drawing.write(files["gds"])
    files["cdl"].write_text(cdl.write(circuit))
    files["lef"].write_text(lef.write(files["gds"], name, circuit.pins))
    files["verilog"].write_text(verilog.write(params))
    (out["lef"] / "gesteer_site.lef").write_text(lef.site_lef())
    if drawing.note:
        print(f"{name}: {drawing.note}")
    return files
