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


def place_row(canvas, leaves, devices, x0, y_centre, gate_side, lower_net, upper_net, gap=DEVICE_GAP):
    """Place devices left to right, centred on y_centre, with two Metal2 buses."""
    kinds = {device.leaf.device for device in devices}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise RowError(f"a row holds nmos or pmos devices only, one kind at a time; got {sorted(kinds)}")
    result = RowResult()

    # buses as far apart as the narrowest finger allows, to cut their coupling
    narrowest = min(device.leaf.finger_w for device in devices)
    offset = min(MAX_OFFSET, max(MIN_OFFSET, snap(narrowest / 2 - VIA_PAD / 2 - 0.0025)))
    bus_y = {lower_net: snap(y_centre - offset), upper_net: snap(y_centre + offset)}
    vias = {lower_net: [], upper_net: []}
    regions = []
    activs = []
    x = x0
    for device in devices:
        geometry = leaves.mos(device.leaf)
        width = geometry.activ[3] - geometry.activ[1]
        if width < MIN_FINGER - 1e-9:
            raise RowError(f"{device.name}: finger width {width:.3f} um is under {MIN_FINGER:.2f} um, "
                           "too narrow for the two Metal2 buses")
        if len(device.strips) != len(geometry.strips):
            raise RowError(f"{device.name}: {len(device.strips)} strip nets for {len(geometry.strips)} strips")
        dx = snap(x - geometry.activ[0])
        dy = snap(y_centre - (geometry.activ[1] + geometry.activ[3]) / 2)
        canvas.place(leaves.cell(device.leaf), dx, dy)
        activ = (geometry.activ[0] + dx, geometry.activ[1] + dy, geometry.activ[2] + dx, geometry.activ[3] + dy)
        activs.append(activ)
        regions.append(activ)
        regions.append(tuple(v + (dx if i % 2 == 0 else dy) for i, v in enumerate(geometry.extent)))

        stub, bar = _gate_bar(canvas, geometry, dx, dy, gate_side)
        result.stubs[device.name] = stub
        regions.append(bar)

        for net, strip in zip(device.strips, geometry.strips):
            if net not in bus_y:
                raise RowError(f"{device.name}: strip net {net} is neither {lower_net} nor {upper_net}")
            sx = snap(dx + (strip[0] + strip[2]) / 2)
            pad = canvas.via(sx, bus_y[net], "Metal1")
            vias[net].append(sx)
            regions.append(pad)
        x = activ[2] + gap

    # one pSD over a pmos row, so no notch opens between its devices (pSD.b)
    if kinds == {"pmos"}:
        row = box_union(*activs)
        canvas.rect("pSD", row[0] - RULES["pSD.c"], row[1] - PSD_END, row[2] + RULES["pSD.c"], row[3] + PSD_END)

    for net, xs in vias.items():
        if xs:
            result.buses[net] = (min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, bus_y[net])
    result.region = box_union(*regions)
    result.activ = box_union(*activs)
    return result


def draw_bus(canvas, bus, x_from=None, x_to=None):
    """Metal2 bus over its vias, stretched to reach x_from and x_to."""
    x0, x1, y = bus
    if x_from is not None:
        x0 = min(x0, x_from)
    if x_to is not None:
        x1 = max(x1, x_to)
    return canvas.wire_h("Metal2", x0, x1, y, VIA_PAD)
