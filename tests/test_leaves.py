# ----------------------------------------------------------------------
# test_leaves.py  Leaf names, refusals and KLayout runs
# ----------------------------------------------------------------------

import gdstk
import pytest
from conftest import assert_refused, files_under, finish, start_module

from sercaplayout import leaves
from sercaplayout.layout import LeafLibrary
from sercaplayout.leaves import LeafError
from sercaplayout.tech import LAYERS

# ----------------------------------------------------------------------
# Limits: one case just past each, one just inside
# ----------------------------------------------------------------------

REFUSED = [
    ("nmos finger 0.29",          "nmos", dict(w=0.29, l=0.13, ng=1)),
    ("pmos finger 0.29",          "pmos", dict(w=0.29, l=0.13, ng=1)),
    ("nmos finger 0.29 of two",   "nmos", dict(w=0.58, l=0.13, ng=2)),
    ("nmos finger 0.305",         "nmos", dict(w=0.305, l=0.13, ng=1)),
    ("pmos finger 0.305 of two",  "pmos", dict(w=0.61, l=0.13, ng=2)),
    ("nmos l 0.125",              "nmos", dict(w=1.0, l=0.125, ng=1)),
    ("pmos l 0.125",              "pmos", dict(w=1.0, l=0.125, ng=1)),
    ("nmos l off grid",           "nmos", dict(w=1.0, l=0.1325, ng=1)),
    ("nmos ng 0",                 "nmos", dict(w=1.0, l=0.13, ng=0)),
    ("nmos ng 1.5",               "nmos", dict(w=1.0, l=0.13, ng=1.5)),
    ("nmos ng True",              "nmos", dict(w=1.0, l=0.13, ng=True)),
    ("cmim w 4.995",              "cmim", dict(w=4.995, l=5.0)),
    ("cmim l 4.995",              "cmim", dict(w=5.0, l=4.995)),
    ("cmim area 75.005 by 75",    "cmim", dict(w=75.005, l=75.0)),
    ("cmim area 5 by 1125.005",   "cmim", dict(w=5.0, l=1125.005)),
    ("cmim side off grid",        "cmim", dict(w=5.002, l=5.0)),
    ("rppd b 1",                  "rppd", dict(w=0.5, l=2.0, b=1)),
    ("rppd w 0.495",              "rppd", dict(w=0.495, l=2.0, b=0)),
    ("rppd l 0.495",              "rppd", dict(w=0.5, l=0.495, b=0)),
    ("unknown device",            "nfet", dict(w=1.0, l=0.13, ng=1)),
    ("missing key",               "nmos", dict(w=1.0, l=0.13)),
    ("extra key",                 "nmos", dict(w=1.0, l=0.13, ng=1, m=2)),
]

ACCEPTED = [
    ("nmos finger 0.30",          "nmos", dict(w=0.30, l=0.13, ng=1),   "nmos_w0u3_l0u13_ng1"),
    ("pmos finger 0.30",          "pmos", dict(w=0.30, l=0.13, ng=1),   "pmos_w0u3_l0u13_ng1"),
    ("nmos finger 0.30 of two",   "nmos", dict(w=0.60, l=0.13, ng=2),   "nmos_w0u6_l0u13_ng2"),
    ("nmos finger 0.31",          "nmos", dict(w=0.31, l=0.13, ng=1),   "nmos_w0u31_l0u13_ng1"),
    ("nmos l 0.13",               "nmos", dict(w=1.0, l=0.13, ng=1),    "nmos_w1u0_l0u13_ng1"),
    ("pmos l 0.135",              "pmos", dict(w=1.0, l=0.135, ng=1),   "pmos_w1u0_l0u135_ng1"),
    ("cmim side 5.0",             "cmim", dict(w=5.0, l=5.0),           "cmim_w5u0_l5u0"),
    ("cmim area 75 by 75",        "cmim", dict(w=75.0, l=75.0),         "cmim_w75u0_l75u0"),
    ("cmim area 5 by 1125",       "cmim", dict(w=5.0, l=1125.0),        "cmim_w5u0_l1125u0"),
    ("rppd b 0",                  "rppd", dict(w=0.5, l=0.5, b=0),      "rppd_w0u5_l0u5_b0"),
]


@pytest.mark.parametrize("device, values", [c[1:] for c in REFUSED], ids=[c[0] for c in REFUSED])
def test_limit_refused(device, values):
    with pytest.raises(LeafError):
        leaves.make(device, **values)


@pytest.mark.parametrize("device, values, name", [c[1:] for c in ACCEPTED], ids=[c[0] for c in ACCEPTED])
def test_limit_accepted(device, values, name):
    leaf = leaves.make(device, **values)
    assert leaf.name == name


def test_refusal_names_the_finger_width():
    with pytest.raises(LeafError, match="finger width 0.2900"):
        leaves.mos("nmos", 0.29, 0.13)


# ----------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------

MALFORMED = [
    "",
    "nmos",
    "nfet_w1u0_l0u13_ng1",
    "NMOS_w1u0_l0u13_ng1",
    "nmos_w1u0_l0u13",
    "nmos_w1u0_l0u13_ng1_m1",
    "nmos_l0u13_w1u0_ng1",
    "nmos_w1.0_l0u13_ng1",
    "nmos_w1_l0u13_ng1",
    "nmos_wu5_l0u13_ng1",
    "nmos_w1u0_l0u13_ngx",
    "nmos_w1u0_l0u13_ng-1",
    "nmos_w-1u0_l0u13_ng1",
    "cmim_w5u0",
    "rppd_w0u5_l2u0",
]

NON_CANONICAL = [
    "nmos_w1u00_l0u13_ng1",
    "nmos_w01u0_l0u13_ng1",
    "nmos_w1u0_l0u130_ng1",
    "nmos_w1u0_l0u13_ng01",
    "cmim_w5u0_l05u0",
    "rppd_w0u50_l2u0_b0",
]

ROUND_TRIP = [
    "nmos_w2u0_l0u13_ng2",
    "pmos_w4u0_l0u13_ng2",
    "nmos_w0u3_l0u13_ng1",
    "pmos_w1u23_l0u15_ng3",
    "nmos_w10u0_l1u0_ng4",
    "cmim_w5u0_l5u0",
    "cmim_w12u345_l20u0",
    "rppd_w0u5_l10u0_b0",
]


@pytest.mark.parametrize("name", MALFORMED)
def test_malformed_name_refused(name):
    with pytest.raises(LeafError):
        leaves.parse(name)


@pytest.mark.parametrize("name", NON_CANONICAL)
def test_non_canonical_name_refused(name):
    with pytest.raises(LeafError, match="not canonical"):
        leaves.parse(name)


@pytest.mark.parametrize("name", ROUND_TRIP)
def test_name_round_trip(name):
    leaf = leaves.parse(name)
    assert leaf.name == name
    assert leaves.parse(leaf.name) == leaf


def test_pcell_values_carry_units():
    leaf = leaves.parse("nmos_w2u0_l0u13_ng2")
    assert leaves.pcell_values(leaf) == {"w": "2u", "l": "0.13u", "ng": "2"}


# ----------------------------------------------------------------------
# Command line: every run of this file side by side
# ----------------------------------------------------------------------

GOOD_LEAF = "nmos_w0u3_l0u13_ng1"
CMIM_LEAF = "cmim_w5u0_l5u0"


@pytest.fixture(scope="module")
def cli_runs(tmp_path_factory):
    """Name of each run to (result, output folder); every output folder starts empty."""
    root = tmp_path_factory.mktemp("leaves")
    no_kit = root / "pdk_without_kit"
    no_kit.mkdir()

    # KLayout runs in the empty kit and fails after the partial file exists
    empty_kit = root / "pdk_with_empty_kit"
    (empty_kit / "ihp-sg13g2").mkdir(parents=True)

    runs = {
        "bad name":       (["nmos_w1u0_l0u13"], {}, ()),
        "refused limit":  (["nmos_w0u29_l0u13_ng1"], {}, ()),
        "pdk root unset": ([GOOD_LEAF], {}, ("PDK_ROOT",)),
        "no kit":         ([GOOD_LEAF], {"PDK_ROOT": str(no_kit)}, ()),
        "empty kit":      ([GOOD_LEAF], {"PDK_ROOT": str(empty_kit)}, ()),
        "no klayout":     ([GOOD_LEAF], {"KLAYOUT": str(root / "bin" / "klayout")}, ()),
        "good":           ([GOOD_LEAF], {}, ()),
        "cmim":           ([CMIM_LEAF], {}, ()),
    }
    processes, folders = {}, {}
    for key, (args, env, unset) in runs.items():
        folder = root / key.replace(" ", "_")
        folder.mkdir()
        processes[key] = start_module("sercaplayout.leaves", *args, folder / f"{args[0]}.gds",
                                      env=env, unset=unset)
        folders[key] = folder
    processes["usage"] = start_module("sercaplayout.leaves", GOOD_LEAF)
    folders["usage"] = None
    results = finish(processes)
    return {key: (results[key], folders[key]) for key in processes}


REFUSALS = [
    ("bad name",       ["nmos_w1u0_l0u13"]),
    ("refused limit",  ["finger width"]),
    ("pdk root unset", ["PDK_ROOT is not set"]),
    ("no kit",         ["no ihp-sg13g2 kit under PDK_ROOT"]),
    ("empty kit",      ["KLayout failed", "SG13_dev"]),
    ("no klayout",     ["bin/klayout", "not on PATH"]),
]


@pytest.mark.parametrize("key, words", REFUSALS, ids=[c[0] for c in REFUSALS])
def test_cli_refused(cli_runs, key, words):
    result, folder = cli_runs[key]
    assert_refused(result, *words)
    assert files_under(folder) == []


def test_build_without_klayout_writes_nothing(tmp_path):
    missing = tmp_path / "bin" / "klayout"
    with pytest.raises(SystemExit, match="not on PATH"):
        leaves.build(leaves.parse(GOOD_LEAF), tmp_path / "out" / f"{GOOD_LEAF}.gds", klayout=str(missing))
    assert files_under(tmp_path) == []


def test_cli_usage(cli_runs):
    result, _ = cli_runs["usage"]
    assert result.returncode != 0
    assert "usage:" in result.stderr


# ----------------------------------------------------------------------
# KLayout runs
# ----------------------------------------------------------------------

def layers_of(cell):
    return {(p.layer, p.datatype) for p in cell.polygons}


def test_narrowest_finger_gets_contacts(cli_runs):
    result, folder = cli_runs["good"]
    assert result.returncode == 0, result.stdout + result.stderr
    assert files_under(folder) == [folder / f"{GOOD_LEAF}.gds"]

    leaf = leaves.parse(GOOD_LEAF)
    library = LeafLibrary(folder)
    geometry = library.mos(leaf)
    assert len(geometry.fingers) == 1
    assert len(geometry.strips) == 2
    assert LAYERS["Cont"] in layers_of(library.cell(leaf))


def test_cmim_at_minimum_side(cli_runs):
    result, folder = cli_runs["cmim"]
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / f"{CMIM_LEAF}.gds"
    assert files_under(folder) == [path]
    library = gdstk.read_gds(str(path), unit=1e-6)
    assert [c.name for c in library.cells] == [CMIM_LEAF]
    present = layers_of(library.cells[0])
    for layer in ("MIM", "Metal5", "TopMetal1", "Vmim"):
        assert LAYERS[layer] in present, f"{CMIM_LEAF} lacks {layer}"
