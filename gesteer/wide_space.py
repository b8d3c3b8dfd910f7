"""Space beside wide metal"""
import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech

# The kit's deck checks M1.e, M1.f, Mn.e and Mn.f as a separation between the metal and its
# own wide part. That separation finds no pair in which both lines are wide, such as a wide
# tie strip under a supply rail, so this check reads each rule as its text says.
METALS = {"Metal1": "M1", "Metal2": "Mn", "Metal3": "Mn", "Metal4": "Mn", "Metal5": "Mn"}


@dataclass(frozen=True)
class Rule:
    name: str           # M1.e, M3.f, ...
    layer: str
    space: float        # um
    width: float        # a line wider than this ...
    run: float          # ... over a parallel run longer than this


def rules(path=None) -> list:
    """The e and f rules of Metal1 to Metal5 with the values of the kit's rule table."""
    path = path or (tech.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
                    / "sg13g2_tech_default.json")
    values = json.loads(Path(path).read_text()).get("drc_rules", {})
    out = []
    for layer, key in METALS.items():
        number = layer[len("Metal"):]
        for letter in ("e", "f"):
            try:
                space, width, run = (float(values[f"{key}_{letter}{tail}"])
                                     for tail in ("", "_w", "_cr"))
            except KeyError as missing:
                raise ValueError(f"{path}: no value {missing} for M{number}.{letter}") from None
            out.append(Rule(f"M{number}.{letter}", layer, space, width, run))
    return out


def markers(region: db.Region, rule: Rule, dbu: float) -> list:
    """Edge pairs of REGION (database units) closer than the rule's space, over a parallel
    run longer than its run, where the run's edge on one side belongs to a line wider than
    the rule's width."""
    metal = region.merged()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half).edges()
    run = round(rule.run / dbu)
    pairs = metal.space_check(round(rule.space / dbu), False, db.Metrics.Euclidian, None,
                              run + 1, None)
    return [pair for pair in pairs.each()
            if any((db.Edges([edge]) & wide).length() > run for edge in (pair.first, pair.second))]


def check(layout: db.Layout, cell: db.Cell, rule_list=None) -> list:
    """(rule name, DEdgePair in um) of every marker in CELL, flattened."""
    found = []
    for rule in rule_list or rules():
        index = layout.find_layer(*tech.LAYERS[rule.layer])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        for pair in markers(region, rule, layout.dbu):
            found.append((rule.name, pair.to_dtype(layout.dbu)))
    return found


def check_gds(path, top=None) -> list:
    """check() on the top cell (or TOP) of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise ValueError(f"{path} holds no cell {top}")
    return check(layout, cell)
