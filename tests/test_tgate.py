# ----------------------------------------------------------------------
# test_tgate.py  Transmission gate leaves, netlist and clock isolation
# ----------------------------------------------------------------------

import itertools

import pytest
from conftest import BUILD, DESIGN, boxes_overlap, built, island_nets, read_pins, read_top

from sercaplayout import design as designmod
from sercaplayout.layout import LeafLibrary
from sercaplayout.leaves import LeafError
from sercaplayout.primitives.transmission_gate import PORTS, TgateParams, strapped, transmission_gate

CLOCKS  = ("phi", "phi_b")
SIGNALS = ("A", "B")


def tgate_cells():
    design = designmod.load(DESIGN)
    return [entry["name"] for entry in design.get("test_cell", []) if entry.get("kind") == "transmission_gate"]


def built_leaves(params):
    for leaf in params.all_leaves():
        built(BUILD / "leaves" / f"{leaf.name}.gds")
    return LeafLibrary(BUILD / "leaves")


# ----------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("nmos_ng, pmos_ng, dummy_n_ng, dummy_p_ng", [(2, 2, 1, 1), (1, 1, 1, 1), (4, 6, 2, 3)])
def test_dummies_are_half_size(nmos_ng, pmos_ng, dummy_n_ng, dummy_p_ng):
    params = TgateParams(nmos_w=4.0, pmos_w=6.0, l=0.15, nmos_ng=nmos_ng, pmos_ng=pmos_ng)
    main_n, main_p, dummy_n, dummy_p = params.leaves()
    assert (dummy_n.param("w"), dummy_p.param("w")) == (2.0, 3.0)
    assert (dummy_n.param("ng"), dummy_p.param("ng")) == (dummy_n_ng, dummy_p_ng)
    assert {leaf.param("l") for leaf in params.all_leaves()} == {0.15}
    assert (main_n.device, main_p.device, dummy_n.device, dummy_p.device) == ("nmos", "pmos", "nmos", "pmos")


def test_no_dummies():
    params = TgateParams(dummies=False)
    assert params.leaves()[2:] == (None, None)
    assert len(params.all_leaves()) == 2


@pytest.mark.parametrize("nmos_w, pmos_w, ng, narrow", [
    (0.78, 4.0, 1, True), (4.0, 0.78, 1, True), (0.79, 0.79, 1, False), (1.56, 1.58, 2, True),
    (0.3, 0.3, 1, True), (2.0, 4.0, 2, False)])
def test_strapped_below_the_bus_finger(nmos_w, pmos_w, ng, narrow):
    params = TgateParams(nmos_w=nmos_w, pmos_w=pmos_w, nmos_ng=ng, pmos_ng=ng, dummies=False)
    assert strapped(params) is narrow


@pytest.mark.parametrize("nmos_w, pmos_w", [(0.3, 2.0), (2.0, 0.3), (0.5, 2.0)])
def test_dummy_the_kit_cannot_draw(nmos_w, pmos_w):
    # half of a 0.3 um or 0.5 um finger is under the PCell's 0.3 um
    params = TgateParams(nmos_w=nmos_w, pmos_w=pmos_w, nmos_ng=1, pmos_ng=1, dummies=True)
    with pytest.raises(LeafError, match="half-size .* dummy .* use more fingers or no dummies"):
        params.leaves()


# ----------------------------------------------------------------------
# Drawn in memory from the built leaves
# ----------------------------------------------------------------------

# the narrow sizes are those of the test cells tgate_narrow_dummies and tgate_narrow
DRAWN = {
    "dummies":        TgateParams(dummies=True),
    "plain":          TgateParams(dummies=False),
    "narrow_dummies": TgateParams(nmos_w=0.6, pmos_w=0.6, nmos_ng=2, pmos_ng=2, dummies=True),
    "narrow_plain":   TgateParams(nmos_w=0.3, pmos_w=0.3, nmos_ng=1, pmos_ng=1, dummies=False),
}


@pytest.fixture(scope="module", params=sorted(DRAWN))
def drawn_tgate(request):
    params = DRAWN[request.param]
    canvas, subckt, regions = transmission_gate("tg", params, built_leaves(params))
    flat = canvas.cell.copy("tg_flat", deep_copy=True).flatten()
    return params, canvas, subckt, flat


def device_lines(subckt):
    """Instance name to (drain, gate, source, bulk) of every MOS line."""
    lines = {}
    for line in subckt.lines:
        words = line.split()
        if words[0].startswith("XM"):
            lines[words[0][2:]] = tuple(words[1:5])
    return lines


def test_subckt_ports_and_devices(drawn_tgate):
    params, _, subckt, _ = drawn_tgate
    assert subckt.ports == PORTS
    devices = device_lines(subckt)
    assert devices["n"][1:] == ("phi", "A", "VSS") and devices["n"][0] in ("A", "B")
    assert devices["p"][1:] == ("phi_b", "A", "VDD") and devices["p"][0] in ("A", "B")
    assert len(devices) == (6 if params.dummies else 2)


def test_dummies_are_shorted_to_one_terminal(drawn_tgate):
    params, _, subckt, _ = drawn_tgate
    dummies = {name: nets for name, nets in device_lines(subckt).items() if name.startswith("d")}
    main_gate = {"n": device_lines(subckt)["n"][1], "p": device_lines(subckt)["p"][1]}
    for name, (drain, gate, source, bulk) in dummies.items():
        assert drain == source, f"dummy {name} joins {drain} and {source}"
        assert gate in CLOCKS and gate != main_gate[name[1]], f"dummy {name} shares its switch's clock"
    assert sorted(nets[0] for nets in dummies.values()) == (["A", "A", "B", "B"] if params.dummies else [])


def test_pins_in_memory(drawn_tgate):
    _, canvas, _, _ = drawn_tgate
    roles = {pin.name: pin.role for pin in canvas.pins}
    assert roles == {"phi": "clock", "phi_b": "clock", "A": "signal", "B": "signal"}


def test_clock_isolated_in_memory(drawn_tgate):
    _, canvas, _, flat = drawn_tgate
    pin_list = [pin.as_dict() for pin in canvas.pins]
    for layer in sorted({pin["layer"] for pin in pin_list}):
        shorts = [sorted(nets) for nets in island_nets(flat, pin_list, layer) if len(nets) > 1]
        assert shorts == [], f"{layer} islands join pins of different nets"


# ----------------------------------------------------------------------
# Built test cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", tgate_cells())
def test_clock_trunks_clear_of_signal_verticals(name):
    data = read_pins(name)
    boxes = {pin["name"]: pin["box"] for pin in data["pins"] if pin["name"] in CLOCKS + SIGNALS}
    assert sorted(boxes) == sorted(CLOCKS + SIGNALS)
    for a, b in itertools.combinations(sorted(boxes), 2):
        assert not boxes_overlap(boxes[a], boxes[b]), f"{name}: pin boxes of {a} and {b} overlap"


@pytest.mark.parametrize("name", tgate_cells())
def test_no_metal2_island_joins_clock_and_signal(name):
    _, flat = read_top(BUILD / "gds" / f"{name}.gds")
    islands = island_nets(flat, read_pins(name)["pins"], "Metal2")
    for nets in islands:
        assert not (nets & set(CLOCKS) and nets & set(SIGNALS)), f"{name}: Metal2 joins {sorted(nets)}"
        assert len(nets) <= 1, f"{name}: Metal2 joins {sorted(nets)}"
    assert set().union(*islands) >= set(CLOCKS + SIGNALS)


def test_design_has_switch_cells():
    # an empty parameter list would skip the tests above without a word
    assert {"tgate_dummies", "tgate_narrow", "tgate_narrow_dummies", "tgate_narrow_long"} <= set(tgate_cells())
