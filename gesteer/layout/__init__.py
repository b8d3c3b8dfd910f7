"""Cell layouts on the tile."""


def generate(circuit, params):
    """The cell's layout: a Drawer holding one flat top cell named as the cell."""
    from . import bias, buf, ef, fill, tree2
    if params.type == "fill":
        return fill.draw(circuit, params.sites)
    if params.type == "buf":
        return buf.draw(circuit, params)
    if params.type in ("mux2", "dlat"):
        return tree2.draw(circuit, params)
    if params.type == "ef":
        return ef.draw(circuit, params)
    drawers = {"bias": bias.draw}
    if params.type not in drawers:
        raise NotImplementedError(f"cell type {params.type!r} has no layout yet")
    return drawers[params.type](circuit)
