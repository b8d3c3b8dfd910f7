"""Views of the cells."""
import errno
import os
import shutil
import tempfile
from pathlib import Path

from . import cdl, circuits, layout, lef, verilog

KINDS = ("gds", "cdl", "lef", "verilog")


class NotBuilt(ValueError):
    """A checked cell that the generator still could not draw or write."""


def build_cell(params, root: Path) -> dict:
    """Writes the GDS, CDL, LEF and Verilog of a cell and the site LEF under ROOT/build/,
    and returns the path of each view by kind."""
    root = Path(root)
    circuit = circuits.make(params)

    # draw first, so that a layout error leaves no file
    drawing = layout.generate(circuit, params)

    # one folder per view
    out = {k: root / "build" / k for k in KINDS}
    for p in out.values():
        p.mkdir(parents=True, exist_ok=True)
    name = circuit.name
    files = {
        "gds": out["gds"] / f"{name}.gds",
        "cdl": out["cdl"] / f"{name}.cdl",
        "lef": out["lef"] / f"{name}.lef",
        "verilog": out["verilog"] / f"{name}.v",
    }

    # write the views, the LEF from the written GDS
    drawing.write(files["gds"])
    files["cdl"].write_text(cdl.write(circuit))
    files["lef"].write_text(lef.write(files["gds"], name, circuit.pins))
    files["verilog"].write_text(verilog.write(params))
    (out["lef"] / "gesteer_site.lef").write_text(lef.site_lef())
    if drawing.note:
        print(f"{name}: {drawing.note}")
    return files


def build_cells(cells, root: Path) -> list:
    """Writes the views of every cell under ROOT/build/ and returns (params, files) of each
    cell, with files by kind as build_cell gives them.

    The views go to a temporary folder in ROOT first and are moved into the kind folders
    of ROOT/build/ once every cell is written, one file at a time, so that the views of
    other cells stay. On any error ROOT is left as it was: an OSError names the file or
    folder under ROOT/build/ that could not be written, and a cell that the generator
    could not draw or write raises NotBuilt naming the cell."""
    root = Path(root)
    target = root / "build"
    made = _make_folders(root)
    stage = None
    try:
        # make the temporary folder beside ROOT/build
        try:
            stage = Path(tempfile.mkdtemp(prefix=".build-", dir=root))
        except OSError as e:
            raise OSError(e.errno, e.strerror, str(target)) from None

        # write every view of every cell, then move them into place
        try:
            built = []
            for params in cells:
                try:
                    files = build_cell(params, stage)
                except (ValueError, NotImplementedError) as e:
                    raise NotBuilt(f"{params.name} not built: {e}") from e
                built.append((params, files))
            _move_in(stage / "build", target, stage / "replaced")
        finally:
            shutil.rmtree(stage, ignore_errors=True)
    except OSError as e:
        _remove_folders(made)
        raise _renamed(e, stage, target) from None
    except BaseException:
        _remove_folders(made)
        raise
    return [(params, {kind: target / kind / path.name for kind, path in files.items()})
            for params, files in built]


def _make_folders(path: Path) -> list:
    """Makes the folder path and its missing parents, and returns those it made, outermost
    first. An error leaves none of them."""
    missing = []
    while not path.exists():
        missing.append(path)
        path = path.parent
    if not path.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(path))
    made = []
    try:
        for folder in reversed(missing):
            folder.mkdir()
            made.append(folder)
    except BaseException:
        _remove_folders(made)
        raise
    return made


def _remove_folders(made: list) -> None:
    for folder in reversed(made):
        try:
            folder.rmdir()
        except OSError:
            pass


def _move_in(source: Path, target: Path, spare: Path) -> None:
    """Moves each file of the kind folders of source to the same place under target, and
    a file it replaces to spare. An error moves every file back."""
    made, moved = [], []
    try:
        for folder in sorted(source.iterdir()):
            made += _make_folders(target / folder.name)
            for path in sorted(folder.iterdir()):
                place = target / folder.name / path.name

                # refuse a folder in the way, and set a file aside to put back on an error
                if place.is_dir() and not place.is_symlink():
                    raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR),
                                            str(place))
                if place.exists() or place.is_symlink():
                    aside = spare / folder.name / path.name
                    aside.parent.mkdir(parents=True, exist_ok=True)
                    os.replace(place, aside)
                    moved.append((place, aside))

                os.replace(path, place)
                moved.append((path, place))
    except BaseException:
        for before, after in reversed(moved):
            try:
                os.replace(after, before)
            except OSError:
                pass
        _remove_folders(made)
        raise


def _renamed(error: OSError, stage, target: Path) -> OSError:
    """The error with the file it names shown where it was to go under target."""
    if error.filename is None:
        shown = target
    else:
        path = Path(os.fsdecode(error.filename))
        shown = path
        if stage is not None and path.is_relative_to(stage / "build"):
            shown = target / path.relative_to(stage / "build")
        elif stage is not None and path.is_relative_to(stage):
            shown = target
    return OSError(error.errno, error.strerror or str(error), str(shown))
