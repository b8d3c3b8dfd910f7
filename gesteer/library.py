"""Library files."""
import tomllib
from pathlib import Path

from .params import CellParams, ParamError

DEFAULT = "library.toml"


class LibraryError(ValueError):
    """A library file that cannot be read or holds a bad cell. The message names the file."""


def load(path=DEFAULT, check=CellParams.from_dict) -> list:
    """The checked CellParams of every [[cell]] table of a library file, whose keys are
    those of CellParams (type = "buf", itail = "100u", swing = 0.3, ...). `check` turns a
    table into CellParams or raises ParamError; fit.check also draws each cell in memory."""
    path = Path(path)

    # read and parse
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such library file") from None
    except OSError as e:
        raise LibraryError(f"{path}: cannot be read: {e.strerror or e}") from None
    try:
        doc = tomllib.loads(text.decode("utf-8"))
    except UnicodeDecodeError as e:
        raise LibraryError(f"{path}: not UTF-8 text: {e}") from None
    except tomllib.TOMLDecodeError as e:
        raise LibraryError(f"{path}: not valid TOML: {e}") from None

    # [[cell]] tables only
    extra = sorted(k for k in doc if k != "cell")
    if extra:
        raise LibraryError(f"{path}: unknown key {extra[0]!r} (a library holds only "
                           f"[[cell]] tables)")
    cells = doc.get("cell")
    if cells is None or cells == []:
        raise LibraryError(f"{path}: holds no [[cell]]")
    if not isinstance(cells, list) or not all(isinstance(c, dict) for c in cells):
        raise LibraryError(f"{path}: 'cell' must be an array of tables, [[cell]]")

    # check each cell and its name
    out, seen = [], {}
    for i, c in enumerate(cells, 1):
        where = f"{path}: cell {i} ({c.get('type', 'no type')})"
        try:
            p = check(c)
        except ParamError as e:
            raise LibraryError(f"{where}: {e}") from None
        if p.name in seen:
            raise LibraryError(f"{where}: its name {p.name} is that of cell {seen[p.name]} "
                               f"too")
        seen[p.name] = i
        out.append(p)
    return out
