"""Drawing on klayout.db with the kit's PCells."""
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import tech

_KIT_LOADED = False


def load_kit_pcells():
    """Register the kit's SG13_dev PCell library (npn13G2, rppd, nmos, ...) in klayout.db."""
    global _KIT_LOADED
    if _KIT_LOADED:
        return
    base = tech.pdk_root() / "libs.tech" / "klayout" / "python"
    for p in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import pya  # noqa: F401  (the kit's PCell code imports pya)

    # Import the kit's library with a temporary folder of this process's own. It writes and
    # then deletes a fixed file name in the temporary folder (via_stack_code_pre.py), so two
    # builds at once, as signoff's faults check runs them, can crash each other.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="gesteer-kit-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = shared
    if "SG13_dev" not in db.Library.library_names():
        raise RuntimeError("the kit's SG13_dev PCell library did not register")
    _KIT_LOADED = True


def nm(x: float) -> int:
    """um to database units on the 5 nm grid."""
    v = int(round(x * 1000))
    return int(round(v / 5.0)) * 5


class Box:
    """An axis-parallel rectangle in um."""
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Device:
    """A placed kit device: its cell instance and its terminal shapes (um, in the top cell)."""

    def __init__(self, name, cell, x, y, terminals):
        self.name, self.cell, self.x, self.y = name, cell, x, y
        self.t = terminals        # terminal -> Box on Metal1 (npn E: the leftmost emitter
                                  # strip, E0 .. E<Nx-1> each strip, EM2 their Metal2 pad;
                                  # cmim: PLUS on TopMetal1, MINUS on Metal5, and MIM)
        self.bbox = None


class Drawer:
    """One top cell drawn in um on a 1 nm database unit, every shape on the 5 nm grid."""

    def __init__(self, cell_name: str):
        load_kit_pcells()
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(cell_name)
        self.note = ""            # what the build says of the cell beside its views
        self._li = {}

    def li(self, layer: str) -> int:
        if layer not in self._li:
            ln, dt = tech.LAYERS[layer]
            self._li[layer] = self.ly.layer(ln, dt)
        return self._li[layer]

    # shapes
    def rect(self, layer, x0, y0, x1, y1):
        b = Box(x0, y0, x1, y1)
        self.top.shapes(self.li(layer)).insert(db.Box(nm(b.x0), nm(b.y0), nm(b.x1), nm(b.y1)))
        return b

    def box(self, layer, b: Box):
        return self.rect(layer, b.x0, b.y0, b.x1, b.y1)

    def via1(self, x, y, m1=True, m2=True):
        """A Via1 at (x, y) with a Metal1 pad whose line ends are in x and a Metal2 pad whose
        line ends are in y."""
        h = tech.VIA / 2
        self.rect("Via1", x - h, y - h, x + h, y + h)
        if m1:
            self.rect("Metal1", x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
        if m2:
            self.rect("Metal2", x - h - 0.005, y - h - 0.05, x + h + 0.005, y + h + 0.05)

    def via2(self, x, y):
        h = tech.VIA / 2
        self.rect("Via2", x - h, y - h, x + h, y + h)
        self.rect("Metal2", x - h - 0.005, y - h - 0.05, x + h + 0.005, y + h + 0.05)
        self.rect("Metal3", x - h - 0.05, y - h - 0.005, x + h + 0.05, y + h + 0.005)

    def via(self, cut, x, y, size=tech.VIA):
        """A square cut centred at (x, y), without pads."""
        h = size / 2
        return self.rect(cut, x - h, y - h, x + h, y + h)

    def pad(self, metal, x, y, half=0.2):
        """A square landing pad on a metal, centred at (x, y); 0.4 um holds Mn.d's area."""
        return self.rect(metal, x - half, y - half, x + half, y + half)

    def label(self, layer_text, text, x, y):
        self.top.shapes(self.li(layer_text)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pin(self, metal: str, name: str, b: Box):
        """A pin: the metal, the same shape on the pin purpose, and the label at its centre."""
        self.box(metal, b)
        self.box(metal + ".pin", b)
        self.label(metal + ".text", name, b.cx, b.cy)

    # kit devices
    def device(self, name, pcell, params, x, y):
        c = self.ly.create_cell(pcell, "SG13_dev", params)
        if c is None:
            raise RuntimeError(f"the kit PCell {pcell} did not build with {params}")
        self.top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))
        terms = _terminals(self.ly, c, pcell, params)
        d = Device(name, c, x, y, {k: v.moved(x, y) for k, v in terms.items()})
        bb = c.bbox()
        d.bbox = Box(bb.left / 1000 + x, bb.bottom / 1000 + y, bb.right / 1000 + x, bb.top / 1000 + y)
        return d

    def terminals(self, pcell, params):
        """Terminal shapes of a kit device at the origin, read without placing it."""
        c = self.ly.create_cell(pcell, "SG13_dev", params)
        if c is None:
            raise RuntimeError(f"the kit PCell {pcell} did not build with {params}")
        return _terminals(self.ly, c, pcell, params)

    def finish(self, width: float, height: float):
        self.rect("prBoundary", 0, 0, width, height)

        # Flatten with the PCells' terminal shapes kept on the pin purposes (8/2, 10/2) and
        # their text on 63/0, because the kit's DRC deck recognises an npn13G2 by its emitter's
        # Metal2.pin and "E" text. The cell's own pins are the labels on 8/25, 10/25 and 30/25.
        self.top.flatten(-1, True)

        # drop the unused PCell variants
        for ci in [c.cell_index() for c in self.ly.each_cell() if c.cell_index() != self.top.cell_index()]:
            if self.ly.is_valid_cell_index(ci):
                self.ly.delete_cell(ci)

    def write(self, path):
        # KLayout reports a file it cannot write as a RuntimeError, so the GDS is made in
        # memory and written by Python, which raises an OSError with the file's name.
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.write_context_info = False
        opt.gds2_write_timestamps = False
        Path(path).write_bytes(self.ly.write_bytes(opt))


def _boxes(ly, cell, layer):
    li = ly.find_layer(*layer)
    if li is None:
        return []
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return [Box(p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000)
            for p in r.each()]


def _texts(ly, cell, layer):
    li = ly.find_layer(*layer)
    if li is None:
        return []
    out = []
    for it in cell.begin_shapes_rec(li).each():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.append((t.string, t.x / 1000, t.y / 1000))
    return out


def _inside(b, x, y):
    return b.x0 <= x <= b.x1 and b.y0 <= y <= b.y1


def _npn_terminals(ly, cell, params):
    """The strips of an npn13G2: base (lowest), Nx emitter strips side by side, collector
    (highest), and the Metal2 pad that joins the emitters. The PCell's pin texts on 63/0
    must lie on them."""
    nx = int((params or {}).get("Nx", 1))
    m1 = sorted(_boxes(ly, cell, tech.LAYERS["Metal1"]), key=lambda b: (b.cy, b.cx))
    if len(m1) != nx + 2:
        raise RuntimeError(f"npn13G2 Nx={nx} has {len(m1)} Metal1 shapes, expected {nx + 2}")
    base, collector = m1[0], m1[-1]
    emitters = sorted(m1[1:-1], key=lambda b: b.cx)
    if not all(base.y1 < e.y0 and e.y1 < collector.y0 for e in emitters):
        raise RuntimeError(f"npn13G2 Nx={nx}: the emitter strips are not between base and "
                           f"collector")
    m2 = _boxes(ly, cell, tech.LAYERS["Metal2"])
    if len(m2) != 1 or not all(m2[0].x0 <= e.x0 and e.x1 <= m2[0].x1 for e in emitters):
        raise RuntimeError(f"npn13G2 Nx={nx}: no single Metal2 pad over its emitters")
    t = {"B": base, "C": collector, "E": emitters[0], "EM2": m2[0]}
    t.update({f"E{k}": e for k, e in enumerate(emitters)})

    # check the PCell's own names
    where = {"B": base, "C": collector, "E": m2[0]}
    found = set()
    for name, x, y in _texts(ly, cell, (63, 0)):
        if name in where:
            if not _inside(where[name], x, y):
                raise RuntimeError(f"npn13G2 Nx={nx}: its {name} text is off the strip read "
                                   f"as {name}")
            found.add(name)
    if found != set(where):
        raise RuntimeError(f"npn13G2 Nx={nx}: no {', '.join(sorted(set(where) - found))} text")
    return t


def _terminals(ly, cell, pcell, params=None):
    """Terminal shapes of a kit device on Metal1, read from the PCell as built."""
    if pcell == "npn13G2":
        return _npn_terminals(ly, cell, params)
    m1 = sorted(_boxes(ly, cell, tech.LAYERS["Metal1"]), key=lambda b: (b.cy, b.cx))
    if pcell in ("rppd", "rsil"):
        if len(m1) != 2:
            raise RuntimeError(f"{pcell} has {len(m1)} Metal1 shapes, expected 2")
        return {"A": m1[0], "B": m1[1]}          # A: the lower head, B: the upper head
    if pcell == "nmos":
        strips = sorted(m1, key=lambda b: b.cx)
        poly = _boxes(ly, cell, tech.LAYERS["GatPoly"])
        act = _boxes(ly, cell, tech.LAYERS["Activ"])
        t = {f"SD{k}": s for k, s in enumerate(strips)}
        for k, g in enumerate(sorted(poly, key=lambda b: b.cx)):
            t[f"G{k}"] = g
        t["ACT"] = act[0]
        return t
    if pcell == "cmim":
        # the plates and the MIM between them
        plates = {}
        for term, layer in (("PLUS", "TopMetal1"), ("MINUS", "Metal5"), ("MIM", "MIM")):
            boxes = _boxes(ly, cell, tech.LAYERS[layer])
            if len(boxes) != 1:
                raise RuntimeError(f"cmim has {len(boxes)} {layer} shapes, expected 1")
            plates[term] = boxes[0]
        return plates
    raise ValueError(f"no terminal reader for {pcell}")
