# ----------------------------------------------------------------------
# primitives/cascode_mirror.py  Interdigitated cascode current mirror
# ----------------------------------------------------------------------

from dataclasses import dataclass

from sercaplayout import leaves as leafmod
from sercaplayout.layout import Canvas, box_union
from sercaplayout.primitives import guard_ring
from sercaplayout.primitives.interdigitate import (JOIN_STEP, MatchError, finger_order, oriented, ring_for,
                                                   tie_dummies)
from sercaplayout.primitives.mos_row import (VIA_PAD, Device, extend, join_vertical, place_strapped_row,
                                             row_span, zone_height)
from sercaplayout.spice import Subckt
from sercaplayout.tech import RULES, snap

MAX_DUMMIES = 4
MAX_FINGERS = 64


@dataclass(frozen=True)
class MirrorParams:
    device: str = "nmos"
    w: float = 1.0              # one finger of the mirror
    l: float = 2.0
    ratio: tuple = (1, 4)       # fingers of the input and the output side
    cascode_w: float = 1.0      # one finger of the cascode
    cascode_l: float = 0.5
    dummies: int = 1            # dummy fingers at each end of both rows

    @property
    def rail(self):
        return "VSS" if self.device == "nmos" else "VDD"

    @property
    def ports(self):
        return ["IN", "OUT", "VCAS", self.rail]

    def leaves(self):
        """Mirror finger, cascode finger and their dummies (None without dummies)."""
        mirror = leafmod.mos(self.device, self.w, self.l, 1)
        cascode = leafmod.mos(self.device, self.cascode_w, self.cascode_l, 1)
        if not self.dummies:
            return mirror, cascode, None, None
        return (mirror, cascode,
                leafmod.mos(self.device, round(self.w * self.dummies, 4), self.l, self.dummies),
                leafmod.mos(self.device, round(self.cascode_w * self.dummies, 4), self.cascode_l, self.dummies))

    def all_leaves(self):
        return list(dict.fromkeys(leaf for leaf in self.leaves() if leaf is not None))


def check(params):
    if params.device not in ("nmos", "pmos"):
        raise MatchError(f"a cascode mirror is nmos or pmos, not {params.device}")
    ratio = tuple(params.ratio)
    if len(ratio) != 2 or any(isinstance(v, bool) or not isinstance(v, int) for v in ratio):
        raise MatchError(f"ratio must be two whole finger counts, input and output, got {params.ratio!r}")
    if min(ratio) < 1 or sum(ratio) > MAX_FINGERS:
        raise MatchError(f"ratio {ratio[0]}:{ratio[1]} must have at least one finger a side and "
                         f"{MAX_FINGERS} in all")
    finger_order(*ratio)
    if isinstance(params.dummies, bool) or not isinstance(params.dummies, int) \
            or not 0 <= params.dummies <= MAX_DUMMIES:
        raise MatchError(f"dummies must lie in 0 to {MAX_DUMMIES} fingers at each end, got {params.dummies!r}")
    try:
        params.leaves()
    except leafmod.LeafError as error:
        raise MatchError(str(error)) from None
    return params


def cascode_mirror(name, params, leaves):
    """Layout and subcircuit of a low-voltage cascode mirror inside its tap ring.

    The mirror row sits below with its gates on the IN line beneath it;
    the cascode row sits above with its gates on the VCAS line over it.
    Both rows keep the same palindromic finger order, so each side's
    mirror and cascode fingers share one centroid. Between the rows run
    the buses, from the bottom: the mirror row's rail, NA and NB, then
    the cascode row's rail (with dummies only), NB, NA, OUT and IN.
    Metal3 verticals join NA on the left, NB on the right, and the IN
    line to the IN bus on the far left.
    """
    check(params)
    rail = params.rail
    canvas = Canvas(name)
    subckt = Subckt(name, params.ports)
    mirror, cascode, dummy_m, dummy_c = params.leaves()
    order = finger_order(*params.ratio)

    # devices of both rows, left to right
    def row_devices(prefix, finger, dummy, gate, nets_a, nets_b):
        devices = []
        if dummy:
            devices.append(Device(f"{prefix}dl", dummy, rail, [rail] * (params.dummies + 1)))
        for index, (letter, nets) in enumerate(zip(order, oriented(order, nets_a, nets_b))):
            devices.append(Device(f"{prefix}{letter.lower()}{index}", finger, gate, nets))
        if dummy:
            devices.append(Device(f"{prefix}dr", dummy, rail, [rail] * (params.dummies + 1)))
        return devices

    lower = row_devices("m", mirror, dummy_m, "IN", [rail, "NA"], [rail, "NB"])
    upper = row_devices("c", cascode, dummy_c, "VCAS", ["NA", "IN"], ["NB", "OUT"])
    lower_nets = [rail, "NA", "NB"]
    upper_nets = ["IN", "OUT", "NA", "NB"] + ([rail] if dummy_c else [])

    # rows centred on one axis, with both bus zones between them
    low = place_strapped_row(canvas, leaves, lower, snap(-row_span(leaves, lower) / 2), 0.0, "below",
                             lower_nets, ["IN"])
    upper_bottom = (low.activ[3] + zone_height(len(lower_nets)) + RULES["Mn.b"] +
                    zone_height(len(upper_nets)))
    high = place_strapped_row(canvas, leaves, upper, snap(-row_span(leaves, upper) / 2),
                              snap(upper_bottom + params.cascode_w / 2), "above", upper_nets, ["VCAS"])

    # joins between the bus zones
    left = min(low.region[0], high.region[0])
    right = max(low.region[2], high.region[2])
    x_na, x_in, x_nb = snap(left - JOIN_STEP), snap(left - 2 * JOIN_STEP), snap(right + JOIN_STEP)
    joins = []
    for net, x in (("NA", x_na), ("NB", x_nb)):
        extend(canvas, low.buses[net], x)
        extend(canvas, high.buses[net], x)
        joins.append(join_vertical(canvas, x, low.buses[net][2], high.buses[net][2]))
    extend(canvas, low.lines["IN"], x_in, width=VIA_PAD)
    extend(canvas, high.buses["IN"], x_in)
    joins.append(join_vertical(canvas, x_in, low.lines["IN"][2], high.buses["IN"][2]))

    # ring, dummy ties and the rail
    region = box_union(low.region, high.region, *joins)
    ring, inner = ring_for(name, params.device, region, rail)
    canvas.place(ring, 0, 0, prefix="")
    canvas.export(ring.pins, 0, 0)
    tie_dummies(canvas, inner, guard_ring.MIN_WIDTH, [low.stubs[d.name] for d in lower if d.gate == rail],
                "below", low.buses[rail])
    tie_dummies(canvas, inner, guard_ring.MIN_WIDTH, [high.stubs[d.name] for d in upper if d.gate == rail],
                "above", high.buses.get(rail))

    for net, (x0, x1, y) in (("IN", high.buses["IN"]), ("OUT", high.buses["OUT"]), ("VCAS", high.lines["VCAS"])):
        canvas.pin(net, "Metal2", (x0, y - VIA_PAD / 2, x1, y + VIA_PAD / 2), "signal")
    for pin in canvas.pins:
        if pin.name == rail:
            pin.role = "supply"

    for device in lower + upper:
        if device.gate == rail:
            subckt.mos(device.name, device.leaf, rail, rail, rail, rail)
        elif device in lower:
            subckt.mos(device.name, device.leaf, _net(device, ("NA", "NB")), "IN", rail, rail)
        else:
            subckt.mos(device.name, device.leaf, _net(device, ("IN", "OUT")), "VCAS",
                       _net(device, ("NA", "NB")), rail)
    return canvas, subckt


def _net(device, choices):
    return next(net for net in device.strips if net in choices)
