# ----------------------------------------------------------------------
# primitives/capacitor_array.py  Common-centroid cmim array with dummy ring
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from sercaplayout import leaves as leafmod
from sercaplayout.design import spelled
from sercaplayout.layout import Canvas
from sercaplayout.spice import Subckt
from sercaplayout.tech import GRID, LAYERS, snap

SIDES         = ("p", "n")
DUMMY         = "dummy"
SECTION_ROLES = ("m", "n", "h")

# placement cost, by priority: routable rows, centroids, coupling balance, spread
CROWDING_WEIGHT = 1e9
OFFSET_WEIGHT   = 1e6
BALANCE_WEIGHT  = 1e4

EXHAUSTIVE_LIMIT = 20000   # distinct orders below which every order is tried

# gradients of the unit capacitance for the ratio-error figure
LINEAR_GRADIENT = 1e-5     # per um (1 % per mm), along x or y
BOWL_GRADIENT   = 1e-8     # per um2 (1 % per mm2), radial from the array centre
GRADIENT_SHAPES = ("x", "y", "bowl")

# ----------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------

PLATE_OVERHANG = 0.60   # Metal5 bottom plate past MIM, as the PCell draws it (Mim.c)
PLATE_GAP      = 0.80   # Metal5 to Metal5 between sites (0.6 for wide metal, Mn.f)
PITCH_EXTRA    = 2 * PLATE_OVERHANG + PLATE_GAP

LINE_WIDTH     = 2.00   # TopMetal2 top-plate line (TM2.a)
LINE_SPACE     = 2.00   # TM2.b
LINE_PITCH     = LINE_WIDTH + LINE_SPACE
VIA2_SIZE      = 0.90   # TopVia2 (TV2.a)
VIA2_ENCLOSURE = 0.50   # TopMetal1 and TopMetal2 around TopVia2 (TV2.c, TV2.d)
BOTTOM_WIDTH   = 1.00   # Metal4 bottom-plate line under a column
BOTTOM_PITCH   = 2.00

VIA_SIZE       = 0.19   # Via3 and Via4 (Vn.a)
VIA_SPACE      = 0.22   # Vn.b
VIA_ENCLOSURE  = 0.05   # Mn.c1

TOP_TRUNK      = 2.00   # TopMetal1 trunk, wide enough for one TopVia2
TOP_SPACE      = 1.64   # TM1.b
BOTTOM_TRUNK   = 1.00   # Metal3 trunk
BOTTOM_SPACE   = 1.00
TRUNK_CLEAR    = 1.00   # ring's outer edge to the first trunk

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


def _floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def line_slots(unit_side, plate, leaf_name="leaf"):
    """Centres (y from the unit's lower MIM edge) of the TopMetal2 lines over one unit.

    A line's TopVia2 must lie inside the leaf's own TopMetal1 plate with
    its enclosure, and the line must keep half the TopMetal2 space inside
    its site, so that lines of neighbouring rows keep the whole space.
    The kit's plate moves with the side (-0.06 to 0.57 um inside MIM from
    5 to 30 um), so the slots follow each leaf. A leaf with no slot is
    refused.
    """
    x0, y0, x1, y1 = (snap(value) for value in plate)
    reach = VIA2_ENCLOSURE + VIA2_SIZE / 2
    # a centre off the grid is snapped either way
    left, right = _floor_grid(unit_side / 2), -_floor_grid(-unit_side / 2)
    if left - reach < x0 - 1e-9 or right + reach > x1 + 1e-9:
        raise ArrayError(f"{leaf_name}: its TopMetal1 plate ({x0:.3f} to {x1:.3f} um) cannot enclose a "
                         f"TopVia2 at the unit centre by {VIA2_ENCLOSURE} um (TV2.c)")
    band = (PITCH_EXTRA - LINE_SPACE) / 2 + LINE_WIDTH / 2
    low = snap(max(y0 + reach, band))
    high = snap(min(y1 - reach, unit_side - band))
    if high < low - 1e-9:
        raise ArrayError(f"{leaf_name}: no TopMetal2 line slot over the unit; a TopVia2 needs "
                         f"{VIA2_ENCLOSURE} um of TopMetal1 around it (TV2.c), and its {LINE_WIDTH} um "
                         f"line (TM2.a) must keep {LINE_SPACE / 2} um inside the site for TM2.b, but the "
                         f"plate runs from {y0:.3f} to {y1:.3f} um")
    count = math.floor((high - low) / LINE_PITCH + 1e-9) + 1
    first = snap(low + _floor_grid((high - low - (count - 1) * LINE_PITCH) / 2))
    return [snap(first + LINE_PITCH * k) for k in range(count)]


def plate_box(leaf_cell):
    """TopMetal1 plate of a drawn cmim leaf, (x0, y0, x1, y1) from its MIM corner."""
    number, kind = LAYERS["TopMetal1"]
    boxes = [p.bounding_box() for p in leaf_cell.polygons if p.layer == number and p.datatype == kind]
    if len(boxes) != 1:
        raise ArrayError(f"leaf {leaf_cell.name} must hold one TopMetal1 plate, found {len(boxes)}")
    (x0, y0), (x1, y1) = boxes[0]
    return snap(x0), snap(y0), snap(x1), snap(y1)


def unit_slots(params, leaves):
    """Line slots of the array's own leaf, as drawn in the leaf library."""
    leaf = params.leaf()
    return line_slots(params.unit_side, plate_box(leaves.cell(leaf)), leaf.name)


def check(params):
    if not params.name.isidentifier():
        raise ArrayError(f"array name '{params.name}' must be a plain identifier")
    for key in ("rows", "columns", "ring"):
        value = getattr(params, key)
        if not _whole(value) or value < 1:
            raise ArrayError(f"array {params.name}: {key} must be a whole number of at least 1, got {spelled(value)}")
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
            raise ArrayError(f"array {params.name}: group {group} needs a whole number of units, got {spelled(units)}")
        if units < 1:
            raise ArrayError(f"array {params.name}: group {group} has {units} units; every group needs at least one")
    if len(set(names)) != len(names):
        raise ArrayError(f"array {params.name}: group names repeat")
    needed = 2 * sum(units for _, units in params.groups)
    sites = params.rows * params.columns
    if needed > sites:
        raise ArrayError(f"array {params.name}: the groups need {needed} units for both sides, "
                         f"but a {params.rows} by {params.columns} grid holds {sites}")
    roles = [role for role, _ in params.section]
    for role, group in params.section:
        if role not in SECTION_ROLES:
            raise ArrayError(f"array {params.name}: section role {role!r} is not one of m, n and h")
        if group not in names:
            raise ArrayError(f"array {params.name}: section role {role} = {spelled(group)} names no group")
    if params.section and sorted(roles) != sorted(SECTION_ROLES):
        missing = [role for role in SECTION_ROLES if role not in roles]
        raise ArrayError(f"array {params.name}: the section must name each of m, n and h once; "
                         f"it names {', '.join(roles)}" + (f" and lacks {', '.join(missing)}" if missing else ""))
    chosen = [group for _, group in params.section]
    if len(set(chosen)) != len(chosen):
        raise ArrayError(f"array {params.name}: section roles m, n and h need three different groups, "
                         f"got {', '.join(f'{role} = {group}' for role, group in params.section)}")
    try:
        params.leaf()
    except leafmod.LeafError as error:
        raise ArrayError(f"array {params.name}: {error}") from None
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


# Bottom-plate signal of each section role in each phase: x, y or none.
PHASE_SIGNALS = {"m": ("x", "y"), "n": ("y", "x"), "h": ("y", "y")}


def coupling_shift(sites, params):
    """Shift of the pole and zero of each side, in units of one neighbour coupling over a unit.

    Each unit's top plate couples to the bottom plates of its four
    neighbours. For the top plates that form a side's summing node in
    phase 2 (m and n), every such coupling enters the charge equation as
    the neighbour's bottom-plate signal in each phase, with the sign of
    its side.
    """
    roles = {group: role for role, group in params.section}
    if not {"m", "n"} <= set(roles.values()):
        return {}
    units = dict(params.groups)
    m_units = units[dict(params.section)["m"]]
    n_units = units[dict(params.section)["n"]]
    k = n_units / m_units
    shift = {}
    for side in SIDES:
        terms = {"Ay": 0.0, "Ax": 0.0, "Bx": 0.0, "By": 0.0}
        for (r, c), member in sites.items():
            if member == DUMMY:
                continue
            group, member_side = member.rsplit("_", 1)
            if member_side != side or roles.get(group) not in ("m", "n"):
                continue
            for dr, dc in ((0, 1), (1, 0), (0, -1), (-1, 0)):
                neighbour = sites.get((r + dr, c + dc), DUMMY)
                if neighbour == DUMMY:
                    continue
                other, other_side = neighbour.rsplit("_", 1)
                role = roles.get(other)
                if role is None:
                    continue
                sign = 1 if other_side == side else -1
                first, second = PHASE_SIGNALS[role]
                terms["B" + first] += sign
                terms["A" + second] += sign
        shift[side] = ((terms["By"] - k * terms["Ay"]) / m_units, (terms["Ax"] - k * terms["Bx"]) / m_units)
    return shift


def _cost(sites, rows, columns, limit, params=None):
    per_row = {}
    for (r, _), member in sites.items():
        per_row.setdefault(r, set()).add(member)
    crowding = sum(max(0, len(members) - limit) for members in per_row.values())
    moments = _moments(sites, rows, columns)
    offset = sum((m[1] / m[0]) ** 2 + (m[2] / m[0]) ** 2 for m in moments.values())
    spread = [m[3] / m[0] for m in moments.values()]
    mean = sum(spread) / len(spread)
    balance = 0.0
    if params is not None and params.section:
        balance = sum(pole ** 2 + zero ** 2 for pole, zero in coupling_shift(sites, params).values())
    return (crowding * CROWDING_WEIGHT + offset * OFFSET_WEIGHT + BALANCE_WEIGHT * balance
            + sum((s - mean) ** 2 for s in spread))


def _sites(slots, items):
    sites = {}
    for (a, b), (first, second) in zip(slots, items):
        sites[a] = first
        sites[b] = second
    return sites


def _starts(params):
    """Starting orders: two orders of the slots times two orders of the groups.

    Slots are filled from the outside in, so the odd pairs, which come
    last, start nearest the centre. Filling row pair by row pair keeps a
    group's pairs in few rows, which a crowded grid needs.
    """
    rows, columns = params.rows, params.columns

    def radius(pair):
        (r, c), _ = pair
        return (r - (rows - 1) / 2) ** 2 + (c - (columns - 1) / 2) ** 2

    def row_first(pair):
        (r, c), _ = pair
        return (-abs(r - (rows - 1) / 2), -abs(c - (columns - 1) / 2), r, c)

    pairs = point_pairs(rows, columns)
    slot_orders = [sorted(pairs, key=lambda pair: (-radius(pair), pair)), sorted(pairs, key=row_first)]
    for groups in (list(params.groups), list(reversed(params.groups))):
        items = []
        for group, units in groups:
            items += [(f"{group}_p", f"{group}_p")] * (units // 2) + [(f"{group}_n", f"{group}_n")] * (units // 2)
        odd = [(f"{group}_p", f"{group}_n") for group, units in groups if units % 2]
        items += [(DUMMY, DUMMY)] * (len(pairs) - len(items) - len(odd)) + odd
        for slots in slot_orders:
            yield slots, list(items)


def _arrangements(items):
    """Distinct orders of a list with repeated items."""
    count = math.factorial(len(items))
    for item in set(items):
        count //= math.factorial(items.count(item))
    return count


def _orders(items):
    """Every distinct order of the items, in a fixed sequence."""
    if not items:
        yield []
        return
    for item in sorted(set(items)):
        rest = list(items)
        rest.remove(item)
        for tail in _orders(rest):
            yield [item] + tail


def _climb(slots, items, rows, columns, limit, params):
    """Exchange pairs of items in place while the cost falls; return the last cost."""
    best = _cost(_sites(slots, items), rows, columns, limit, params)
    improved = True
    while improved:
        improved = False
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                if items[i] == items[j]:
                    continue
                items[i], items[j] = items[j], items[i]
                cost = _cost(_sites(slots, items), rows, columns, limit, params)
                if cost < best - 1e-9:
                    best, improved = cost, True
                else:
                    items[i], items[j] = items[j], items[i]
    return best


def placement(params, limit):
    """Interior sites {(row, column): member}, members being GROUP_SIDE or dummy.

    Every pair of units of a group sits on a point-symmetric pair of sites,
    so a group with an even count has its centroid exactly at the centre.
    The odd unit of a group on side p and the odd unit of the same group on
    side n share one point-symmetric pair, as near the centre as possible.
    The pairs are then arranged for the least cost (_cost): whole search
    for small arrays, pair exchanges from several starts for large ones.
    Limit is the number of top-plate lines over a unit (unit_slots).
    """
    rows, columns = params.rows, params.columns
    best = None
    for slots, items in _starts(params):
        if _arrangements(items) <= EXHAUSTIVE_LIMIT:
            candidates = [(_cost(_sites(slots, order), rows, columns, limit, params), order)
                          for order in _orders(items)]
            cost, items = min(candidates, key=lambda candidate: candidate[0])
        else:
            cost = _climb(slots, items, rows, columns, limit, params)
        if best is None or cost < best[0] - 1e-9:
            best = (cost, slots, list(items))
    _, slots, items = best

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


def _column_members(sites):
    per_column = {}
    for (r, c), member in sorted(sites.items(), key=lambda item: (item[0][1], item[0][0])):
        per_column.setdefault(c, [])
        if member not in per_column[c]:
            per_column[c].append(member)
    return per_column


def centroids(sites, rows, columns):
    """Centroid offset of every member from the array centre, in site pitches."""
    return {member: (m[1] / m[0], m[2] / m[0]) for member, m in _moments(sites, rows, columns).items()}


def gradient_deviation(sites, rows, columns, pitch, shape):
    """Mean relative change of each member's unit capacitance under one gradient shape.

    The unit at site (r, c) lies x = (c - (columns - 1) / 2) * pitch and
    y = (r - (rows - 1) / 2) * pitch from the array centre, in um. Shape x
    and shape y change it by LINEAR_GRADIENT * x or * y, shape bowl by
    BOWL_GRADIENT * (x**2 + y**2).
    """
    if shape not in GRADIENT_SHAPES:
        raise ArrayError(f"gradient shape {shape!r} is not one of {', '.join(GRADIENT_SHAPES)}")
    if not (_whole(rows) and _whole(columns) and rows > 0 and columns > 0):
        raise ArrayError(f"rows and columns must be positive whole numbers, got {rows!r} and {columns!r}")
    if isinstance(pitch, bool) or not (isinstance(pitch, (int, float)) and math.isfinite(pitch) and pitch > 0):
        raise ArrayError(f"site pitch must be a positive number of um, got {pitch!r}")
    for site, member in sites.items():
        if not (isinstance(site, tuple) and len(site) == 2 and all(_whole(v) for v in site)
                and 0 <= site[0] < rows and 0 <= site[1] < columns):
            raise ArrayError(f"site {site!r} lies outside the {rows} by {columns} sites")
        if not isinstance(member, str) or not member:
            raise ArrayError(f"site {site!r} holds no member name, got {member!r}")
    moments = _moments(sites, rows, columns)
    if len(moments) < 2:
        raise ArrayError(f"a ratio needs two members, the sites hold {len(moments)}")

    # moments in site units: count, sum of dy, sum of dx, sum of dy2 + dx2
    index, scale = {"x": (2, LINEAR_GRADIENT * pitch), "y": (1, LINEAR_GRADIENT * pitch),
                    "bowl": (3, BOWL_GRADIENT * pitch * pitch)}[shape]
    return {member: scale * m[index] / m[0] for member, m in moments.items()}


def gradient_error(sites, rows, columns, pitch, shape):
    """Worst ratio error between two members under one gradient shape: (error, high, low).

    The error is (1 + d_high) / (1 + d_low) - 1, where d_high is the
    greatest and d_low the least deviation (gradient_deviation). Equal
    deviations are broken by the member's name, so the pair does not
    depend on the order of the sites.
    """
    deviation = gradient_deviation(sites, rows, columns, pitch, shape)

    # Round before ranking, so that members whose deviations differ only by
    # rounding in the sum count as equal and fall to the name order.
    ranked = sorted(deviation, key=lambda member: (round(deviation[member], 15), member))
    low, high = ranked[0], ranked[-1]
    return (1 + deviation[high]) / (1 + deviation[low]) - 1, high, low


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


def capacitor_array(params, leaves):
    """Layout, subcircuit and array record of one array, both sides and the dummy ring."""
    check(params)
    leaf = params.leaf()
    leaf_cell = leaves.cell(leaf)
    plate = plate_box(leaf_cell)
    top_y = line_slots(params.unit_side, plate, leaf.name)
    sites = placement(params, len(top_y))

    canvas = Canvas(f"capacitor_array_{params.name}")
    subckt = Subckt(canvas.name, params.ports())
    unit, pitch, ring = params.unit_side, params.pitch, params.ring
    total_rows, total_columns = params.rows + 2 * ring, params.columns + 2 * ring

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
    tie = (cx - TIE_WIDTH / 2, -PLATE_OVERHANG - TIE_DEPTH, cx + TIE_WIDTH / 2, plate[1] + 1.0)
    canvas.rect("TopMetal1", *tie)
    canvas.rect("Metal5", tie[0], tie[1], tie[2], -PLATE_OVERHANG + 0.1)
    via_y = tie[1] + 1.0
    for k in (-1, 1):
        x0 = cx + k * (TOPVIA1_SIZE + TOPVIA1_SPACE) / 2 - TOPVIA1_SIZE / 2
        canvas.rect("TopVia1", x0, via_y, x0 + TOPVIA1_SIZE, via_y + TOPVIA1_SIZE)
    canvas.pin(params.dummy_net, "TopMetal1", (tie[0], tie[1], tie[2], -PLATE_OVERHANG), "supply")

    # top-plate trunks: side p to the left, side n to the right
    left_edge = min(-PLATE_OVERHANG - TRUNK_CLEAR, plate[0] - TOP_SPACE)
    right_edge = (total_columns - 1) * pitch + max(unit + PLATE_OVERHANG + TRUNK_CLEAR, plate[2] + TOP_SPACE)
    top_x = {}
    for side, edge, sense in (("p", left_edge, -1), ("n", right_edge, +1)):
        x = edge
        for group, _ in params.groups:
            top_x[(group, side)] = snap(x + sense * TOP_TRUNK / 2)
            x += sense * (TOP_TRUNK + TOP_SPACE)

    # bottom-plate trunks: side p below the array, side n above it, so that
    # no top-plate wire crosses a bottom-plate wire outside the units
    lower_edge = -PLATE_OVERHANG - TIE_DEPTH
    upper_edge = (total_rows - 1) * pitch + unit + PLATE_OVERHANG
    bottom_y = {}
    for side, edge, sense in (("p", lower_edge, -1), ("n", upper_edge, +1)):
        y = edge + sense * TRUNK_CLEAR
        for group, _ in params.groups:
            bottom_y[(group, side)] = snap(y + sense * BOTTOM_TRUNK / 2)
            y += sense * (BOTTOM_TRUNK + BOTTOM_SPACE)

    spans = {}

    def extend(key, value):
        low, high = spans.get(key, (value, value))
        spans[key] = (min(low, value), max(high, value))

    # TopMetal2 lines over each row, one for each member of the row
    for r, row_members in _row_members(sites).items():
        i = r + ring
        _, base = origin(i, 0)
        for k, member in enumerate(row_members):
            y = snap(base + top_y[k])
            xs = [centre(i, j + ring)[0] for j in range(params.columns) if sites[(r, j)] == member]
            if member == DUMMY:
                end = centre(i, 0)[0]
            else:
                group, side = member.rsplit("_", 1)
                end = top_x[(group, side)]
                extend(("top", group, side), y)
            for x in xs + [end]:
                _via2(canvas, x, y)
            reach = LINE_WIDTH / 2
            canvas.wire_h("TopMetal2", min(xs + [end]) - reach, max(xs + [end]) + reach, y, LINE_WIDTH)

    # Metal4 lines under each column, one for each member of the column
    for c, column_members in _column_members(sites).items():
        j = c + ring
        x_centre, _ = centre(0, j)
        for k, member in enumerate(column_members):
            x = snap(x_centre + BOTTOM_PITCH * (k - (len(column_members) - 1) / 2))
            ys = [centre(r + ring, j)[1] for r in range(params.rows) if sites[(r, c)] == member]
            if member == DUMMY:
                end = centre(0, j)[1]
                _via_array(canvas, "Via4", x, end, "Metal4", "Metal5")
            else:
                group, side = member.rsplit("_", 1)
                end = bottom_y[(group, side)]
                _via_array(canvas, "Via3", x, end, "Metal3", "Metal4")
                extend(("bottom", group, side), x)
            for y in ys:
                _via_array(canvas, "Via4", x, y, "Metal4", "Metal5")
            reach = BOTTOM_WIDTH / 2
            canvas.wire_v("Metal4", x, min(ys + [end]) - reach, max(ys + [end]) + reach, BOTTOM_WIDTH)

    for group, _ in params.groups:
        for side in SIDES:
            top, bottom = params.nets(group, side)
            low, high = spans[("top", group, side)]
            box = canvas.wire_v("TopMetal1", top_x[(group, side)], low - TOP_TRUNK / 2, high + TOP_TRUNK / 2,
                                TOP_TRUNK)
            canvas.pin(top, "TopMetal1", box, "top_plate")
            low, high = spans[("bottom", group, side)]
            box = canvas.wire_h("Metal3", low - BOTTOM_TRUNK, high + BOTTOM_TRUNK, bottom_y[(group, side)],
                                BOTTOM_TRUNK)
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
