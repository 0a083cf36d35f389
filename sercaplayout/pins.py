# ----------------------------------------------------------------------
# pins.py  Pin list writer and reader
# ----------------------------------------------------------------------

import json
from pathlib import Path

from sercaplayout.layout import ROLES


def write(canvas, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "cell": canvas.name,
        "generator": generator,
        "pins": [pin.as_dict() for pin in canvas.pins],
        "rings": [ring.as_dict() for ring in canvas.rings],
        "arrays": canvas.arrays,
    }
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read(path):
    """Pin list of a cell; a missing or malformed file is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no pin list at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    for key in ("cell", "pins", "rings", "arrays"):
        if key not in data:
            raise ValueError(f"{path}: missing '{key}'")
    for pin in data["pins"]:
        if set(pin) != {"name", "layer", "box", "role"} or len(pin["box"]) != 4:
            raise ValueError(f"{path}: malformed pin {pin}")
        if pin["role"] not in ROLES:
            raise ValueError(f"{path}: pin {pin['name']} has unknown role {pin['role']}")
    return data
