# ----------------------------------------------------------------------
# test_guard_ring.py  Guard ring limits, closure and contacts
# ----------------------------------------------------------------------

import itertools
import math

import gdstk
import pytest
from conftest import area, drawn, merged, rectangle

from sercaplayout.primitives.guard_ring import KINDS, RingError, check, guard_ring
from sercaplayout.tech import GRID, RULES

HALF_GRID = GRID / 2 + 1e-9
SLACK     = 1e-6   # um, float noise on rule comparisons

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

LIMITS = [
    ("inner x 0.595",   (0.0, 0.0, 0.595, 1.0), 0.30, False),
    ("inner y 0.595",   (0.0, 0.0, 1.0, 0.595), 0.30, False),
    ("inner x 0.60",    (0.0, 0.0, 0.60, 1.0),  0.30, True),
    ("inner y 0.60",    (0.0, 0.0, 1.0, 0.60),  0.30, True),
    ("width 0.295",     (0.0, 0.0, 1.0, 1.0),   0.295, False),
    ("width 0.30",      (0.0, 0.0, 1.0, 1.0),   0.30, True),
]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("inner, width, accepted", [c[1:] for c in LIMITS], ids=[c[0] for c in LIMITS])
def test_limit(kind, inner, width, accepted):
    if accepted:
        check(kind, inner, width)
        assert guard_ring("ring", kind, inner, "VSS", width).rings[0].width == width
    else:
        with pytest.raises(RingError):
            check(kind, inner, width)
        with pytest.raises(RingError):
            guard_ring("ring", kind, inner, "VSS", width)


def test_unknown_kind_refused():
    with pytest.raises(RingError, match="unknown ring kind"):
        guard_ring("ring", "pwell", (0.0, 0.0, 1.0, 1.0), "VSS")


# ----------------------------------------------------------------------
# Rings drawn in memory
# ----------------------------------------------------------------------

SHAPES = [
    ("0.6 square",                   (0.0, 0.0, 0.6, 0.6),          0.30),
    ("3.333 by 0.61",                (0.0, 0.0, 3.333, 0.61),       0.30),
    ("0.61 by 3.333",                (0.0, 0.0, 0.61, 3.333),       0.30),
    ("7.785 by 6.935 off origin",    (-1.005, 2.2, 6.78, 9.135),    0.30),
    ("3.333 by 0.61 width 0.5",      (0.0, 0.0, 3.333, 0.61),       0.50),
    ("3.333 by 0.61 width 0.305",    (0.0, 0.0, 3.333, 0.61),       0.305),
    ("off grid box width 0.305",     (0.123, -0.457, 3.456, 0.153), 0.305),
]

RINGS = [pytest.param(kind, inner, width, id=f"{kind} {label}")
         for kind in KINDS for label, inner, width in SHAPES]


def draw(kind, inner, width):
    canvas = guard_ring("ring", kind, inner, "VSS", width)
    return canvas, canvas.rings[0]


def contact_boxes(canvas):
    return [tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]) for p in drawn(canvas.cell, "Cont")]


def spacing(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


@pytest.mark.parametrize("kind, inner, width", RINGS)
def test_inner_box_snapped_by_half_grid_at_most(kind, inner, width):
    _, ring = draw(kind, inner, width)
    assert all(abs(a - b) <= HALF_GRID for a, b in zip(ring.inner, inner))


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
@pytest.mark.parametrize("kind, inner, width", RINGS)
def test_closed_loop(kind, inner, width, layer):
    canvas, ring = draw(kind, inner, width)
    loop = merged(canvas.cell, layer)
    assert len(loop) == 1, f"{layer} falls into {len(loop)} pieces"

    # the hole is what the bounding box holds beyond the loop, away from its edge
    (x0, y0), (x1, y1) = loop[0].bounding_box()
    holes = gdstk.boolean(rectangle((x0, y0, x1, y1)), loop, "not")
    assert len(holes) == 1, f"{layer} loop has {len(holes)} openings, expected one hole"
    (h0, k0), (h1, k1) = holes[0].bounding_box()
    assert x0 < h0 and y0 < k0 and h1 < x1 and k1 < y1, f"{layer} loop is open to the outside"
    assert area(gdstk.boolean(rectangle(ring.inner), holes, "not")) < 1e-9, \
        f"{layer} reaches into the inner box {ring.inner}"
    assert (h0, k0, h1, k1) == pytest.approx(ring.inner, abs=1e-6)


@pytest.mark.parametrize("kind, inner, width", RINGS)
def test_contact_spacing(kind, inner, width):
    canvas, _ = draw(kind, inner, width)
    boxes = contact_boxes(canvas)
    assert len(boxes) >= 4
    close = [(a, b, round(spacing(a, b), 4)) for a, b in itertools.combinations(boxes, 2)
             if spacing(a, b) < RULES["Cnt.b"] - SLACK]
    assert close == [], f"contacts under {RULES['Cnt.b']} um apart"


@pytest.mark.parametrize("kind, inner, width", RINGS)
def test_contact_enclosure(kind, inner, width):
    canvas, _ = draw(kind, inner, width)
    activ = merged(canvas.cell, "Activ")
    margin = RULES["Cnt.c"] - SLACK
    outside = [box for box in contact_boxes(canvas)
               if area(gdstk.boolean(rectangle((box[0] - margin, box[1] - margin,
                                                box[2] + margin, box[3] + margin)), activ, "not")) > 1e-9]
    assert outside == [], f"contacts with less than {RULES['Cnt.c']} um of Activ around them"


@pytest.mark.parametrize("kind, inner, width", RINGS)
def test_contact_size(kind, inner, width):
    canvas, _ = draw(kind, inner, width)
    size = RULES["Cnt.a"]
    wrong = [box for box in contact_boxes(canvas)
             if abs(box[2] - box[0] - size) > SLACK or abs(box[3] - box[1] - size) > SLACK]
    assert wrong == [], f"contacts that are not {size} um square: {wrong[:3]}"
