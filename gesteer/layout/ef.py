"""Layout of gs_ef."""


def draw(circuit, params=None):
    raise NotImplementedError("cell type 'ef' has no layout yet")
