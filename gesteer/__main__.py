"""Command line of gesteer.

    python -m gesteer cell buf --nx 1 --itail 100u --swing 0.3 --load rppd --levels 1 \\
        --switch on [--out DIR]          one cell from parameters: every view under DIR/build
    python -m gesteer library [library.toml] [--out DIR]
                                         every cell of a library
    python -m gesteer params buf --itail 100u ...
                                         checks the parameters and prints the cell's name

Every parameter (and every cell of a library) is checked before anything is written: bad
input prints a message on stderr and exits 2, writing no file.
"""
import argparse
import sys
from pathlib import Path

from .params import CellParams, ParamError, TYPES

EXIT_BAD_INPUT = 2


class BadInput(Exception):
    pass


def _cell_args(sp):
    sp.add_argument("type", help=f"cell type: {', '.join(TYPES)}")
    sp.add_argument("--nx", help="npn13G2 emitters of each switching pair, 1..10 (default 1)")
    sp.add_argument("--itail", help="tail current of each tree, e.g. 100u (default 100u)")
    sp.add_argument("--swing", help="single-ended swing in V, 0.2..0.5 (default 0.3)")
    sp.add_argument("--load", help="load resistor device: rppd or rsil (default rppd)")
    sp.add_argument("--levels", help="tree height, 1 or 2 (default by type)")
    sp.add_argument("--switch", help="NMOS tree switch in the tail: on or off (default on)")
    sp.add_argument("--sites", help="fill only: width in sites, 1..64 (default 1)")


def _params(a) -> CellParams:
    return CellParams.checked(type=a.type, nx=a.nx, itail=a.itail, swing=a.swing,
                              load=a.load, levels=a.levels, switch=a.switch, sites=a.sites)


def _buildable(cells) -> None:
    """Every cell has a circuit and a Verilog model (both pure, nothing written), so that a
    type not built yet stops the run before its first file."""
    from . import circuits, verilog
    for p in cells:
        try:
            circuits.make(p)
            verilog.write(p)
        except (NotImplementedError, ValueError) as e:
            raise BadInput(f"{p.name}: {e}; nothing written") from None


def _build(cells, out: Path) -> int:
    _buildable(cells)
    try:
        from .build import build_cell        # the build module (GDS, CDL, LEF, Verilog)
    except ModuleNotFoundError as e:
        if e.name != f"{__package__}.build":
            raise
        print("gesteer: the build module (gesteer.build) is missing; nothing written",
              file=sys.stderr)
        return 1
    for p in cells:
        try:
            views = build_cell(p, out)
        except (ValueError, NotImplementedError) as e:
            # within the parameters' ranges, but the generator cannot make it (yet)
            print(f"gesteer: {p.name} not built: {e}", file=sys.stderr)
            return 1
        shown = ", ".join(f"{k} {v}" for k, v in (views or {}).items())
        print(f"{p.name}: {shown}" if shown else p.name)
    return 0


def cmd_params(a) -> int:
    print(_params(a).name)
    return 0


def cmd_cell(a) -> int:
    return _build([_params(a)], Path(a.out))


def cmd_library(a) -> int:
    from .library import LibraryError, load
    try:
        cells = load(a.library)
    except LibraryError as e:
        raise BadInput(str(e)) from None
    return _build(cells, Path(a.out))


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m gesteer",
                                 description="SiGe HBT CML cells for IHP SG13G2")
    sub = ap.add_subparsers(dest="command", required=True)
    sp = sub.add_parser("cell", help="build one cell from parameters")
    _cell_args(sp)
    sp.add_argument("--out", default=".", help="root folder of the build: views go under "
                    "OUT/build/ (default: the current folder)")
    sp.set_defaults(func=cmd_cell)
    sp = sub.add_parser("library", help="build every cell of a library file")
    sp.add_argument("library", nargs="?", default="library.toml",
                    help="library file (default library.toml)")
    sp.add_argument("--out", default=".", help="root folder (default: the current folder)")
    sp.set_defaults(func=cmd_library)
    sp = sub.add_parser("params", help="check parameters and print the cell's name")
    _cell_args(sp)
    sp.set_defaults(func=cmd_params)
    return ap


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    try:
        return a.func(a)
    except (ParamError, BadInput) as e:
        print(f"gesteer: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT


if __name__ == "__main__":
    sys.exit(main())
