# ----------------------------------------------------------------------
# primitives/transmission_gate.py  CMOS switch with half-size dummies
# ----------------------------------------------------------------------

from dataclasses import dataclass

from sercaplayout import leaves as leafmod
from sercaplayout.layout import Canvas, box_union, grow
from sercaplayout.primitives import guard_ring
from sercaplayout.primitives.mos_row import (MIN_FINGER, VIA_PAD, Device, draw_bus, place_row,
                                             place_strapped_row, zone_height)
from sercaplayout.spice import Subckt
from sercaplayout.tech import RULES, snap

PORTS = ["A", "B", "phi", "phi_b", "VDD", "VSS"]

RING_MARGIN = 0.40     # device shapes to the ring's inner edge
LINE_WIDTH  = 0.30     # Metal2 clock lines and vertical connections
LINE_PITCH  = 0.55
ROUTE_PITCH = 1.20     # clock trunk to terminal vertical; wider than the rules ask, to cut coupling


@dataclass(frozen=True)
class TgateParams:
    nmos_w: float = 2.0
    pmos_w: float = 4.0
    l: float = 0.13
    nmos_ng: int = 2
    pmos_ng: int = 2
    dummies: bool = True

    def leaves(self):
        """Main and dummy leaves; dummies are half the main width."""
        main_n = leafmod.mos("nmos", self.nmos_w, self.l, self.nmos_ng)
        main_p = leafmod.mos("pmos", self.pmos_w, self.l, self.pmos_ng)
        if not self.dummies:
            return main_n, main_p, None, None
        dummy_n = _dummy("nmos", self.nmos_w, self.l, self.nmos_ng)
        dummy_p = _dummy("pmos", self.pmos_w, self.l, self.pmos_ng)
        return main_n, main_p, dummy_n, dummy_p

    def all_leaves(self):
        return [leaf for leaf in self.leaves() if leaf is not None]


def _dummy(device, w, l, ng):
    try:
        return leafmod.mos(device, w / 2, l, max(1, ng // 2))
    except leafmod.LeafError as error:
        fingers = "one finger" if ng == 1 else f"{ng} fingers"
        raise leafmod.LeafError(f"the half-size {device} dummy of a {w} um switch of {fingers} "
                                f"cannot be drawn ({error}); use more fingers or no dummies") from None


def strapped(params):
    """True where a finger is too narrow for the Metal2 buses over the row."""
    return any(leaf.finger_w < MIN_FINGER - 1e-9 for leaf in params.all_leaves())


def ring_row_gap(width=guard_ring.MIN_WIDTH):
    """Activ to Activ between the rows, for a ptap ring below and an ntap ring above."""
    return snap(2 * (RULES["Gat.c"] + RING_MARGIN + width) + RULES["NW.f"] + RULES["NW.e"] + 0.10)


def strapped_row_gap(width=guard_ring.MIN_WIDTH):
    """Activ to Activ between strapped rows, with the A and B buses of both rows between them."""
    return snap(ring_row_gap(width) - 2 * RULES["Gat.c"] + 2 * zone_height(2))


def ring_side_clearance(width=guard_ring.MIN_WIDTH):
    """Device shapes to the outer vertical wires, past a ring and its well."""
    return snap(RING_MARGIN + width + guard_ring.NWELL_ENCLOSURE + 0.50)


def _strip_nets(leaf, net_a, net_b):
    count = leaf.param("ng") + 1
    return [net_a if i % 2 == 0 else net_b for i in range(count)]


def _devices(params):
    """nmos and pmos rows, left to right: dummy on A, main switch, dummy on B."""
    main_n, main_p, dummy_n, dummy_p = params.leaves()
    n_devices = [Device("n", main_n, "phi", _strip_nets(main_n, "A", "B"))]
    p_devices = [Device("p", main_p, "phi_b", _strip_nets(main_p, "A", "B"))]
    if params.dummies:
        n_devices = ([Device("dna", dummy_n, "phi_b", _strip_nets(dummy_n, "A", "A"))] + n_devices +
                     [Device("dnb", dummy_n, "phi_b", _strip_nets(dummy_n, "B", "B"))])
        p_devices = ([Device("dpa", dummy_p, "phi", _strip_nets(dummy_p, "A", "A"))] + p_devices +
                     [Device("dpb", dummy_p, "phi", _strip_nets(dummy_p, "B", "B"))])
    return n_devices, p_devices


def switch_netlist(name, params):
    """Subcircuit of one transmission gate, the same for the layout and a schematic."""
    subckt = Subckt(name, list(PORTS))
    n_devices, p_devices = _devices(params)
    for device, bulk in [(d, "VSS") for d in n_devices] + [(d, "VDD") for d in p_devices]:
        nets = device.strips
        subckt.mos(device.name, device.leaf, nets[1], device.gate, nets[0], bulk)
    return subckt


def transmission_gate(name, params, leaves, row_gap=None, side_clearance=None):
    """Layout, subcircuit and ring regions of one transmission gate.

    The nmos row sits below with its gates contacted from below; the pmos
    row sits above with its gates contacted from above. The clock lines run
    outside the rows, so no clock shape overlaps a terminal's wiring. The
    A and B buses run over the fingers; where a finger is too narrow for
    them, every strip is strapped on Metal1 to buses between the rows.
    """
    narrow = strapped(params)
    if row_gap is None:
        row_gap = strapped_row_gap() if narrow else ring_row_gap()
    side_clearance = ring_side_clearance() if side_clearance is None else side_clearance
    canvas = Canvas(name)
    n_devices, p_devices = _devices(params)

    n_finger = max(d.leaf.finger_w for d in n_devices)
    p_finger = max(d.leaf.finger_w for d in p_devices)
    p_centre = snap(n_finger / 2 + row_gap + p_finger / 2)
    if narrow:
        n_row = place_strapped_row(canvas, leaves, n_devices, 0.0, 0.0, "below", ["A", "B"], [])
        p_row = place_strapped_row(canvas, leaves, p_devices, 0.0, p_centre, "above", ["A", "B"], [])
    else:
        n_row = place_row(canvas, leaves, n_devices, 0.0, 0.0, "below", "A", "B")
        p_row = place_row(canvas, leaves, p_devices, 0.0, p_centre, "above", "A", "B")

    subckt = switch_netlist(name, params)

    # outer vertical wires: A and phi on the left, B and phi_b on the right
    left = min(n_row.region[0], p_row.region[0])
    right = max(n_row.region[2], p_row.region[2])
    x_a = snap(left - side_clearance)
    x_phi = snap(x_a - ROUTE_PITCH)
    x_b = snap(right + side_clearance)
    x_phi_b = snap(x_b + ROUTE_PITCH)
    trunk_x = {"phi": x_phi, "phi_b": x_phi_b}

    # gate stubs and clock lines, nearest line for the main switch
    regions = {"nmos": [n_row.region], "pmos": [p_row.region]}
    lines = []
    for row, devices, side, key in [(n_row, n_devices, -1, "nmos"), (p_row, p_devices, +1, "pmos")]:
        edge = min(y for _, y in row.stubs.values()) if side < 0 else max(y for _, y in row.stubs.values())
        main_gate = devices[len(devices) // 2].gate
        nets = dict.fromkeys([main_gate] + [d.gate for d in devices])
        line_y = {net: snap(edge + side * (LINE_WIDTH + rank * LINE_PITCH)) for rank, net in enumerate(nets)}
        for net, y in line_y.items():
            xs = []
            for device in devices:
                if device.gate != net:
                    continue
                sx, sy = row.stubs[device.name]
                stub = canvas.rect("Metal1", sx - VIA_PAD / 2, min(sy, y), sx + VIA_PAD / 2, max(sy, y))
                pad = canvas.via(sx, y, "Metal1")
                regions[key] += [stub, pad]
                xs.append(sx)
            x0 = min(xs + [trunk_x[net]]) - LINE_WIDTH / 2
            x1 = max(xs + [trunk_x[net]]) + LINE_WIDTH / 2
            canvas.wire_h("Metal2", x0, x1, y, LINE_WIDTH)
            lines.append(y)

    y_low, y_high = min(lines) - LINE_WIDTH / 2, max(lines) + LINE_WIDTH / 2
    for net, x in trunk_x.items():
        box = canvas.wire_v("Metal2", x, y_low, y_high, LINE_WIDTH)
        canvas.pin(net, "Metal2", box, "clock")

    # source and drain buses and their verticals
    for net, x in [("A", x_a), ("B", x_b)]:
        n_bus, p_bus = n_row.buses[net], p_row.buses[net]
        draw_bus(canvas, n_bus, x_from=x - LINE_WIDTH / 2, x_to=x + LINE_WIDTH / 2)
        draw_bus(canvas, p_bus, x_from=x - LINE_WIDTH / 2, x_to=x + LINE_WIDTH / 2)
        box = canvas.wire_v("Metal2", x, n_bus[2] - VIA_PAD / 2, p_bus[2] + VIA_PAD / 2, LINE_WIDTH)
        canvas.pin(net, "Metal2", box, "signal")

    region_n = box_union(*regions["nmos"])
    region_p = box_union(*regions["pmos"])
    canvas.box("NWell", grow(region_p, RULES["NW.c"]))
    return canvas, subckt, {"nmos": region_n, "pmos": region_p}
