"""Library files."""
import json
import re
import tomllib
from pathlib import Path

from .params import CellParams, ParamError

DEFAULT = "library.toml"

# TOML type of each key's value, and how it is written
TOML_TYPES = {
    "type": ("string", 'type = "buf"'),
    "nx": ("integer", "nx = 2"),
    "itail": ("number", 'itail = "100u"'),
    "swing": ("number", 'swing = "300m"'),
    "load": ("string", 'load = "rppd"'),
    "levels": ("integer", "levels = 2"),
    "switch": ("string", 'switch = "on"'),
    "sites": ("integer", "sites = 4"),
}


class LibraryError(ValueError):
    """A library file that cannot be read or holds a bad cell. The message names the file."""


def load(path=DEFAULT, check=None) -> list:
    """The checked CellParams of every [[cell]] table of a library file, whose keys are
    those of CellParams (type = "buf", itail = "100u", swing = 0.3, ...), each value of the
    TOML type of TOML_TYPES. The parameters and names of every cell are checked first. Then
    `check`, when given, takes each table and returns its CellParams or raises ParamError;
    fit.check draws each cell in memory."""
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
    where = [f"{path}: cell {i} ({c.get('type', 'no type')})" for i, c in enumerate(cells, 1)]

    # check the parameters and name of every cell
    out, seen = [], {}
    for i, c in enumerate(cells, 1):
        try:
            for key, value in c.items():
                _check_type(key, value)
            p = CellParams.from_dict(c)
        except ParamError as e:
            raise LibraryError(f"{where[i - 1]}: {e}") from None
        if p.name in seen:
            raise LibraryError(f"{where[i - 1]}: its name {p.name} is that of cell "
                               f"{seen[p.name]} too")
        seen[p.name] = i
        out.append(p)

    # then run the given check on each
    if check is not None:
        for i, c in enumerate(cells, 1):
            try:
                check(c)
            except ParamError as e:
                raise LibraryError(f"{where[i - 1]}: {e}") from None
    return out


def _check_type(key: str, value) -> None:
    """ParamError when value is not of the TOML type that key takes. Keys that no cell
    takes are left to CellParams."""
    if key not in TOML_TYPES:
        return
    want, example = TOML_TYPES[key]
    kind = _kind(value)
    if kind == want or (want == "number" and kind in ("integer", "float", "string")):
        return

    # say what to write instead
    if want == "integer" and kind == "string" and re.fullmatch(r" *[0-9]+ *", value):
        instead = f"{key} = {int(value)}"
    elif want == "integer" and kind == "float" and float(value).is_integer():
        instead = f"{key} = {int(value)}"
    elif key == "switch" and kind == "boolean":
        instead = f'switch = "{"on" if value else "off"}"'
    elif want == "number":
        instead = f"a number or a string with an SI prefix, as {example}"
    else:
        instead = f"{'a whole number' if want == 'integer' else 'a string'}, as {example}"
    article = "an" if kind[0] in "aeiou" else "a"
    raise ParamError(f"{key} {_shown(value)} is {article} {kind}; write {instead}")


def _kind(value) -> str:
    if isinstance(value, bool):
        return "boolean"
    for kind, types in (("integer", int), ("float", float), ("string", str),
                        ("array", list), ("table", dict)):
        if isinstance(value, types):
            return kind
    return "date or time"


def _shown(value) -> str:
    """value as TOML writes it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, (list, dict)):
        return json.dumps(value, default=str, ensure_ascii=False)
    return str(value)
