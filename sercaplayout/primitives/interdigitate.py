# ----------------------------------------------------------------------
# primitives/interdigitate.py  Common-centroid finger order, ring and ties
# ----------------------------------------------------------------------

from sercaplayout.layout import grow
from sercaplayout.primitives import guard_ring
from sercaplayout.primitives.mos_row import VIA_PAD, extend
from sercaplayout.primitives.transmission_gate import RING_MARGIN
from sercaplayout.tech import snap

JOIN_STEP   = 0.80      # row region to the first Metal3 join, and between joins


class MatchError(ValueError):
    """Sizes or counts that cannot be placed in common centroid."""


def finger_order(count_a, count_b):
    """A palindromic order of count_a A fingers and count_b B fingers.

    A palindrome puts both centroids on the row's centre. It exists when
    at most one count is odd; the odd one then takes the centre finger.
    Within each half the A fingers are spread evenly among the B fingers.
    """
    if count_a < 1 or count_b < 1:
        raise MatchError(f"finger counts must be at least 1, got {count_a} and {count_b}")
    if count_a % 2 and count_b % 2:
        raise MatchError(f"{count_a} and {count_b} fingers are both odd, so no order puts both "
                         "centroids on the centre; double both counts")
    half_a, half_b = count_a // 2, count_b // 2
    half = half_a + half_b
    left = ["B"] * half
    for i in range(half_a):
        left[int((i + 0.5) * half / half_a)] = "A"
    centre = ["A"] if count_a % 2 else ["B"] if count_b % 2 else []
    return left + centre + left[::-1]


def abba(fingers):
    """ABBA repeated: fingers per side, an even count."""
    if fingers < 2 or fingers % 2:
        raise MatchError(f"fingers per side must be even and at least 2, got {fingers}")
    return list("ABBA" * (fingers // 2))


def oriented(order, nets_a, nets_b):
    """Strip nets of each finger: left half as given, right half mirrored."""
    strips = []
    middle = (len(order) - 1) / 2
    for index, letter in enumerate(order):
        nets = list(nets_a if letter == "A" else nets_b)
        strips.append(nets[::-1] if index > middle else nets)
    return strips


def tie_dummies(canvas, ring_inner, ring_width, stubs, gate_side, bus):
    """Dummy gates and the dummy bus onto the ring's Metal1.

    Each dummy gate stub runs straight out to the ring side beyond it; the
    bus runs left to the ring's left side and drops a Via1 onto it.
    """
    x0, y0, x1, y1 = ring_inner
    centre = ring_width / 2
    y_ring = y0 - centre if gate_side == "below" else y1 + centre
    for sx, sy in stubs:
        canvas.rect("Metal1", sx - VIA_PAD / 2, min(sy, y_ring), sx + VIA_PAD / 2, max(sy, y_ring))
    if bus is not None:
        x_ring = snap(x0 - centre)
        extend(canvas, bus, x_ring)
        canvas.via(x_ring, bus[2], "Metal1")


def ring_for(name, device, region, net):
    """The tap ring of a row of devices: ptap around nmos, ntap around pmos."""
    kind = "ptap" if device == "nmos" else "ntap"
    inner = tuple(snap(v) for v in grow(region, RING_MARGIN))
    return guard_ring.guard_ring(f"{name}_{kind}", kind, inner, net), inner
