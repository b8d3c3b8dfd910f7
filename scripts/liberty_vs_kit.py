#!/usr/bin/env python3
"""Delays of the gesteer Liberty beside the kit's standard cells at one load."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gesteer import liberty, tech  # noqa: E402

KIT = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
# (gesteer cell, output, related pin, kit cell, kit output, kit related pin)
PAIRS = [
    ("gs_buf_1", "Y_P", "A_P", "sg13g2_buf_1", "X", "A"),
    ("gs_mux2_1", "Y_P", "A_P", "sg13g2_mux2_1", "X", "A0"),
    ("gs_mux2_1", "Y_P", "S_P", "sg13g2_mux2_1", "X", "S"),
    ("gs_dlat_1", "Q_P", "D_P", "sg13g2_dlhq_1", "Q", "D"),
    ("gs_dlat_1", "Q_P", "CK_P", "sg13g2_dlhq_1", "Q", "GATE"),
]


def arcs(top, cell, output, related):
    """Every timing group from RELATED to OUTPUT (the kit splits some by `when`)."""
    pin = top.one("cell", cell).one("pin", output)
    found = [timing for timing in pin.find("timing") if timing.attrs["related_pin"] == related]
    if not found:
        raise liberty.LibertyError(f"{cell}: no arc from {related} to {output}")
    return found


def delays(top, groups, slew_ns, load_pf):
    """Rise and fall delays, each the slowest of the groups."""
    return [max(liberty.lookup(top, timing.one(table), slew_ns, load_pf) for timing in groups
                if timing.find(table)) for table in ("cell_rise", "cell_fall")]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slew-ps", type=float, default=40.0)
    parser.add_argument("--load-ff", type=float, default=10.0)
    args = parser.parse_args(argv)
    slew, load = args.slew_ps * 1e-3, args.load_ff * 1e-3

    print("| corner | arc | gesteer rise / fall (ps) | kit arc | kit rise / fall (ps) |")
    print("|---|---|---|---|---|")
    for corner, kit_file in KIT.items():
        ours = liberty.parse((ROOT / "lib" / f"gesteer_{corner}.lib").read_text())
        kit = liberty.parse((tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
                             / kit_file).read_text())
        print(f"reading gesteer_{corner}.lib against {kit_file}", file=sys.stderr)
        for cell, output, related, kit_cell, kit_output, kit_related in PAIRS:
            mine = delays(ours, arcs(ours, cell, output, related), slew, load)
            theirs = delays(kit, arcs(kit, kit_cell, kit_output, kit_related), slew, load)
            print(f"| {corner} | {cell} {related} to {output} | "
                  f"{mine[0] * 1e3:.1f} / {mine[1] * 1e3:.1f} | "
                  f"{kit_cell} {kit_related} to {kit_output} | "
                  f"{theirs[0] * 1e3:.1f} / {theirs[1] * 1e3:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
