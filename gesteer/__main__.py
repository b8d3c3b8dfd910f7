"""Command line of gesteer."""
import argparse
import sys
from pathlib import Path

from . import fit
from .params import CellParams, ParamError, TYPES

EXIT_NOT_BUILT = 1
EXIT_BAD_INPUT = 2
EXIT_FILE_ERROR = 3

EXAMPLES = """\
examples:
  python -m gesteer cell buf --nx 1 --itail 100u --swing 0.3 --load rppd --levels 1 \\
      --switch on --out DIR          one cell, every view under DIR/build
  python -m gesteer library library.toml --out DIR
                                     every cell of a library
  python -m gesteer params buf --itail 100u
                                     check the cell and print its name

Every cell is checked before a file is written: its parameters, then its circuit and its
layout drawn in memory. params, cell and library run the same check, so they refuse the same
sets with the same message. A library's parameters are checked for every cell before the
first is drawn. A refusal prints the message on stderr and exits 2 without writing a file.
"""

RULES = """\
Keywords (type, load and switch) are lower case, as in the cell names. Numbers are written
in ASCII digits with an optional SI prefix (f, p, n, u, m or k, case-sensitive) and unit,
so micro is u: 100u, 1.2m, 300mV. Spaces may stand around a number and before its prefix
(100 u). In a library file nx, levels and sites are TOML integers (nx = 2), type, load and
switch are strings (switch = "on"), and itail and swing are numbers or strings with a prefix
(itail = "100u").

The views are written to a temporary folder in OUT and moved to OUT/build/ once every view
of every cell is written, so a failure leaves OUT as it was.

exit status:
  0  done
  1  a checked cell that the generator still could not build
  2  bad input: a refused parameter, library file or cell
  3  a file or folder that cannot be written or read; the message names it
"""


class BadInput(Exception):
    pass


def _cell_args(command):
    command.add_argument("type", help=f"cell type: {', '.join(TYPES)}")
    command.add_argument("--nx", help="npn13G2 emitters of each switching pair, 1..10 (default 1)")
    command.add_argument("--itail", help="tail current of each tree in whole uA, e.g. 150u "
                         "(default 100u)")
    command.add_argument("--swing", help="single-ended swing in whole mV, 200m..500m "
                         "(default 300m)")
    command.add_argument("--load", help="load resistor device: rppd or rsil (default rppd)")
    command.add_argument("--levels", help="tree height, 1 or 2 (default by type)")
    command.add_argument("--switch", help="NMOS tree switch in the tail: on or off (default on)")
    command.add_argument("--sites", help="fill only: width in sites, 1..64 (default 1)")


def _params(args) -> CellParams:
    return fit.check({"type": args.type, "nx": args.nx, "itail": args.itail,
                      "swing": args.swing, "load": args.load, "levels": args.levels,
                      "switch": args.switch, "sites": args.sites})


def _build(cells, out: Path) -> int:
    from .build import build_cells

    try:
        built = build_cells(cells, out)
    except (ValueError, NotImplementedError) as e:
        # checked, yet not drawn when writing
        print(f"gesteer: {e}", file=sys.stderr)
        return EXIT_NOT_BUILT
    except OSError as e:
        print(f"gesteer: cannot write {e.filename}: {e.strerror}", file=sys.stderr)
        return EXIT_FILE_ERROR
    for p, views in built:
        shown = ", ".join(f"{k} {v}" for k, v in (views or {}).items())
        print(f"{p.name}: {shown}" if shown else p.name)
    return 0


def cmd_params(args) -> int:
    print(_params(args).name)
    return 0


def cmd_cell(args) -> int:
    return _build([_params(args)], Path(args.out))


def cmd_library(args) -> int:
    from .library import LibraryError, load
    try:
        cells = load(args.library, check=fit.check)
    except LibraryError as e:
        raise BadInput(str(e)) from None
    return _build(cells, Path(args.out))


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python -m gesteer",
                                  description="SiGe HBT CML cells for IHP SG13G2",
                                  epilog=EXAMPLES + "\n" + RULES,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = top.add_subparsers(dest="command", required=True)

    # cell
    command = sub.add_parser("cell", help="build one cell from parameters",
                             description="Builds one cell from parameters: GDS, CDL, LEF "
                             "and Verilog under OUT/build/.", epilog=RULES,
                             formatter_class=argparse.RawDescriptionHelpFormatter)
    _cell_args(command)
    command.add_argument("--out", default=".", help="root folder of the build: views go "
                         "under OUT/build/ (default: the current folder)")
    command.set_defaults(func=cmd_cell)

    # library
    command = sub.add_parser("library", help="build every cell of a library file",
                             description="Builds every cell of a library file. Every cell "
                             "is checked before the first is built.", epilog=RULES,
                             formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("library", nargs="?", default="library.toml",
                         help="library file (default library.toml)")
    command.add_argument("--out", default=".", help="root folder (default: the current folder)")
    command.set_defaults(func=cmd_library)

    # params
    command = sub.add_parser("params", help="check a cell and print its name",
                             description="Checks the parameters, makes the circuit and draws "
                             "the layout in memory, as cell does, and prints the cell's name. "
                             "Nothing is written.", epilog=RULES,
                             formatter_class=argparse.RawDescriptionHelpFormatter)
    _cell_args(command)
    command.set_defaults(func=cmd_params)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except (ParamError, BadInput) as e:
        print(f"gesteer: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except OSError as e:
        # a file that the check reads, such as the Liberty of the Verilog delays
        print(f"gesteer: cannot read {e.filename}: {e.strerror}", file=sys.stderr)
        return EXIT_FILE_ERROR


if __name__ == "__main__":
    sys.exit(main())
