# ----------------------------------------------------------------------
# cells.py  Test cells that prove each primitive alone
# ----------------------------------------------------------------------

from sercaplayout import leaves as leafmod
from sercaplayout.layout import Canvas, grow
from sercaplayout.primitives import capacitor_array as array_mod
from sercaplayout.primitives import cascode_mirror as mirror_mod
from sercaplayout.primitives import differential_pair as pair_mod
from sercaplayout.primitives import guard_ring as ring_mod
from sercaplayout.primitives.interdigitate import MatchError
from sercaplayout.primitives.mos_row import VIA_PAD, Device, draw_bus, place_row
from sercaplayout.primitives.transmission_gate import RING_MARGIN, TgateParams, transmission_gate
from sercaplayout.spice import Subckt

KINDS = ("transmission_gate", "mos_in_ring", "capacitor_arrays", "differential_pair", "cascode_mirror")


class CellError(ValueError):
    """A test cell description that cannot be built."""


# ----------------------------------------------------------------------
# Transmission gate inside a ptap ring and an ntap ring
# ----------------------------------------------------------------------

def tgate_cell(name, params, leaves):
    top = Canvas(name)
    tgate, tgate_spice, regions = transmission_gate(f"{name}_tg", params, leaves)
    top.place(tgate, 0, 0)
    top.export(tgate.pins, 0, 0)

    ptap = ring_mod.guard_ring(f"{name}_ptap", "ptap", grow(regions["nmos"], RING_MARGIN), "VSS")
    ntap = ring_mod.guard_ring(f"{name}_ntap", "ntap", grow(regions["pmos"], RING_MARGIN), "VDD")
    for ring in (ptap, ntap):
        top.place(ring, 0, 0, prefix="")
        top.export(ring.pins, 0, 0)
    for pin in top.pins:
        if pin.name in ("VDD", "VSS"):
            pin.role = "supply"

    spice = Subckt(name, ["A", "B", "phi", "phi_b", "VDD", "VSS"])
    spice.instance("1", tgate_spice, ["A", "B", "phi", "phi_b", "VDD", "VSS"])
    return top, spice


# ----------------------------------------------------------------------
# One MOS leaf inside its own ring
# ----------------------------------------------------------------------

def mos_cell(name, leaf, leaves):
    if leaf.device not in ("nmos", "pmos"):
        raise CellError(f"{name}: mos_in_ring takes nmos or pmos, not {leaf.device}")
    top = Canvas(name)
    strips = ["S" if i % 2 == 0 else "D" for i in range(leaf.param("ng") + 1)]
    row = place_row(top, leaves, [Device("1", leaf, "G", strips)], 0.0, 0.0, "below", "S", "D")
    for net in ("S", "D"):
        box = draw_bus(top, row.buses[net], x_from=row.region[0] - 0.30, x_to=row.region[2] + 0.30)
        top.pin(net, "Metal2", box, "signal")
    stub_x, stub_y = row.stubs["1"]
    gate = top.rect("Metal1", stub_x - VIA_PAD / 2, stub_y - 0.40, stub_x + VIA_PAD / 2, stub_y)
    top.pin("G", "Metal1", gate, "signal")

    region = grow((row.region[0], gate[1], row.region[2], row.region[3]), RING_MARGIN)
    kind, bulk = ("ptap", "VSS") if leaf.device == "nmos" else ("ntap", "VDD")
    ring = ring_mod.guard_ring(f"{name}_{kind}", kind, region, bulk)
    top.place(ring, 0, 0, prefix="")
    top.export(ring.pins, 0, 0)
    for pin in top.pins:
        if pin.name == bulk:
            pin.role = "supply"

    spice = Subckt(name, ["D", "G", "S", bulk])
    spice.mos("1", leaf, "D", "G", "S", bulk)
    return top, spice


# ----------------------------------------------------------------------
# Capacitor arrays, stacked from the top down
# ----------------------------------------------------------------------

ARRAY_GAP = 6.0     # between stacked arrays, past the dummy tie below the upper one


def arrays_cell(name, params_list, leaves):
    top = Canvas(name)
    children = [array_mod.capacitor_array(params, leaves) for params in params_list]
    width = max(canvas.bbox()[2] - canvas.bbox()[0] for canvas, _, _ in children)
    left = min(canvas.bbox()[0] for canvas, _, _ in children)
    spice = Subckt(name, [port for _, subckt, _ in children for port in subckt.ports])
    y = 0.0
    for index, (canvas, subckt, record) in enumerate(children):
        x0, y0, x1, y1 = canvas.bbox()
        x = left + (width - (x1 - x0)) / 2 - x0
        y = y - y1 if index == 0 else y - ARRAY_GAP - y1
        top.place(canvas, x, y)
        top.export(canvas.pins, x, y)
        top.arrays.append(record)
        spice.instance(str(index + 1), subckt, subckt.ports)
        y = y + y0
    return top, spice


ARRAY_KEYS = {"unit_side", "rows", "columns", "ring", "groups", "section"}


def array_params(design, array_name, unit_side=None):
    """Parameters of one [capacitor_array.NAME] table, with an optional other unit side."""
    tables = design.get("capacitor_array", {})
    if array_name not in tables:
        raise CellError(f"no [capacitor_array.{array_name}] in the design; arrays there: "
                        f"{', '.join(sorted(tables)) or 'none'}")
    table = tables[array_name]
    unknown = set(table) - ARRAY_KEYS
    missing = {"unit_side", "rows", "columns", "groups"} - set(table)
    if unknown or missing:
        raise CellError(f"[capacitor_array.{array_name}] takes {', '.join(sorted(ARRAY_KEYS))}; "
                        f"unknown {sorted(unknown)}, missing {sorted(missing)}")
    if not isinstance(table["groups"], dict):
        raise CellError(f"[capacitor_array.{array_name}] groups must be a table of units per side")
    if not isinstance(table.get("section", {}), dict):
        raise CellError(f"[capacitor_array.{array_name}] section must be a table of roles m, n and h")
    side = table["unit_side"] if unit_side is None else unit_side
    if isinstance(side, bool) or not isinstance(side, (int, float)):
        raise CellError(f"[capacitor_array.{array_name}] unit_side must be a number of um")
    params = array_mod.ArrayParams(
        name=array_name, unit_side=float(side), rows=table["rows"], columns=table["columns"],
        groups=tuple(table["groups"].items()), ring=table.get("ring", 1),
        section=tuple(table.get("section", {}).items()))
    try:
        return array_mod.check(params)
    except array_mod.ArrayError as error:
        raise CellError(str(error)) from None


def entry_array_params(entry, design):
    unknown = set(entry) - {"name", "kind", "arrays"}
    names = entry.get("arrays")
    if unknown or not isinstance(names, list) or not names:
        raise CellError(f"test cell {entry.get('name')}: capacitor_arrays takes name, kind and a list "
                        f"'arrays' of [capacitor_array] names")
    params_list = [array_params(design, array_name) for array_name in names]
    ports = [port for params in params_list for port in params.ports()]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"test cell {entry.get('name')}: the arrays {', '.join(names)} repeat the nets "
                        f"{', '.join(repeated)}; every array in a cell needs its own name and group names")
    return params_list


# ----------------------------------------------------------------------
# Differential pair and cascode mirror, each inside its own ring
# ----------------------------------------------------------------------

def wrapped_cell(name, child, child_spice):
    top = Canvas(name)
    top.place(child, 0, 0, prefix="")
    top.export(child.pins, 0, 0)
    spice = Subckt(name, list(child_spice.ports))
    spice.instance("1", child_spice, list(child_spice.ports))
    return top, spice


PAIR_KEYS   = {"device", "w", "l", "fingers", "dummies"}
MIRROR_KEYS = {"device", "w", "l", "ratio", "cascode_w", "cascode_l", "dummies"}


def _entry_values(entry, keys, required):
    values = {k: v for k, v in entry.items() if k not in ("name", "kind")}
    unknown = set(values) - keys
    missing = set(required) - set(values)
    if unknown or missing:
        raise CellError(f"test cell {entry.get('name')}: {entry.get('kind')} takes {', '.join(sorted(keys))}; "
                        f"unknown {sorted(unknown)}, missing {sorted(missing)}")
    return values


def entry_pair_params(entry):
    values = _entry_values(entry, PAIR_KEYS, ("device", "w", "l", "fingers"))
    try:
        return pair_mod.check(pair_mod.PairParams(**values))
    except MatchError as error:
        raise CellError(f"test cell {entry.get('name')}: {error}") from None


def entry_mirror_params(entry):
    values = _entry_values(entry, MIRROR_KEYS, ("device", "w", "l", "ratio", "cascode_w", "cascode_l"))
    if isinstance(values.get("ratio"), list):
        values["ratio"] = tuple(values["ratio"])
    try:
        return mirror_mod.check(mirror_mod.MirrorParams(**values))
    except MatchError as error:
        raise CellError(f"test cell {entry.get('name')}: {error}") from None


# ----------------------------------------------------------------------
# Design file entries
# ----------------------------------------------------------------------

def tgate_params(entry):
    keys = {"nmos_w", "pmos_w", "l", "nmos_ng", "pmos_ng", "dummies"}
    unknown = set(entry) - keys
    if unknown:
        raise CellError(f"unknown transmission gate keys: {', '.join(sorted(unknown))}")
    return TgateParams(**entry)


def entry_tgate_params(entry, design):
    """The design's switch, with any sizes that the test cell overrides."""
    values = dict(design.get("transmission_gate", {}))
    values.update({k: v for k, v in entry.items() if k not in ("name", "kind")})
    return tgate_params(values)


MOS_CELL_KEYS = {"name", "kind", "device", "w", "l", "ng"}


def mos_cell_leaf(entry):
    unknown = set(entry) - MOS_CELL_KEYS
    missing = {"device", "w", "l"} - set(entry)
    if unknown or missing:
        raise CellError(f"test cell {entry.get('name')}: mos_in_ring takes {', '.join(sorted(MOS_CELL_KEYS))}; "
                        f"unknown {sorted(unknown)}, missing {sorted(missing)}")
    return leafmod.mos(entry["device"], entry["w"], entry["l"], entry.get("ng", 1))


def needed_leaves(entry, design):
    kind = entry.get("kind")
    if kind == "transmission_gate":
        return entry_tgate_params(entry, design).all_leaves()
    if kind == "mos_in_ring":
        return [mos_cell_leaf(entry)]
    if kind == "capacitor_arrays":
        return list(dict.fromkeys(params.leaf() for params in entry_array_params(entry, design)))
    if kind == "differential_pair":
        return entry_pair_params(entry).all_leaves()
    if kind == "cascode_mirror":
        return entry_mirror_params(entry).all_leaves()
    raise CellError(f"test cell {entry.get('name')}: unknown kind '{kind}'; known kinds: {', '.join(KINDS)}")


def build(entry, design, leaves):
    kind = entry.get("kind")
    name = entry["name"]
    if kind == "transmission_gate":
        return tgate_cell(name, entry_tgate_params(entry, design), leaves)
    if kind == "mos_in_ring":
        return mos_cell(name, needed_leaves(entry, design)[0], leaves)
    if kind == "capacitor_arrays":
        try:
            return arrays_cell(name, entry_array_params(entry, design), leaves)
        except array_mod.ArrayError as error:
            raise CellError(str(error)) from None
    if kind == "differential_pair":
        return wrapped_cell(name, *pair_mod.differential_pair(f"{name}_dp", entry_pair_params(entry), leaves))
    if kind == "cascode_mirror":
        return wrapped_cell(name, *mirror_mod.cascode_mirror(f"{name}_cm", entry_mirror_params(entry), leaves))
    raise CellError(f"test cell {name}: unknown kind '{kind}'; known kinds: {', '.join(KINDS)}")
