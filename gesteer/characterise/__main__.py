"""Characterise the default library and write its Liberty."""
import argparse
import os
import sys
from pathlib import Path

from ..measure import MeasureError
from ..params import ParamError
from ..spice import SpiceError
from .library import characterise, library_cells
from .setup import ROOT, SetupError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gesteer.characterise")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--cells", nargs="+", help="default: every cell with logic")
    parser.add_argument("--library", default=str(ROOT / "library.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        cells = library_cells(Path(args.library))
        if args.cells:
            unknown = set(args.cells) - {params.name for params in cells}
            if unknown:
                raise SetupError(f"no cell with logic named {', '.join(sorted(unknown))}")
            cells = [params for params in cells if params.name in args.cells]
        out = Path(args.out)
        texts = characterise(args.corners, cells, out / "runs", args.jobs)
    except (SetupError, MeasureError, SpiceError, ParamError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # write each corner's Liberty
    for corner, text in texts.items():
        path = out / f"gesteer_{corner}.lib"
        path.write_text(text)
        print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
