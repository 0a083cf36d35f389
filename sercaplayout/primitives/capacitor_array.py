# ----------------------------------------------------------------------
# primitives/capacitor_array.py  Common-centroid cmim array with dummy ring
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from sercaplayout import leaves as leafmod
from sercaplayout.layout import Canvas
from sercaplayout.spice import Subckt
from sercaplayout.tech import snap

SIDES = ("p", "n")
DUMMY = "dummy"

# ----------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------

PLATE_OVERHANG = 0.60   # Metal5 bottom plate past MIM, as the PCell draws it (Mim.c)
PLATE_GAP      = 0.80   # Metal5 to Metal5 between sites (0.6 for wide metal, Mn.f)
PITCH_EXTRA    = 2 * PLATE_OVERHANG + PLATE_GAP

LINE_WIDTH     = 2.00   # TopMetal2 top-plate line (TM2.a)
LINE_PITCH     = 4.00   # TM2.a plus TM2.b
VIA2_SIZE      = 0.90   # TopVia2 (TV2.a)
VIA2_ENCLOSURE = 0.50   # TopMetal1 and TopMetal2 around TopVia2 (TV2.c, TV2.d)
PLATE_INSET    = 0.33   # the PCell's TopMetal1 plate inside MIM for a 12 um unit; checked per leaf
BOTTOM_OFFSET  = 2.00   # Metal4 bottom-plate line halfway between two TopMetal2 lines
BOTTOM_WIDTH   = 1.00

VIA_SIZE       = 0.19   # Via3 and Via4 (Vn.a)
VIA_SPACE      = 0.22   # Vn.b
VIA_ENCLOSURE  = 0.05   # Mn.c1

TOP_TRUNK      = 2.00   # TopMetal1 trunk, wide enough for one TopVia2
TOP_SPACE      = 1.64   # TM1.b
BOTTOM_TRUNK   = 1.00   # Metal3 trunk
BOTTOM_SPACE   = 1.00
TRUNK_CLEAR    = 1.00   # ring's Metal5 edge to the first Metal3 trunk, and Metal3 to TopMetal1 trunks

STRAP_WIDTH    = 2.00   # ring straps of TopMetal1 and Metal5
TIE_WIDTH      = 3.00   # dummy tie of TopMetal1 over Metal5 below the corner unit
TIE_DEPTH      = 3.20
TOPVIA1_SIZE   = 0.42   # TV1.a
TOPVIA1_SPACE  = 0.42   # TV1.b


class ArrayError(ValueError):
    """Parameters from which no array can be drawn."""


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ArrayParams:
    name: str
    unit_side: float
    rows: int
    columns: int
    groups: tuple               # ((group, units per side), ...)
    ring: int = 1
    section: tuple = ()         # (("m", group), ("n", group), ("h", group)) for the section's array

    @property
    def pitch(self):
        return snap(self.unit_side + PITCH_EXTRA)

    @property
    def dummy_net(self):
        return f"{self.name}_{DUMMY}"

    def leaf(self):
        return leafmod.make("cmim", w=self.unit_side, l=self.unit_side)

    def nets(self, group, side):
        return f"{group}_{side}_top", f"{group}_{side}_bot"

    def ports(self):
        ports = []
        for group, _ in self.groups:
            for side in SIDES:
                ports += list(self.nets(group, side))
        return ports + [self.dummy_net]


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def top_line_count(unit_side):
    """TopMetal2 lines that fit over one unit, each with a TopVia2 on the plate."""
    margin = PLATE_INSET + VIA2_ENCLOSURE + VIA2_SIZE / 2
    return max(0, math.floor((unit_side - 2 * margin) / LINE_PITCH + 1e-9) + 1)


def check(params):
    if not params.name.isidentifier():
        raise ArrayError(f"array name '{params.name}' must be a plain identifier")
    for key in ("rows", "columns", "ring"):
        value = getattr(params, key)
        if not _whole(value) or value < 1:
            raise ArrayError(f"array {params.name}: {key} must be a whole number of at least 1, got {value!r}")
    if (params.rows * params.columns) % 2:
        raise ArrayError(f"array {params.name}: rows times columns must be even, so that every site "
                         "has a point-symmetric partner")
    if not params.groups:
        raise ArrayError(f"array {params.name}: no capacitor groups")
    names = [group for group, _ in params.groups]
    for group, units in params.groups:
        if not (isinstance(group, str) and group.isidentifier()) or group == DUMMY:
            raise ArrayError(f"array {params.name}: group name {group!r} is not usable")
        if not _whole(units):
            raise ArrayError(f"array {params.name}: group {group} needs a whole number of units, got {units!r}")
        if units < 1:
            raise ArrayError(f"array {params.name}: group {group} has {units} units; every group needs at least one")
    if len(set(names)) != len(names):
        raise ArrayError(f"array {params.name}: group names repeat")
    needed = 2 * sum(units for _, units in params.groups)
    sites = params.rows * params.columns
    if needed > sites:
        raise ArrayError(f"array {params.name}: the groups need {needed} units for both sides, "
                         f"but a {params.rows} by {params.columns} grid holds {sites}")
    for role, group in params.section:
        if role not in ("m", "n", "h") or group not in names:
            raise ArrayError(f"array {params.name}: section role {role} = {group!r} names no group")
    try:
        params.leaf()
    except leafmod.LeafError as error:
        raise ArrayError(f"array {params.name}: {error}") from None
    if top_line_count(params.unit_side) < 1:
        raise ArrayError(f"array {params.name}: a {params.unit_side} um unit holds no top-plate line")
    return params


# ----------------------------------------------------------------------
# Common-centroid placement
# ----------------------------------------------------------------------

def point_pairs(rows, columns):
    """Every interior site with its partner mirrored through the array centre."""
    pairs = []
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if (r, c) < partner:
                pairs.append(((r, c), partner))
    return pairs


def _moments(sites, rows, columns):
    found = {}
    for (r, c), member in sites.items():
        if member == DUMMY:
            continue
        dy, dx = r - (rows - 1) / 2, c - (columns - 1) / 2
        m = found.setdefault(member, [0, 0.0, 0.0, 0.0])
        m[0] += 1
        m[1] += dy
        m[2] += dx
        m[3] += dy * dy + dx * dx
    return found


def _cost(sites, rows, columns, limit):
    per_row = {}
    for (r, _), member in sites.items():
        per_row.setdefault(r, set()).add(member)
    crowding = sum(max(0, len(members) - limit) for members in per_row.values())
    moments = _moments(sites, rows, columns)
    offset = sum((m[1] / m[0]) ** 2 + (m[2] / m[0]) ** 2 for m in moments.values())
    spread = [m[3] / m[0] for m in moments.values()]
    mean = sum(spread) / len(spread)
    return crowding * 1e6 + offset * 1e2 + sum((s - mean) ** 2 for s in spread)


def _sites(slots, items):
    sites = {}
    for (a, b), (first, second) in zip(slots, items):
        sites[a] = first
        sites[b] = second
    return sites


def placement(params, limit=None):
    """Interior sites {(row, column): member}, members being GROUP_SIDE or dummy.

    Every pair of units of a group sits on a point-symmetric pair of sites,
    so a group with an even count has its centroid exactly at the centre.
    The odd unit of a group on side p and the odd unit of the same group on
    side n share one point-symmetric pair, as near the centre as possible.
    Pairs are then exchanged while that brings the groups' spread from the
    centre closer together, without more groups in a row than the unit
    holds top-plate lines.
    """
    rows, columns = params.rows, params.columns
    limit = top_line_count(params.unit_side) if limit is None else limit
    items = []
    for group, units in params.groups:
        items += [(f"{group}_p", f"{group}_p")] * (units // 2) + [(f"{group}_n", f"{group}_n")] * (units // 2)
    for group, units in params.groups:
        if units % 2:
            items.append((f"{group}_p", f"{group}_n"))
    slots = point_pairs(rows, columns)
    slots.sort(key=lambda pair: -((pair[0][0] - (rows - 1) / 2) ** 2 + (pair[0][1] - (columns - 1) / 2) ** 2))
    items += [(DUMMY, DUMMY)] * (len(slots) - len(items))

    best = _cost(_sites(slots, items), rows, columns, limit)
    improved = True
    while improved:
        improved = False
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                if items[i] == items[j]:
                    continue
                items[i], items[j] = items[j], items[i]
                cost = _cost(_sites(slots, items), rows, columns, limit)
                if cost < best - 1e-9:
                    best, improved = cost, True
                else:
                    items[i], items[j] = items[j], items[i]

    sites = _sites(slots, items)
    crowded = {r: members for r, members in _row_members(sites).items() if len(members) > limit}
    if crowded:
        row, members = sorted(crowded.items())[0]
        raise ArrayError(f"array {params.name}: row {row} needs {len(members)} top-plate lines, but a "
                         f"{params.unit_side} um unit holds {limit}; use more rows or a larger unit")
    return sites


def _row_members(sites):
    per_row = {}
    for (r, _), member in sorted(sites.items()):
        per_row.setdefault(r, [])
        if member not in per_row[r]:
            per_row[r].append(member)
    return per_row


def centroids(sites, rows, columns):
    """Centroid offset of every member from the array centre, in site pitches."""
    return {member: (m[1] / m[0], m[2] / m[0]) for member, m in _moments(sites, rows, columns).items()}


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _via_array(canvas, via, x, y, lower, upper, count=2):
    """A square of vias centred at (x, y), with both metals around it."""
    span = count * VIA_SIZE + (count - 1) * VIA_SPACE
    start = x - span / 2
    for i in range(count):
        for j in range(count):
            x0 = start + i * (VIA_SIZE + VIA_SPACE)
            y0 = y - span / 2 + j * (VIA_SIZE + VIA_SPACE)
            canvas.rect(via, x0, y0, x0 + VIA_SIZE, y0 + VIA_SIZE)
    half = span / 2 + VIA_ENCLOSURE
    canvas.rect(lower, x - half, y - half, x + half, y + half)
    canvas.rect(upper, x - half, y - half, x + half, y + half)


def _via2(canvas, x, y):
    half = VIA2_SIZE / 2
    canvas.rect("TopVia2", x - half, y - half, x + half, y + half)


def _plate_inset(leaf_cell, unit_side):
    """TopMetal1 plate inset of the drawn leaf; a narrower plate would break the line slots."""
    from sercaplayout.tech import LAYERS
    number, kind = LAYERS["TopMetal1"]
    boxes = [p.bounding_box() for p in leaf_cell.polygons if p.layer == number and p.datatype == kind]
    if len(boxes) != 1:
        raise ArrayError(f"leaf {leaf_cell.name} must hold one TopMetal1 plate, found {len(boxes)}")
    (x0, y0), (x1, y1) = boxes[0]
    inset = max(x0, y0, unit_side - x1, unit_side - y1)
    if inset > PLATE_INSET + 1e-6:
        raise ArrayError(f"leaf {leaf_cell.name}: TopMetal1 plate lies {inset:.3f} um inside MIM, "
                         f"more than the {PLATE_INSET} um that the line slots assume")


def capacitor_array(params, leaves):
    """Layout, subcircuit and array record of one array, both sides and the dummy ring."""
    check(params)
    sites = placement(params)
    leaf = params.leaf()
    leaf_cell = leaves.cell(leaf)
    _plate_inset(leaf_cell, params.unit_side)

    canvas = Canvas(f"capacitor_array_{params.name}")
    subckt = Subckt(canvas.name, params.ports())
    unit, pitch, ring = params.unit_side, params.pitch, params.ring
    total_rows, total_columns = params.rows + 2 * ring, params.columns + 2 * ring
    slots = top_line_count(unit)
    top_y = [unit / 2 + LINE_PITCH * (k - (slots - 1) / 2) for k in range(slots)]
    bottom_y = [y + BOTTOM_OFFSET for y in top_y]

    def origin(i, j):
        return j * pitch, i * pitch

    def centre(i, j):
        x, y = origin(i, j)
        return snap(x + unit / 2), snap(y + unit / 2)

    # units
    count = 0
    members = {}
    for i in range(total_rows):
        for j in range(total_columns):
            interior = ring <= i < ring + params.rows and ring <= j < ring + params.columns
            member = sites[(i - ring, j - ring)] if interior else DUMMY
            members[(i, j)] = member
            canvas.place(leaf_cell, *origin(i, j))
            if member == DUMMY:
                top = bottom = params.dummy_net
            else:
                group, side = member.rsplit("_", 1)
                top, bottom = params.nets(group, side)
            count += 1
            subckt.cap(str(count), leaf, top, bottom)

    # dummy ring: TopMetal1 and Metal5 straps between neighbouring ring units
    def in_ring(i, j):
        return 0 <= i < total_rows and 0 <= j < total_columns and members[(i, j)] == DUMMY and not (
            ring <= i < ring + params.rows and ring <= j < ring + params.columns)

    half = STRAP_WIDTH / 2
    for (i, j) in members:
        if not in_ring(i, j):
            continue
        cx, cy = centre(i, j)
        if in_ring(i, j + 1):
            nx, _ = centre(i, j + 1)
            canvas.rect("TopMetal1", cx, cy - half, nx, cy + half)
            canvas.rect("Metal5", cx, cy - half, nx, cy + half)
        if in_ring(i + 1, j):
            _, ny = centre(i + 1, j)
            canvas.rect("TopMetal1", cx - half, cy, cx + half, ny)
            canvas.rect("Metal5", cx - half, cy, cx + half, ny)

    # dummy tie: TopMetal1 joined to Metal5 below the corner unit, outside MIM
    cx, _ = centre(0, 0)
    tie = (cx - TIE_WIDTH / 2, -PLATE_OVERHANG - TIE_DEPTH, cx + TIE_WIDTH / 2, PLATE_INSET + 1.0)
    canvas.rect("TopMetal1", *tie)
    canvas.rect("Metal5", tie[0], tie[1], tie[2], -PLATE_OVERHANG + 0.1)
    via_y = tie[1] + 1.0
    for k in (-1, 1):
        x0 = cx + k * (TOPVIA1_SIZE + TOPVIA1_SPACE) / 2 - TOPVIA1_SIZE / 2
        canvas.rect("TopVia1", x0, via_y, x0 + TOPVIA1_SIZE, via_y + TOPVIA1_SIZE)
    canvas.pin(params.dummy_net, "TopMetal1", (tie[0], tie[1], tie[2], -PLATE_OVERHANG), "supply")

    # trunks: side p to the left, side n to the right, Metal3 bottoms nearest the array
    left_edge = -PLATE_OVERHANG
    right_edge = (total_columns - 1) * pitch + unit + PLATE_OVERHANG
    trunk_x = {}
    for side, edge, sense in (("p", left_edge, -1), ("n", right_edge, +1)):
        x = edge + sense * TRUNK_CLEAR
        for group, _ in params.groups:
            trunk_x[(group, side, "bottom")] = snap(x + sense * BOTTOM_TRUNK / 2)
            x += sense * (BOTTOM_TRUNK + BOTTOM_SPACE)
        x += sense * (TRUNK_CLEAR - BOTTOM_SPACE)
        for group, _ in params.groups:
            trunk_x[(group, side, "top")] = snap(x + sense * TOP_TRUNK / 2)
            x += sense * (TOP_TRUNK + TOP_SPACE)

    # row lines: one TopMetal2 line and one Metal4 line for each member of a row
    spans = {}
    for r, row_members in _row_members(sites).items():
        i = r + ring
        _, base = origin(i, 0)
        for k, member in enumerate(row_members):
            ty, by = snap(base + top_y[k]), snap(base + bottom_y[k])
            xs = [centre(i, j + ring)[0] for j in range(params.columns) if sites[(r, j)] == member]
            if member == DUMMY:
                end_top = end_bottom = centre(i, 0)[0]
                _via2(canvas, end_top, ty)
                _via_array(canvas, "Via4", end_bottom, by, "Metal4", "Metal5")
            else:
                group, side = member.rsplit("_", 1)
                end_top = trunk_x[(group, side, "top")]
                end_bottom = trunk_x[(group, side, "bottom")]
                _via2(canvas, end_top, ty)
                _via_array(canvas, "Via3", end_bottom, by, "Metal3", "Metal4")
                for key, y in (((group, side, "top"), ty), ((group, side, "bottom"), by)):
                    low, high = spans.get(key, (y, y))
                    spans[key] = (min(low, y), max(high, y))
            for x in xs:
                _via2(canvas, x, ty)
                _via_array(canvas, "Via4", x, by, "Metal4", "Metal5")
            reach = LINE_WIDTH / 2
            canvas.wire_h("TopMetal2", min(xs + [end_top]) - reach, max(xs + [end_top]) + reach, ty, LINE_WIDTH)
            reach = BOTTOM_WIDTH / 2
            canvas.wire_h("Metal4", min(xs + [end_bottom]) - reach, max(xs + [end_bottom]) + reach,
                          by, BOTTOM_WIDTH)

    for (group, side, kind), x in trunk_x.items():
        low, high = spans[(group, side, kind)]
        top, bottom = params.nets(group, side)
        if kind == "top":
            box = canvas.wire_v("TopMetal1", x, low - TOP_TRUNK / 2, high + TOP_TRUNK / 2, TOP_TRUNK)
            canvas.pin(top, "TopMetal1", box, "top_plate")
        else:
            box = canvas.wire_v("Metal3", x, low - BOTTOM_TRUNK, high + BOTTOM_TRUNK, BOTTOM_TRUNK)
            canvas.pin(bottom, "Metal3", box, "signal")

    record = {
        "name": params.name,
        "unit_side": params.unit_side,
        "rows": params.rows,
        "columns": params.columns,
        "ring": ring,
        "dummy": params.dummy_net,
        "groups": [{"name": group, "side": side, "units": units,
                    "top": params.nets(group, side)[0], "bottom": params.nets(group, side)[1]}
                   for group, units in params.groups for side in SIDES],
        "sites": [[r, c, member] for (r, c), member in sorted(sites.items())],
    }
    if params.section:
        record["section"] = dict(params.section)
    return canvas, subckt, record
