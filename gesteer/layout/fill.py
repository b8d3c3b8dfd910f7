"""Layout of gs_fill_N: the tile alone, N sites wide."""
from .. import template as T
from . import tile
from .draw import Drawer


def draw(circuit, sites):
    d = Drawer(circuit.name)
    width = round(sites * T.SITE_W, 3)
    tile.draw(d, width)
    d.finish(width, T.H)
    return d
