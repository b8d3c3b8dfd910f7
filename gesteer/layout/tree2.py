"""Layout of the two-level trees: gs_mux2 and gs_dlat."""


def draw(circuit, params=None):
    raise NotImplementedError(f"cell type {params.type!r} has no layout yet")
