"""The index grids of the Liberty tables."""
from ..measure import MeasureError

# Input transitions (20-80 %) of CML pins: 10 ps is a sharp edge from a cell with a light
# load, 160 ps is a gs_buf_1 output with about 40 fF on it.
SLEWS = (10e-12, 20e-12, 40e-12, 80e-12, 160e-12)
# Output loads on each pin of a pair: 2 fF is one short wire, 40 fF is about five inputs of
# gs_buf_1 with 100 um of Metal2 between them; past it a 3 kohm load's RC passes 120 ps.
LOADS = (2e-15, 5e-15, 10e-15, 20e-15, 40e-15)
# EN comes from the kit's CMOS cells, whose edges are slower.
EN_SLEWS = (20e-12, 50e-12, 100e-12, 200e-12, 400e-12)
# constraint tables of the latch: data and clock transitions
CONSTRAINT_SLEWS = (10e-12, 40e-12, 160e-12)


def inside(value: float, index, what: str):
    """Refuse a value outside an index's ends; a table is not extrapolated."""
    low, high = min(index), max(index)
    if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
        raise MeasureError(f"{what} {value:g} lies outside the table's {low:g} to {high:g}")
    return value
