# ----------------------------------------------------------------------
# primitives/mos_row.py  A row of MOS leaves with gates and buses
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from sercaplayout.layout import box_union
from sercaplayout.tech import RULES, snap

HALF_CONT  = RULES["Cnt.a"] / 2
BAR_POLY   = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]          # poly bar height around one contact row
BAR_METAL  = RULES["Cnt.a"] + 2 * RULES["M1.c1"]
VIA_PAD    = RULES["V1.a"] + 2 * RULES["V1.c1"]
MIN_OFFSET = 0.25                                         # bus centre from the row centre, at least
MAX_OFFSET = 1.00
MIN_FINGER = 2 * MIN_OFFSET + VIA_PAD                     # room for two Metal2 buses over a finger
DEVICE_GAP = 0.60                                         # Activ to Activ inside a row
PSD_END    = 0.30                                         # pSD past a pmos finger end, as the PCell draws it


class RowError(ValueError):
    """A row that the placer cannot draw."""


@dataclass
class Device:
    name: str       # instance name in the netlist
    leaf: object    # sercaplayout.leaves.Leaf
    gate: str
    strips: list    # net of each source/drain strip, left to right


@dataclass
class RowResult:
    stubs: dict = field(default_factory=dict)    # device name -> (x, y) at the gate bar's outer edge
    buses: dict = field(default_factory=dict)    # net -> (x0, x1, y)
    region: tuple = None                         # FEOL and Metal1 extent
    activ: tuple = None


def _gate_bar(canvas, geometry, x, y, side):
    """Poly bar over every finger end on one side, one contact per finger, Metal1 on top."""
    activ = geometry.activ
    centres = [x + (f0 + f1) / 2 for f0, f1 in geometry.fingers]
    half_poly = BAR_POLY / 2
    if side == "below":
        edge = y + activ[1] - RULES["Gat.c"]
        poly = (centres[0] - half_poly, edge - BAR_POLY, centres[-1] + half_poly, edge)
    else:
        edge = y + activ[3] + RULES["Gat.c"]
        poly = (centres[0] - half_poly, edge, centres[-1] + half_poly, edge + BAR_POLY)
    canvas.box("GatPoly", poly)
    yc = (poly[1] + poly[3]) / 2
    for cx in centres:
        canvas.rect("Cont", cx - HALF_CONT, yc - HALF_CONT, cx + HALF_CONT, yc + HALF_CONT)
    half_metal = BAR_METAL / 2
    metal = canvas.rect("Metal1", centres[0] - half_metal, yc - half_metal, centres[-1] + half_metal, yc + half_metal)
    stub_x = snap((centres[0] + centres[-1]) / 2)
    stub_y = metal[1] if side == "below" else metal[3]
    return (stub_x, stub_y), box_union(poly, metal)


@dataclass
class Placed:
    device: Device
    geometry: object
    dx: float
    dy: float
    activ: tuple


def _place_devices(canvas, leaves, devices, x0, y_centre, gate_side, gap):
    """Leaves left to right on one centre line, each with its gate bar.

    Returns the placed devices, the gate stubs by device name and the
    regions of every shape drawn.
    """
    kinds = {device.leaf.device for device in devices}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise RowError(f"a row holds nmos or pmos devices only, one kind at a time; got {sorted(kinds)}")
    if gate_side not in ("below", "above"):
        raise RowError(f"gate side must be below or above, not {gate_side}")
    placed, stubs, regions = [], {}, []
    x = x0
    for device in devices:
        geometry = leaves.mos(device.leaf)
        if len(device.strips) != len(geometry.strips):
            raise RowError(f"{device.name}: {len(device.strips)} strip nets for {len(geometry.strips)} strips")
        dx = snap(x - geometry.activ[0])
        dy = snap(y_centre - (geometry.activ[1] + geometry.activ[3]) / 2)
        canvas.place(leaves.cell(device.leaf), dx, dy)
        activ = (geometry.activ[0] + dx, geometry.activ[1] + dy, geometry.activ[2] + dx, geometry.activ[3] + dy)
        regions.append(activ)
        regions.append(tuple(v + (dx if i % 2 == 0 else dy) for i, v in enumerate(geometry.extent)))
        stubs[device.name], bar = _gate_bar(canvas, geometry, dx, dy, gate_side)
        regions.append(bar)
        placed.append(Placed(device, geometry, dx, dy, activ))
        x = activ[2] + gap
    return placed, stubs, regions


def _psd_over_row(canvas, placed):
    """One pSD over a pmos row, so no notch opens between its devices (pSD.b)."""
    if placed[0].device.leaf.device != "pmos":
        return
    row = box_union(*(p.activ for p in placed))
    canvas.rect("pSD", row[0] - RULES["pSD.c"], row[1] - PSD_END, row[2] + RULES["pSD.c"], row[3] + PSD_END)


def place_row(canvas, leaves, devices, x0, y_centre, gate_side, lower_net, upper_net, gap=DEVICE_GAP):
    """Place devices left to right, centred on y_centre, with two Metal2 buses."""
    for device in devices:
        if device.leaf.device in ("nmos", "pmos") and device.leaf.finger_w < MIN_FINGER - 1e-9:
            raise RowError(f"{device.name}: finger width {device.leaf.finger_w:.3f} um is under "
                           f"{MIN_FINGER:.2f} um, too narrow for the two Metal2 buses")
        unknown = [net for net in device.strips if net not in (lower_net, upper_net)]
        if unknown:
            raise RowError(f"{device.name}: strip net {unknown[0]} is neither {lower_net} nor {upper_net}")
    result = RowResult()
    placed, result.stubs, regions = _place_devices(canvas, leaves, devices, x0, y_centre, gate_side, gap)

    # buses as far apart as the narrowest finger allows, to cut their coupling
    narrowest = min(device.leaf.finger_w for device in devices)
    offset = min(MAX_OFFSET, max(MIN_OFFSET, snap(narrowest / 2 - VIA_PAD / 2 - 0.0025)))
    bus_y = {lower_net: snap(y_centre - offset), upper_net: snap(y_centre + offset)}
    vias = {lower_net: [], upper_net: []}
    for p in placed:
        for net, strip in zip(p.device.strips, p.geometry.strips):
            sx = snap(p.dx + (strip[0] + strip[2]) / 2)
            regions.append(canvas.via(sx, bus_y[net], "Metal1"))
            vias[net].append(sx)
    _psd_over_row(canvas, placed)

    for net, xs in vias.items():
        if xs:
            result.buses[net] = (min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, bus_y[net])
    result.region = box_union(*regions)
    result.activ = box_union(*(p.activ for p in placed))
    return result


def draw_bus(canvas, bus, x_from=None, x_to=None):
    """Metal2 bus over its vias, stretched to reach x_from and x_to."""
    x0, x1, y = bus
    if x_from is not None:
        x0 = min(x0, x_from)
    if x_to is not None:
        x1 = max(x1, x_to)
    return canvas.wire_h("Metal2", x0, x1, y, VIA_PAD)


# ----------------------------------------------------------------------
# Rows strapped to buses beside the row
# ----------------------------------------------------------------------

BUS_START  = 0.45                          # Activ edge to the first bus centre
BUS_PITCH  = VIA_PAD + RULES["Mn.b"]
LINE_WIDTH = 0.30                          # Metal2 gate lines
LINE_START = 0.30                          # gate bar edge to the first gate line centre
LINE_PITCH = 0.55


@dataclass
class StrappedRow:
    stubs: dict = field(default_factory=dict)    # device name -> (x, y) at the gate bar's outer edge
    buses: dict = field(default_factory=dict)    # net -> (x0, x1, y)
    lines: dict = field(default_factory=dict)    # gate net -> (x0, x1, y)
    region: tuple = None
    activ: tuple = None


def _long_enough(x0, x1, y, width):
    """A wire over a single via, stretched to the Metal2 minimum area (Mn.d)."""
    short = RULES["Mn.d"] / width - (x1 - x0)
    if short > 0:
        grow_by = snap(short / 2 + 0.0049)
        x0, x1 = x0 - grow_by, x1 + grow_by
    return (x0, x1, y)


def row_span(leaves, devices, gap=DEVICE_GAP):
    """Activ extent of a row, first device to last."""
    widths = [leaves.mos(device.leaf).activ[2] - leaves.mos(device.leaf).activ[0] for device in devices]
    return sum(widths) + gap * (len(widths) - 1)


def bus_levels(edge, side, nets):
    """Bus centres beside a row, nearest first; side is +1 above the row, -1 below."""
    return {net: snap(edge + side * (BUS_START + rank * BUS_PITCH)) for rank, net in enumerate(nets)}


def zone_height(count):
    """Activ edge to the far side of the last of count buses."""
    return BUS_START + (count - 1) * BUS_PITCH + VIA_PAD / 2


def place_strapped_row(canvas, leaves, devices, x0, y_centre, gate_side, bus_nets, line_nets,
                       gap=DEVICE_GAP):
    """Devices left to right; every strip runs out on Metal1 to its own Metal2 bus.

    The buses lie on the side away from the gates, nearest net first, so a
    finger of any width takes any number of nets. Gates are joined by
    Metal2 lines on the gate side, one per net of line_nets, nearest first.
    A device whose gate net is not in line_nets keeps a bare stub, for the
    caller to tie off.
    """
    for device in devices:
        unknown = [net for net in device.strips if net not in bus_nets]
        if unknown:
            raise RowError(f"{device.name}: strip nets {sorted(set(unknown))} have no bus")
    result = StrappedRow()
    placed, result.stubs, regions = _place_devices(canvas, leaves, devices, x0, y_centre, gate_side, gap)
    row = box_union(*(p.activ for p in placed))

    # strips out to the buses
    side = +1 if gate_side == "below" else -1
    edge = row[3] if side > 0 else row[1]
    levels = bus_levels(edge, side, bus_nets)
    vias = {net: [] for net in bus_nets}
    for p in placed:
        for net, strip in zip(p.device.strips, p.geometry.strips):
            sx0, sy0, sx1, sy1 = strip[0] + p.dx, strip[1] + p.dy, strip[2] + p.dx, strip[3] + p.dy
            y = levels[net]
            if side > 0:
                regions.append(canvas.rect("Metal1", sx0, sy1 - 0.01, sx1, y))
            else:
                regions.append(canvas.rect("Metal1", sx0, y, sx1, sy0 + 0.01))
            sx = snap((sx0 + sx1) / 2)
            regions.append(canvas.via(sx, y, "Metal1"))
            vias[net].append(sx)
    for net, xs in vias.items():
        if xs:
            bus = _long_enough(min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, levels[net], VIA_PAD)
            result.buses[net] = bus
            regions.append(draw_bus(canvas, bus))

    # gate lines
    stub_edge = (min(y for _, y in result.stubs.values()) if side > 0
                 else max(y for _, y in result.stubs.values()))
    for rank, net in enumerate(line_nets):
        y = snap(stub_edge - side * (LINE_START + rank * LINE_PITCH))
        xs = []
        for device in devices:
            if device.gate != net:
                continue
            sx, sy = result.stubs[device.name]
            regions.append(canvas.rect("Metal1", sx - VIA_PAD / 2, min(sy, y), sx + VIA_PAD / 2, max(sy, y)))
            regions.append(canvas.via(sx, y, "Metal1"))
            xs.append(sx)
        if not xs:
            raise RowError(f"gate line {net} joins no device")
        line = _long_enough(min(xs) - LINE_WIDTH / 2, max(xs) + LINE_WIDTH / 2, y, LINE_WIDTH)
        result.lines[net] = line
        regions.append(canvas.wire_h("Metal2", line[0], line[1], y, LINE_WIDTH))

    _psd_over_row(canvas, placed)
    result.region = box_union(*regions)
    result.activ = row
    return result


def extend(canvas, wire, x, layer="Metal2", width=VIA_PAD):
    """Stretch a horizontal wire (x0, x1, y) so that it reaches x."""
    x0, x1, y = wire
    x0, x1 = min(x0, x - width / 2), max(x1, x + width / 2)
    box = canvas.wire_h(layer, x0, x1, y, width)
    return (x0, x1, y), box


def join_vertical(canvas, x, y_from, y_to, layer="Metal3"):
    """A vertical on Metal3 with Via2 at both ends, joining two Metal2 wires."""
    canvas.via(x, y_from, "Metal2", layer)
    canvas.via(x, y_to, "Metal2", layer)
    half = VIA_PAD / 2
    return canvas.wire_v(layer, x, min(y_from, y_to) - half, max(y_from, y_to) + half, VIA_PAD)
