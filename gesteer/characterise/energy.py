"""Supply charge of the characterised edges."""
import math

from .. import circuits, design
from ..measure import MeasureError
from . import grid
from .deck import SLEW_SHARE

# A data or clock edge only steers the tail current, so the cell's own supply charge stays a
# small share of the C dV that a CMOS output would draw from VCC. At 40 fF the lower pairs'
# edges are the largest (gs_dlat_1's opening clock edge 0.17 of C dV at ss, gs_mux2_1's S
# edge 0.15), and the upper pairs' stay under 0.03. An output charged from VCC would read 1.
DATA_SHARE = 0.25
# The sharpest EN edge at each load, as a multiple of the filter's and the outputs' charge.
# It reads 1.12 to 1.43 at tt and ss, because the tail's own nodes and its turn-on add to
# the hand value. The band keeps a factor of 2 either way outside.
EN_BAND = (0.75, 1.75)
SAME_LOAD = 1e-6


def check(results, params, corner) -> list:
    """(what, measured, bound) of every comparison of a cell's supply charge per edge, in
    coulombs; a bound whose text says "at least" is a floor, the others are ceilings.
    Raises MeasureError on a violation or a missing measurement."""
    label = f"{params.name} {corner.name}"
    if not results.supply:
        raise MeasureError(f"{label}: no supply charge was measured")
    pins = {pin for pin, _ in results.senses}
    missing = sorted(pin for pin in pins if not any(key[0] == pin for key in results.supply))
    if missing:
        raise MeasureError(f"{label}: no supply charge of {', '.join(missing)} edges")

    rows = []
    for (pin, rising), items in sorted(results.supply.items()):
        what = f"{label} {pin} {'rise' if rising else 'fall'}"
        entries = _entries(items, what)
        if pin == "EN":
            rows += en_rows(entries, rising, params, what)
        else:
            rows.append(data_row(entries, what))

    # raise on every violation at once
    failed = [row for row in rows if not (row[1] >= row[2] if row[3] else row[1] <= row[2])]
    if failed:
        raise MeasureError("; ".join(f"{what}: {measured * 1e15:.4g} fC against "
                                     f"{bound * 1e15:.4g} fC" for what, measured, bound, _ in failed))
    return [row[:3] for row in rows]


def _entries(items, what) -> list:
    """The (load, step, charge) entries of one edge, each finite with a positive load and
    step."""
    if not items:
        raise MeasureError(f"{what}: no supply charge was measured")
    found = []
    for item in items:
        try:
            load, step, charge = (float(value) for value in item)
        except (TypeError, ValueError):
            raise MeasureError(f"{what}: unreadable supply entry {item!r}") from None
        if not all(math.isfinite(value) for value in (load, step, charge)):
            raise MeasureError(f"{what}: supply entry {item!r} is not finite")
        if load <= 0 or step <= 0:
            raise MeasureError(f"{what}: supply entry {item!r} has no positive load and step")
        found.append((load, step, charge))
    return found


def data_row(entries, what) -> tuple:
    """The largest |Q| over C dV at the grid's largest load, against DATA_SHARE of C dV."""
    largest = max(grid.LOADS)
    at_largest = [entry for entry in entries if abs(entry[0] / largest - 1) < SAME_LOAD]
    if not at_largest:
        raise MeasureError(f"{what}: no edge at the largest load, {largest * 1e15:g} fF")
    load, step, charge = max(at_largest, key=lambda entry: abs(entry[2]) / (entry[0] * entry[1]))
    return (f"{what}: |Q| at {load * 1e15:g} fF, at most {DATA_SHARE:g} of C dV",
            abs(charge), DATA_SHARE * load * step, False)


def en_hand(params) -> tuple:
    """(Cf Vf, the output's own capacitance, the cell's current) from the cell's circuit."""
    caps = circuits.make(params).filter_caps()
    if not caps:
        raise MeasureError(f"{params.name}: no filter capacitor CF in the circuit")
    cf = sum(design.CMIM_DENSITY * c.params["w"] * c.params["l"] for c in caps)
    return cf * design.V_FILTER, design.CL_PER_EMITTER * params.nx, params.cell_current


def en_rows(entries, rising, params, what) -> list:
    """An EN edge against Cf Vf + (C + Cout) dV. The supply gives less when the tail turns on,
    because the filter capacitor and the falling output feed it, and more when it turns off.
    The charge is taken less the settled current over the whole window, so a slow EN edge
    adds the tail current for the time before the tail switches, at most the slowest ramp."""
    filter_charge, own, current = en_hand(params)
    ramp = max(grid.EN_SLEWS) / SLEW_SHARE

    def hand(entry):
        load, step, _ = entry
        return filter_charge + (load + own) * step

    # the sign of every edge
    if rising:
        worst = max(entries, key=lambda entry: entry[2])
        rows = [(f"{what}: greatest charge, at most 0 (the supply gives less)", worst[2], 0.0,
                 False)]
    else:
        worst = min(entries, key=lambda entry: entry[2])
        rows = [(f"{what}: least charge, at least 0 (the supply gives more)", worst[2], 0.0,
                 True)]

    # the sharpest edge at each load against the hand value
    least = {}
    for entry in entries:
        load = round(entry[0] * 1e18)
        if load not in least or abs(entry[2]) < abs(least[load][2]):
            least[load] = entry
    ratios = sorted(least.values(), key=lambda entry: abs(entry[2]) / hand(entry))
    low, high = ratios[0], ratios[-1]
    rows += [(f"{what}: least |Q| at {low[0] * 1e15:g} fF, at least {EN_BAND[0]:g} of Cf Vf + "
              f"(C + Cout) dV", abs(low[2]), EN_BAND[0] * hand(low), True),
             (f"{what}: least |Q| at {high[0] * 1e15:g} fF, at most {EN_BAND[1]:g} of Cf Vf + "
              f"(C + Cout) dV", abs(high[2]), EN_BAND[1] * hand(high), False)]

    # every edge against the hand value and the slowest ramp's tail charge
    greatest = max(entries, key=lambda entry: abs(entry[2]) / (hand(entry) + current * ramp))
    rows.append((f"{what}: |Q| at {greatest[0] * 1e15:g} fF, at most Cf Vf + (C + Cout) dV + "
                 f"Itail x {ramp * 1e12:.0f} ps", abs(greatest[2]),
                 hand(greatest) + current * ramp, False))
    return rows
