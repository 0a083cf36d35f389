# ----------------------------------------------------------------------
# layout.py  gdstk helpers: shapes, vias, labels, leaves
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import gdstk

from sercaplayout import tech
from sercaplayout.tech import LAYERS, RULES, snap

ROLES = ("supply", "signal", "clock", "summing", "top_plate", "guard")

# Every GDS is written with this time in its header, so a rebuild is equal byte for byte.
GDS_TIMESTAMP = datetime(2000, 1, 1)


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple
    role: str

    def as_dict(self):
        return {"name": self.name, "layer": self.layer, "box": [round(v, 4) for v in self.box],
                "role": self.role}


@dataclass
class Ring:
    """A guard ring as declared in a pin list: kind, net and inner box."""
    name: str
    kind: str
    net: str
    inner: tuple
    width: float

    def as_dict(self):
        return {"name": self.name, "kind": self.kind, "net": self.net,
                "inner": [round(v, 4) for v in self.inner], "width": self.width}


def box_union(*boxes):
    boxes = [b for b in boxes if b is not None]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


class Canvas:
    """A gdstk cell under construction, with its pins and rings."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.rings = []
        self.arrays = []
        self.children = {}

    @property
    def name(self):
        return self.cell.name

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        number, kind = LAYERS[layer]
        if datatype is not None:
            kind = datatype
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        return (x0, y0, x1, y1)

    def box(self, layer, box):
        return self.rect(layer, *box)

    def wire_h(self, layer, x0, x1, y, width):
        return self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def wire_v(self, layer, x, y0, y1, width):
        return self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def contact(self, x, y, lower="Activ"):
        """One Cont centred at (x, y) with Metal1 over it."""
        half = RULES["Cnt.a"] / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)
        pad = half + RULES["M1.c1"]
        self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)
        return (x - half, y - half, x + half, y + half)

    def via(self, x, y, lower, upper=None):
        """Vias from metal `lower` up to metal `upper`, stacked at (x, y)."""
        start = tech.METALS.index(lower)
        stop = tech.METALS.index(upper) if upper else start + 1
        if stop <= start:
            raise ValueError(f"via from {lower} to {upper} goes nowhere")
        if stop > tech.METALS.index("Metal5"):
            raise ValueError("via stacks above Metal5 are not drawn by this helper")
        half = RULES["V1.a"] / 2
        pad = half + RULES["V1.c1"]
        for level in range(start, stop):
            self.rect(tech.VIAS[level], x - half, y - half, x + half, y + half)
            self.rect(tech.METALS[level], x - pad, y - pad, x + pad, y + pad)
            self.rect(tech.METALS[level + 1], x - pad, y - pad, x + pad, y + pad)
        return (x - pad, y - pad, x + pad, y + pad)

    # ------------------------------------------------------------------
    # Pins and labels
    # ------------------------------------------------------------------

    def pin(self, name, layer, box, role):
        """Record a pin on existing metal; its label is added by label_pins."""
        if role not in ROLES:
            raise ValueError(f"{self.name}: unknown pin role '{role}'")
        box = tuple(snap(v) for v in box)
        self.pins.append(Pin(name, layer, box, role))
        return box

    def export(self, child_pins, x, y, names=None):
        """Take pins of a placed child into this cell, renamed where asked."""
        names = names or {}
        for pin in child_pins:
            if names and pin.name not in names:
                continue
            box = (pin.box[0] + x, pin.box[1] + y, pin.box[2] + x, pin.box[3] + y)
            self.pin(names.get(pin.name, pin.name), pin.layer, box, pin.role)

    def label_pins(self):
        """Pin shapes and text labels of every pin, in this cell (the top)."""
        for pin in self.pins:
            number, _ = LAYERS[pin.layer]
            self.cell.add(gdstk.rectangle(pin.box[:2], pin.box[2:], layer=number,
                                          datatype=tech.PIN_DATATYPE))
            centre = ((pin.box[0] + pin.box[2]) / 2, (pin.box[1] + pin.box[3]) / 2)
            self.cell.add(gdstk.Label(pin.name, centre, layer=number, texttype=tech.TEXT_DATATYPE))

    def ring(self, ring):
        self.rings.append(ring)

    # ------------------------------------------------------------------
    # Hierarchy
    # ------------------------------------------------------------------

    def place(self, child, x=0.0, y=0.0, pins=None, prefix=None):
        """Reference a child cell (a gdstk cell or a Canvas) at (x, y)."""
        if isinstance(child, Canvas):
            cell = child.cell
            self.children[cell.name] = child
            for sub in child.children.values():
                self.children.setdefault(sub.cell.name if isinstance(sub, Canvas) else sub.name, sub)
            if prefix is not None:
                for ring in child.rings:
                    inner = (ring.inner[0] + x, ring.inner[1] + y, ring.inner[2] + x, ring.inner[3] + y)
                    self.rings.append(Ring(prefix + ring.name, ring.kind, ring.net, inner, ring.width))
        else:
            cell = child
            self.children[cell.name] = cell
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        return cell

    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        seen = set()

        def add(cell):
            if cell.name in seen:
                return
            seen.add(cell.name)
            lib.add(cell)
            for dependency in cell.dependencies(True):
                add(dependency)

        add(self.cell)
        return lib

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".gds.partial")
        self.library().write_gds(str(partial), timestamp=GDS_TIMESTAMP)
        partial.replace(path)
        return path

    def bbox(self):
        box = self.cell.bounding_box()
        return (box[0][0], box[0][1], box[1][0], box[1][1])


# ----------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------

@dataclass
class MosGeometry:
    """What the placer needs of a drawn MOS leaf, in the leaf's frame."""
    activ: tuple
    fingers: list                       # (x0, x1) of each gate finger
    strips: list                        # (x0, y0, x1, y1) of each source/drain Metal1 strip
    extent: tuple = field(default=None) # Activ, GatPoly and strips; implants and wells left out


class LeafLibrary:
    """Leaf cells read from build/leaves, one gdstk cell per leaf."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells = {}

    def cell(self, leaf):
        if leaf.name not in self.cells:
            path = self.folder / f"{leaf.name}.gds"
            if not path.is_file():
                raise FileNotFoundError(f"leaf {leaf.name} is not built ({path}); run make")
            library = gdstk.read_gds(str(path), unit=1e-6)
            matches = [c for c in library.cells if c.name == leaf.name]
            if len(matches) != 1 or len(library.cells) != 1:
                raise ValueError(f"{path} must hold exactly one cell named {leaf.name}")
            self.cells[leaf.name] = matches[0]
        return self.cells[leaf.name]

    def mos(self, leaf):
        cell = self.cell(leaf)

        def shapes(layer):
            number, kind = LAYERS[layer]
            found = {}
            for polygon in cell.get_polygons(layer=number, datatype=kind):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                key = tuple(round(v, 4) for v in (x0, y0, x1, y1))
                found[key] = key
            return sorted(found)

        activ = shapes("Activ")
        if not activ:
            raise ValueError(f"leaf {leaf.name} has no Activ")
        activ_box = box_union(*activ)
        fingers = sorted({(b[0], b[2]) for b in shapes("GatPoly")})
        strips = [b for b in shapes("Metal1") if b[1] <= activ_box[1] + 1e-6 and b[3] >= activ_box[3] - 1e-6]
        strips.sort()
        if len(fingers) != leaf.param("ng") or len(strips) != leaf.param("ng") + 1:
            raise ValueError(f"leaf {leaf.name}: found {len(fingers)} gates and {len(strips)} strips")
        extent = box_union(activ_box, *shapes("GatPoly"), *strips)
        return MosGeometry(activ_box, fingers, strips, extent)
