# ----------------------------------------------------------------------
# primitives/differential_pair.py  Interdigitated ABBA pair in a ring
# ----------------------------------------------------------------------

from dataclasses import dataclass

from sercaplayout import leaves as leafmod
from sercaplayout.layout import Canvas
from sercaplayout.primitives import guard_ring
from sercaplayout.primitives.interdigitate import MatchError, abba, oriented, ring_for, tie_dummies
from sercaplayout.primitives.mos_row import VIA_PAD, Device, place_strapped_row
from sercaplayout.spice import Subckt

PORTS       = ["DA", "DB", "GA", "GB", "S", "B"]
MAX_DUMMIES = 4


@dataclass(frozen=True)
class PairParams:
    device: str = "pmos"
    w: float = 8.0          # each side, all its fingers
    l: float = 0.5
    fingers: int = 4        # each side
    dummies: int = 1        # dummy fingers at each end of the row

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 4)

    def finger_leaf(self):
        return leafmod.mos(self.device, self.finger_w, self.l, 1)

    def dummy_leaf(self):
        if not self.dummies:
            return None
        return leafmod.mos(self.device, round(self.finger_w * self.dummies, 4), self.l, self.dummies)

    def all_leaves(self):
        return [leaf for leaf in (self.finger_leaf(), self.dummy_leaf()) if leaf is not None]


def check(params):
    if params.device not in ("nmos", "pmos"):
        raise MatchError(f"a differential pair is nmos or pmos, not {params.device}")
    for key in ("fingers", "dummies"):
        value = getattr(params, key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise MatchError(f"{key} must be a whole number, got {value!r}")
    abba(params.fingers)
    if not 0 <= params.dummies <= MAX_DUMMIES:
        raise MatchError(f"dummies must lie in 0 to {MAX_DUMMIES} fingers at each end, got {params.dummies}")
    try:
        params.all_leaves()
    except leafmod.LeafError as error:
        raise MatchError(f"w {params.w} um over {params.fingers} fingers: {error}") from None
    return params


def differential_pair(name, params, leaves):
    """Layout and subcircuit of an ABBA pair with common source, inside its tap ring.

    Gates are contacted below the row and joined by the GA and GB lines;
    source and drains run up to the S, DA and DB buses above it. Dummies
    at both ends have gate, source and drain on the bulk net B, which is
    the ring's net.
    """
    check(params)
    canvas = Canvas(name)
    subckt = Subckt(name, list(PORTS))
    finger = params.finger_leaf()
    dummy = params.dummy_leaf()
    order = abba(params.fingers)

    devices = []
    if dummy:
        devices.append(Device("dl", dummy, "B", ["B"] * (params.dummies + 1)))
    for index, (letter, nets) in enumerate(zip(order, oriented(order, ["S", "DA"], ["S", "DB"]))):
        devices.append(Device(f"{letter.lower()}{index}", finger, f"G{letter}", nets))
    if dummy:
        devices.append(Device("dr", dummy, "B", ["B"] * (params.dummies + 1)))

    bus_nets = ["S", "DA", "DB"] + (["B"] if dummy else [])
    row = place_strapped_row(canvas, leaves, devices, 0.0, 0.0, "below", bus_nets, ["GA", "GB"])

    ring, inner = ring_for(name, params.device, row.region, "B")
    canvas.place(ring, 0, 0, prefix="")
    canvas.export(ring.pins, 0, 0)
    dummy_stubs = [row.stubs[d.name] for d in devices if d.gate == "B"]
    tie_dummies(canvas, inner, guard_ring.MIN_WIDTH, dummy_stubs, "below", row.buses.get("B"))

    for net in ("S", "DA", "DB"):
        x0, x1, y = row.buses[net]
        canvas.pin(net, "Metal2", (x0, y - VIA_PAD / 2, x1, y + VIA_PAD / 2), "signal")
    for net, (x0, x1, y) in row.lines.items():
        canvas.pin(net, "Metal2", (x0, y - VIA_PAD / 2, x1, y + VIA_PAD / 2), "signal")
    for pin in canvas.pins:
        if pin.name == "B":
            pin.role = "supply"

    for device in devices:
        drain = next((net for net in device.strips if net != "S"), device.strips[0])
        source = "S" if "S" in device.strips else device.strips[0]
        subckt.mos(device.name, device.leaf, drain, device.gate, source, "B")
    return canvas, subckt
