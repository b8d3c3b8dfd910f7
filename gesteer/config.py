"""The signoff configuration as one document."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ConfigError(ValueError):
    pass


def read(path) -> dict:
    """A configuration with its included files merged: lists joined (included first), tables
    merged, other keys from the including file."""
    path = Path(path)
    try:
        doc = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None
    merged = {}
    included = doc.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        _merge(merged, read(ROOT / name))
    _merge(merged, doc)
    return merged


def _merge(into: dict, doc: dict):
    for key, item in doc.items():
        if isinstance(item, list) and isinstance(into.get(key), list):
            into[key] = into[key] + item
        elif isinstance(item, dict) and isinstance(into.get(key), dict):
            into[key] = dict(into[key], **item)
        else:
            into[key] = item
