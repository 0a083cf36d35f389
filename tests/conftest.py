# ----------------------------------------------------------------------
# conftest.py  Shared paths, built views and geometry helpers
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from sercaplayout import design as designmod, pins
from sercaplayout.tech import LAYERS

ROOT   = Path(__file__).resolve().parents[1]
BUILD  = ROOT / "build"
CASES  = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "allpass.toml"

AREA_TOLERANCE = 1e-9   # um2


# ----------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------

def cell_names():
    return [entry["name"] for entry in designmod.load(DESIGN).get("test_cell", [])]


def built(path):
    """A file that make writes; its absence fails the test."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make in {ROOT} first")
    return path


def read_top(path):
    """The single top cell of a GDS file, and a flattened copy of it."""
    library = gdstk.read_gds(str(built(path)), unit=1e-6)
    tops = library.top_level()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells, expected one"
    top = tops[0]
    flat = top.copy(top.name + "_flat", deep_copy=True).flatten()
    return top, flat


def read_pins(name):
    return pins.read(built(BUILD / "pins" / f"{name}.json"))


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def drawn(cell, layer):
    number, datatype = LAYERS[layer]
    return [p for p in cell.polygons if p.layer == number and p.datatype == datatype]


def merged(cell, layer):
    return gdstk.boolean(drawn(cell, layer), [], "or")


def rectangle(box):
    return gdstk.rectangle(tuple(box[:2]), tuple(box[2:]))


def area(polygons):
    return sum(p.area() for p in polygons)


def overlaps(box, polygons):
    return area(gdstk.boolean(rectangle(box), polygons, "and")) > AREA_TOLERANCE


def island_nets(flat, pin_list, layer):
    """Names of the pins whose boxes fall on each merged island of a layer."""
    layer_pins = [pin for pin in pin_list if pin["layer"] == layer]
    nets = []
    for island in merged(flat, layer):
        nets.append({pin["name"] for pin in layer_pins if overlaps(pin["box"], [island])})
    return nets


def boxes_overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# ----------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------

def _environment(env, unset):
    environment = dict(os.environ)
    environment.update(env or {})
    for key in unset:
        environment.pop(key, None)
    return environment


def start_module(module, *args, env=None, unset=()):
    """Start `python -m module args` from the checkout, with changes to the environment."""
    return subprocess.Popen([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                            env=_environment(env, unset), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def finish(processes, timeout=120):
    """Wait for started runs, keyed as given; they run side by side to keep the tests fast."""
    results = {}
    for key, process in processes.items():
        stdout, stderr = process.communicate(timeout=timeout)
        results[key] = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    return results


def assert_refused(result, *words):
    """A non-zero exit with an error: message that names each word."""
    assert result.returncode != 0, f"exit 0 where a refusal was expected:\n{result.stdout}{result.stderr}"
    assert "Traceback" not in result.stderr, f"a crash, not a message:\n{result.stderr}"
    assert "error:" in result.stderr, f"no error message:\n{result.stderr}"
    for word in words:
        assert word in result.stderr, f"the message does not name '{word}':\n{result.stderr}"


def files_under(folder):
    folder = Path(folder)
    return sorted(p for p in folder.rglob("*") if p.is_file()) if folder.exists() else []
