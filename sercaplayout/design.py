# ----------------------------------------------------------------------
# design.py  Design parameter file reader
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

from sercaplayout import tech

KEYS = {"kit", "name", "filter", "transmission_gate", "capacitor_array", "floorplan", "ota", "test_cell"}


class DesignError(ValueError):
    """A design file that cannot be used."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    unknown = set(design) - KEYS
    if unknown:
        raise DesignError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    kit = design.get("kit")
    if kit != tech.KIT:
        raise DesignError(f"{path}: kit '{kit}' is not supported; sercaplayout draws for {tech.KIT} only")
    names = [entry.get("name") for entry in design.get("test_cell", [])]
    if any(not name for name in names):
        raise DesignError(f"{path}: every test_cell needs a name")
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: test cell names repeat")
    return design


def spelled(value):
    """A value as the design file spells it, so that a boolean never reads as True."""
    if isinstance(value, bool):
        return f"{str(value).lower()} (a boolean)"
    return repr(value)


def test_cell(design, name):
    for entry in design.get("test_cell", []):
        if entry["name"] == name:
            return entry
    raise DesignError(f"no test cell named '{name}' in the design")
