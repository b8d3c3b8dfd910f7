"""The gesteer PCell library for KLayout."""
import klayout.db as db

from . import circuits, fit, layout
from .params import CellParams, ParamError

LIBRARY = "gesteer"
BUILT_TYPES = ("bias", "buf", "mux2", "dlat", "ef")


def _declaration(cell_type):
    class GesteerCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("nx", self.TypeInt, "npn13G2 emitters (Nx)", default=1)
            self.param("itail", self.TypeDouble, "tail current (A)", default=100e-6)
            self.param("swing", self.TypeDouble, "swing (V)", default=0.3)
            self.param("load", self.TypeString, "load resistor", default="rppd",
                       choices=[["rppd", "rppd"], ["rsil", "rsil"]])
            self.param("switch", self.TypeBoolean, "tree switch", default=True)

        def display_text_impl(self):
            try:
                return self._params().name
            except ParamError as e:
                return f"gs_{cell_type}: {e}"

        def _params(self):
            p = CellParams.checked(type=cell_type, nx=self.nx, itail=self.itail,
                                   swing=self.swing, load=self.load, switch=self.switch)
            problem = fit.reference_problem(p)
            if problem:
                raise ParamError(problem)
            return p

        def produce_impl(self):
            # copy the generator's own layout, so that the PCell is the cell that
            # `python -m gesteer cell` writes for the same parameters
            p = self._params()
            drawing = layout.generate(circuits.make(p), p)
            src = drawing.top
            for li in drawing.ly.layer_indexes():
                info = drawing.ly.get_info(li)
                dst = self.layout.layer(info)
                self.cell.shapes(dst).insert(src.shapes(li))

    GesteerCell.__name__ = f"Gesteer_{cell_type}"
    return GesteerCell


class GesteerLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "gesteer: SiGe HBT CML cells for IHP SG13G2"
        for t in BUILT_TYPES:
            self.layout().register_pcell(f"gs_{t}", _declaration(t)())
        self.register(LIBRARY)


_LIB = None


def register():
    """Register the library once and return it.

    In KLayout's GUI, run `klayout -e -rm scripts/gesteer_pcells.py` with PDK_ROOT set and
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, then place gs_buf, gs_mux2, gs_dlat,
    gs_ef or gs_bias from the library browser. In a script, call register() and then
    `layout.create_cell("gs_buf", "gesteer", {"itail": 100e-6})`.
    """
    global _LIB
    if _LIB is None:
        _LIB = GesteerLibrary()
    return _LIB
