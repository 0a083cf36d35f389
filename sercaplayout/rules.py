# ----------------------------------------------------------------------
# rules.py  Layout rules on a finished GDS
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sercaplayout import pins, tech

RULE_NAMES = ("device_under_array", "guard_ring_closed")

# resistor markers of the kit, beside tech.LAYERS
MARKERS = {
    "PolyRes": (128, 0),
    "RES":     (24, 0),
}

ARRAY_GAP    = 3.0   # um, MIM shapes closer than this belong to one array
DEVICE_KINDS = ("gate", "diffusion", "resistor")
RING_KEYS    = ("name", "kind", "net", "inner", "width")
RING_LAYERS  = ("Activ", "Metal1")

# implant and well that a ring's Activ must lie inside, and outside
RING_KINDS = {
    "ptap": ("pSD", "NWell"),
    "ntap": ("NWell", "pSD"),
}
ARTICLE = {"ptap": "a", "ntap": "an"}

# conductors for net extraction, bottom up: (lower, cut, upper)
STACK = ([("Activ", "Cont", "Metal1"), ("GatPoly", "Cont", "Metal1")]
         + list(zip(tech.METALS, tech.VIAS, tech.METALS[1:]))
         + [("MIM", "Vmim", "TopMetal1")])
LABELLED = ["Activ", "GatPoly", *tech.METALS]


class RulesError(Exception):
    """An input that keeps a cell from a verdict."""


@dataclass(frozen=True, order=True)
class Violation:
    key: tuple
    text: str

    def __str__(self):
        return self.text


@dataclass
class Outcome:
    cell: str
    rule: str
    status: str                      # PASS, FAIL or n/a
    reason: str = ""
    violations: list = field(default_factory=list)

    def lines(self):
        head = f"{self.cell} {self.rule}: {self.status}"
        if self.reason:
            head += f" ({self.reason})"
        return [head] + [f"    {violation}" for violation in self.violations]


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

class Flat:
    """A top cell read from GDS and flattened, with its layers as regions."""

    def __init__(self, layout, top):
        self.layout  = layout
        self.top     = top
        self.dbu     = layout.dbu
        self.regions = {}
        self.netlist = None

    def spec(self, name):
        return MARKERS[name] if name in MARKERS else tech.LAYERS[name]

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.spec(name))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def box(self, values):
        x0, y0, x1, y1 = (round(value / self.dbu) for value in values)
        return db.Box(x0, y0, x1, y1)

    def length(self, value):
        return round(value / self.dbu)

    def text(self, box):
        values = (box.left, box.bottom, box.right, box.top)
        return "[" + ", ".join(f"{value * self.dbu:.3f}" for value in values) + "]"


def box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def load(path, name):
    """The top cell NAME of a GDS file, flattened."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: KLayout cannot read it ({error})") from None
    top = layout.cell(name)
    if top is None or not top.is_top():
        raise RulesError(f"{path} has no top cell {name}")
    top.flatten(True)
    return Flat(layout, top)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_rings(pin_list, path):
    """The ring records of a pin list, each checked for its keys and values."""
    records = pin_list["rings"]
    if not isinstance(records, list):
        raise ValueError(f"{path}: 'rings' is not a list")
    for index, ring in enumerate(records):
        if not isinstance(ring, dict):
            raise ValueError(f"{path}: ring record {index} is not a table")
        label = f"ring record {index} ({ring.get('name', 'unnamed')})"
        for key in RING_KEYS:
            if key not in ring:
                raise ValueError(f"{path}: {label} lacks '{key}'")
        if not isinstance(ring["name"], str) or not isinstance(ring["net"], str):
            raise ValueError(f"{path}: {label} has a name or net that is not a string")
        if ring["kind"] not in RING_KINDS:
            raise ValueError(f"{path}: {label} has unknown kind {ring['kind']!r}")
        inner = ring["inner"]
        if not (isinstance(inner, list) and len(inner) == 4 and all(map(_number, inner))
                and inner[0] < inner[2] and inner[1] < inner[3]):
            raise ValueError(f"{path}: {label} has no box [x0, y0, x1, y1] as 'inner'")
        if not _number(ring["width"]) or ring["width"] <= 0:
            raise ValueError(f"{path}: {label} has no positive 'width'")
    return records


def read_pin_list(path, name):
    try:
        pin_list = pins.read(path)
        if pin_list["cell"] != name:
            raise ValueError(f"{path}: the pin list is for cell {pin_list['cell']}, not {name}")
        return read_rings(pin_list, path)
    except (OSError, ValueError) as error:
        raise RulesError(str(error)) from None
    except (TypeError, AttributeError):
        raise RulesError(f"{path}: not a pin list") from None


# ----------------------------------------------------------------------
# device_under_array
# ----------------------------------------------------------------------

def array_hulls(flat):
    """Bounding box of each cluster of MIM shapes, sorted."""
    mim = flat.region("MIM")
    # Grow by one unit less than half the gap, so that arrays exactly
    # 3 um apart stay two arrays.
    reach = flat.length(ARRAY_GAP / 2) - 1
    clusters = mim.sized(reach).merged()
    hulls = [mim.interacting(db.Region(cluster)).bbox() for cluster in clusters.each()]
    return sorted(hulls, key=box_key)


def device_regions(flat):
    activ   = flat.region("Activ")
    gatpoly = flat.region("GatPoly")
    markers = flat.region("PolyRes") + flat.region("RES")
    return {
        "gate":      (gatpoly & activ).merged(),
        "diffusion": activ.overlapping(gatpoly),
        "resistor":  (gatpoly & markers).merged(),
    }


def device_under_array(flat):
    """Gates, device diffusions and resistor bodies that share area with an array hull."""
    regions = device_regions(flat)
    violations = []
    for hull in array_hulls(flat):
        area = db.Region(hull)
        for order, kind in enumerate(DEVICE_KINDS):
            for polygon in regions[kind].overlapping(area).each():
                box = polygon.bbox()
                violations.append(Violation(
                    (box_key(hull), order, box_key(box)),
                    f"{kind} {flat.text(box)} under array {flat.text(hull)}"))
    return sorted(violations)


# ----------------------------------------------------------------------
# guard_ring_closed
# ----------------------------------------------------------------------

def extract_nets(flat):
    """Metal1 region and label set of each net, from KLayout's netlist extraction."""
    if flat.netlist is not None:
        return flat.netlist
    layout, top = flat.layout, flat.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    conductors = {}
    for name in {layer for level in STACK for layer in level}:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            index = layout.layer(*tech.LAYERS[name])
        conductors[name] = l2n.make_polygon_layer(index, name)

    # Source and drain stay apart under the gate.
    diffusion = conductors["Activ"] - conductors["GatPoly"]
    l2n.register(diffusion, "diffusion")
    conductors["Activ"] = diffusion

    for region in conductors.values():
        l2n.connect(region)
    for lower, cut, upper in STACK:
        l2n.connect(conductors[lower], conductors[cut])
        l2n.connect(conductors[cut], conductors[upper])

    texts = []
    for name in LABELLED:
        number, _ = tech.LAYERS[name]
        index = layout.find_layer(number, tech.TEXT_DATATYPE)
        if index is None:
            continue
        text_layer = l2n.make_text_layer(index, f"{name}_label")
        l2n.connect(conductors[name], text_layer)
        texts.append(text_layer)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_cell_index(top.cell_index())
    nets = []
    for net in circuit.each_net():
        shapes = db.Shapes()
        for text_layer in texts:
            l2n.shapes_of_net(net, text_layer, True, shapes)
        labels = {shape.text_string for shape in shapes.each() if shape.is_text()}
        nets.append((l2n.shapes_of_net(net, conductors["Metal1"], True), labels))
    flat.netlist = nets
    return nets


def encloses(loop, inner):
    """Whether a merged region has a polygon with a hole around the whole inner box."""
    for polygon in loop.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(inner) - inside).is_empty():
                return True
    return False


def ring_violations(flat, ring):
    name, kind, net = ring["name"], ring["kind"], ring["net"]
    inner = flat.box(ring["inner"])
    width = flat.length(ring["width"])
    band = db.Region(inner.enlarged(width, width)) - db.Region(inner)
    violations = []

    def flag(order, detail, text):
        violations.append(Violation((name, order, detail), f"guard ring {name} {text}"))

    # closure
    shapes = {layer: (flat.region(layer) & band).merged() for layer in RING_LAYERS}
    for order, layer in enumerate(RING_LAYERS):
        if not encloses(shapes[layer], inner):
            flag(order, "", f"is open in {layer}")

    # implant and well
    inside, outside = RING_KINDS[kind]
    activ = shapes["Activ"]
    kind_text = f"is not {ARTICLE[kind]} {kind}"
    if not (activ - flat.region(inside)).is_empty():
        flag(2, "", f"{kind_text}: its Activ is not all inside {inside}")
    if not (activ & flat.region(outside)).is_empty():
        flag(3, "", f"{kind_text}: its Activ overlaps {outside}")

    # net of the Metal1 loop
    if not shapes["Metal1"].is_empty():
        for metal, labels in extract_nets(flat):
            if (metal & shapes["Metal1"]).is_empty() or labels == {net}:
                continue
            if labels:
                carried = ",".join(sorted(labels))
                flag(4, carried, f"carries net {carried}, declared {net}")
            else:
                flag(4, "", f"carries no label, declared {net}")
    return violations


def guard_ring_closed(flat, rings):
    """Open loops, wrong implant or well, and wrong nets of the declared rings."""
    violations = []
    for ring in rings:
        violations += ring_violations(flat, ring)
    return sorted(violations)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def judged(cell, rule, violations):
    return Outcome(cell, rule, "FAIL" if violations else "PASS", violations=violations)


def check_cell(name, build="build"):
    """Both rules on one built cell; RulesError when an input cannot be read."""
    build = Path(build)
    try:
        flat  = load(build / "gds" / f"{name}.gds", name)
        rings = read_pin_list(build / "pins" / f"{name}.json", name)

        if array_hulls(flat):
            under = judged(name, "device_under_array", device_under_array(flat))
        else:
            under = Outcome(name, "device_under_array", "n/a", "no capacitor array")

        if rings:
            closed = judged(name, "guard_ring_closed", guard_ring_closed(flat, rings))
        else:
            closed = Outcome(name, "guard_ring_closed", "n/a", "no ring declared")
    except RuntimeError as error:
        raise RulesError(f"KLayout: {error}") from None
    return [under, closed]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.rules",
                                     description="device_under_array and guard_ring_closed on built cells")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    counts = {"PASS": 0, "n/a": 0, "FAIL": 0, "ERROR": 0}
    for cell in args.cells:
        try:
            outcomes = check_cell(cell, args.build)
        except RulesError as error:
            print(f"{cell}: ERROR: {error}", flush=True)
            counts["ERROR"] += 1
            continue
        for outcome in outcomes:
            print("\n".join(outcome.lines()), flush=True)
            counts[outcome.status] += 1

    cells = f"{len(args.cells)} cell" + ("" if len(args.cells) == 1 else "s")
    print(f"rules: {cells}, " + ", ".join(f"{count} {status}" for status, count in counts.items()))
    return 1 if counts["FAIL"] or counts["ERROR"] else 0


if __name__ == "__main__":
    sys.exit(main())
