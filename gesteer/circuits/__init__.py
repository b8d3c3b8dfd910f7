"""Circuit descriptions of the cells."""
from .netlist import TERMINALS, Circuit, Device

__all__ = ["TERMINALS", "Circuit", "Device", "make"]


def make(params):
    """The circuit of a cell from its parameters."""
    from . import bias, buf, ef, fill, tree2
    builders = {"bias": bias.circuit, "buf": buf.circuit, "fill": fill.circuit,
                "ef": ef.circuit, "mux2": tree2.circuit, "dlat": tree2.circuit}
    if params.type not in builders:
        raise NotImplementedError(f"cell type {params.type!r} has no circuit yet")
    return builders[params.type](params)
