# ----------------------------------------------------------------------
# test_views.py  Built GDS, SPICE and pin views agree
# ----------------------------------------------------------------------

import json
from functools import lru_cache

import gdstk
import pytest
from conftest import BUILD, DESIGN, area, built, cell_names, island_nets, merged, read_pins, read_top, rectangle

from sercaplayout import leaves, pins, tech
from sercaplayout.layout import ROLES
from sercaplayout.spice import Subckt
from sercaplayout.tech import LAYERS

CELLS = cell_names()


@lru_cache(maxsize=None)
def views(name):
    top, flat = read_top(BUILD / "gds" / f"{name}.gds")
    return top, flat, read_pins(name)


def subckt_ports(name):
    """Ports of the subcircuit named after the cell in its SPICE file."""
    path = built(BUILD / "spice" / f"{name}.spice")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    pytest.fail(f"{path} has no .subckt {name}")


# ----------------------------------------------------------------------
# Pin lists
# ----------------------------------------------------------------------

def test_design_has_test_cells():
    # an empty parameter list would skip the tests below without a word
    assert CELLS, f"{DESIGN} names no test cell"


@pytest.mark.parametrize("name", CELLS)
def test_pin_list_reads_back(name):
    data = read_pins(name)
    assert data["cell"] == name
    assert data["pins"], f"{name} has no pins"
    for pin in data["pins"]:
        assert pin["role"] in ROLES
        assert pin["layer"] in tech.METALS
        x0, y0, x1, y1 = pin["box"]
        assert x0 < x1 and y0 < y1, f"{name}: empty box of pin {pin['name']}"


@pytest.mark.parametrize("name", CELLS)
def test_pin_on_drawn_metal(name):
    _, flat, data = views(name)
    for pin in data["pins"]:
        uncovered = area(gdstk.boolean(rectangle(pin["box"]), merged(flat, pin["layer"]), "not"))
        assert uncovered < 1e-9, f"{name}: pin {pin['name']} has {uncovered:.4f} um2 off drawn {pin['layer']}"


@pytest.mark.parametrize("name", CELLS)
def test_pin_shape_and_label(name):
    top, _, data = views(name)
    for pin in data["pins"]:
        number, _ = LAYERS[pin["layer"]]
        shapes = [p.bounding_box() for p in top.polygons
                  if p.layer == number and p.datatype == tech.PIN_DATATYPE]
        assert any(tuple(a) + tuple(b) == pytest.approx(pin["box"], abs=1e-6) for a, b in shapes), \
            f"{name}: no pin shape for {pin['name']} on {pin['layer']}"
        x0, y0, x1, y1 = pin["box"]
        labels = [l for l in top.labels if l.text == pin["name"] and l.layer == number
                  and l.texttype == tech.TEXT_DATATYPE
                  and x0 <= l.origin[0] <= x1 and y0 <= l.origin[1] <= y1]
        assert labels, f"{name}: no label {pin['name']} inside its pin box"


@pytest.mark.parametrize("name", CELLS)
def test_every_port_has_a_labelled_pin(name):
    top, _, data = views(name)
    ports = subckt_ports(name)
    labelled = {l.text for l in top.labels if l.texttype == tech.TEXT_DATATYPE}
    pinned = {pin["name"] for pin in data["pins"]}
    assert [p for p in ports if p not in pinned] == [], f"{name}: ports without a pin"
    assert [p for p in ports if p not in labelled] == [], f"{name}: ports without a label"
    assert sorted(pinned - set(ports)) == [], f"{name}: pins that are not ports"


# ----------------------------------------------------------------------
# Shorts between pins
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_no_island_joins_two_pin_nets(name):
    _, flat, data = views(name)
    layers = sorted({pin["layer"] for pin in data["pins"]})
    shorts = []
    for layer in layers:
        shorts += [(layer, sorted(nets)) for nets in island_nets(flat, data["pins"], layer) if len(nets) > 1]
    assert shorts == [], f"{name}: merged metal joins pins of different nets"


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_has_its_island(name):
    _, flat, data = views(name)
    for layer in {pin["layer"] for pin in data["pins"]}:
        found = set().union(*island_nets(flat, data["pins"], layer))
        expected = {pin["name"] for pin in data["pins"] if pin["layer"] == layer}
        assert found == expected


# ----------------------------------------------------------------------
# Pin list reader and subcircuit
# ----------------------------------------------------------------------

def test_read_missing_pin_list(tmp_path):
    with pytest.raises(FileNotFoundError):
        pins.read(tmp_path / "absent.json")


def test_read_garbled_pin_list(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "x", "pins": [{"name": "A", ')
    with pytest.raises(ValueError, match="not valid JSON"):
        pins.read(path)


def test_read_unknown_role(tmp_path):
    path = tmp_path / "role.json"
    pin = {"name": "A", "layer": "Metal2", "box": [0, 0, 1, 1], "role": "bias"}
    path.write_text(json.dumps({"cell": "x", "pins": [pin], "rings": [], "arrays": []}))
    with pytest.raises(ValueError, match="unknown role bias"):
        pins.read(path)


def test_read_malformed_box(tmp_path):
    path = tmp_path / "box.json"
    pin = {"name": "A", "layer": "Metal2", "box": [0, 0, 1], "role": "signal"}
    path.write_text(json.dumps({"cell": "x", "pins": [pin], "rings": [], "arrays": []}))
    with pytest.raises(ValueError, match="malformed pin"):
        pins.read(path)


def test_instance_net_count():
    child = Subckt("child", ["A", "B", "VSS"])
    parent = Subckt("parent", ["A", "B", "VSS"])
    with pytest.raises(ValueError, match="2 nets"):
        parent.instance("1", child, ["A", "B"])
    with pytest.raises(ValueError, match="4 nets"):
        parent.instance("1", child, ["A", "B", "VSS", "VDD"])
    parent.instance("1", child, ["A", "B", "VSS"])
    assert parent.lines == ["X1 A B VSS child"]


def test_mos_line():
    subckt = Subckt("one", ["D", "G", "S", "VSS"])
    subckt.mos("1", leaves.parse("nmos_w2u0_l0u13_ng2"), "D", "G", "S", "VSS")
    assert subckt.lines == ["XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1"]
