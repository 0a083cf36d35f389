# ----------------------------------------------------------------------
# primitives/guard_ring.py  Closed ptap and ntap guard rings
# ----------------------------------------------------------------------

import math

from sercaplayout.layout import Canvas, Ring
from sercaplayout.tech import RULES, snap

KINDS = ("ptap", "ntap")

MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]      # one contact row
MIN_INNER = 0.60                                     # pSD.b notch, pSD.l and Act.e hold above this
CORNER_CLEAR = 0.20                                  # first contact from the corner square (Cnt.b)
PSD_ENCLOSURE = RULES["pSD.c1"]
NWELL_ENCLOSURE = RULES["NW.e"]


class RingError(ValueError):
    """A ring that cannot meet the kit's rules."""


def outer_margin(kind, width=MIN_WIDTH):
    """Distance from the inner box to the ring's outermost drawn edge."""
    return width + (PSD_ENCLOSURE if kind == "ptap" else NWELL_ENCLOSURE)


def check(kind, inner, width):
    if kind not in KINDS:
        raise RingError(f"unknown ring kind '{kind}'; known kinds: {', '.join(KINDS)}")
    if width < MIN_WIDTH - 1e-9:
        raise RingError(f"ring width {width} um is under {MIN_WIDTH:.2f} um (Cnt.a plus two Cnt.c)")
    x0, y0, x1, y1 = inner
    if x1 - x0 < MIN_INNER - 1e-9 or y1 - y0 < MIN_INNER - 1e-9:
        raise RingError(f"ring inner box {x1 - x0:.3f} by {y1 - y0:.3f} um is under {MIN_INNER} um "
                        "a side (pSD.b, pSD.l, Act.e)")


def _contacts(canvas, start, stop, fixed, horizontal):
    """A row of contacts along one side, centred between start and stop."""
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    fixed = snap(fixed)                     # an odd ring width puts the centre line off grid
    span = (stop - start) - 2 * CORNER_CLEAR
    count = max(1, math.floor((span - RULES["Cnt.a"]) / pitch) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    for i in range(count):
        along = round(first + i * pitch, 4)
        if horizontal:
            canvas.contact(along, fixed)
        else:
            canvas.contact(fixed, along)


def guard_ring(name, kind, inner, net, width=MIN_WIDTH):
    """A closed tap ring whose Activ inner edge is the given box."""
    inner = tuple(snap(v) for v in inner)
    width = snap(width)
    check(kind, inner, width)
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    canvas = Canvas(name)

    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for side in sides:
        canvas.box("Activ", side)
        canvas.box("Metal1", side)

    # contacts along the straight parts only
    _contacts(canvas, x0, x1, (Y0 + y0) / 2, True)
    _contacts(canvas, x0, x1, (y1 + Y1) / 2, True)
    _contacts(canvas, y0, y1, (X0 + x0) / 2, False)
    _contacts(canvas, y0, y1, (x1 + X1) / 2, False)

    if kind == "ptap":
        e = PSD_ENCLOSURE
        for (a, b, c, d) in [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]:
            canvas.rect("pSD", a - e, b - e, c + e, d + e)
    else:
        e = NWELL_ENCLOSURE
        canvas.rect("NWell", X0 - e, Y0 - e, X1 + e, Y1 + e)

    canvas.pin(net, "Metal1", sides[0], "guard")
    canvas.ring(Ring(name, kind, net, inner, width))
    return canvas
