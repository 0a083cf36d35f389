# ----------------------------------------------------------------------
# test_matched.py  Differential pair and cascode mirror primitives
# ----------------------------------------------------------------------

import pytest
from conftest import BUILD, CASES, DESIGN, ROOT, built

from sercaplayout import cells, design as designmod, leaves as leafmod
from sercaplayout.layout import LeafLibrary
from sercaplayout.measure import matched, ngspice
from sercaplayout.primitives import cascode_mirror as mirror_mod
from sercaplayout.primitives import differential_pair as pair_mod
from sercaplayout.primitives.interdigitate import MatchError, abba, finger_order, oriented

CORNERS = ("tt", "ff", "ss")


# ----------------------------------------------------------------------
# Finger order
# ----------------------------------------------------------------------

def centroid(order, letter):
    positions = [i for i, x in enumerate(order) if x == letter]
    return sum(positions) / len(positions)


@pytest.mark.parametrize("count_a, count_b", [(1, 4), (4, 1), (2, 1), (1, 2), (2, 2), (3, 8), (8, 3),
                                              (2, 6), (6, 2), (5, 10)])
def test_finger_order_is_common_centroid(count_a, count_b):
    order = finger_order(count_a, count_b)
    assert order == order[::-1]
    assert order.count("A") == count_a and order.count("B") == count_b
    assert centroid(order, "A") == centroid(order, "B") == (len(order) - 1) / 2


def test_finger_order_spreads_the_small_side():
    assert "".join(finger_order(1, 4)) == "BBABB"
    assert "".join(finger_order(2, 6)) == "BBABBABB"


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (3, 1), (1, 3), (3, 5)])
def test_finger_order_both_odd_refused(count_a, count_b):
    with pytest.raises(MatchError, match="both odd"):
        finger_order(count_a, count_b)


@pytest.mark.parametrize("count_a, count_b", [(0, 4), (4, 0)])
def test_finger_order_empty_side_refused(count_a, count_b):
    with pytest.raises(MatchError, match="at least 1"):
        finger_order(count_a, count_b)


@pytest.mark.parametrize("fingers, order", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_abba(fingers, order):
    assert "".join(abba(fingers)) == order


@pytest.mark.parametrize("fingers", [0, 1, 3, 5])
def test_abba_odd_refused(fingers):
    with pytest.raises(MatchError, match="even"):
        abba(fingers)


def test_orientation_mirrors_the_right_half():
    strips = oriented(list("ABBA"), ["S", "DA"], ["S", "DB"])
    assert strips == [["S", "DA"], ["S", "DB"], ["DB", "S"], ["DA", "S"]]


# ----------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------

PAIR_LIMITS = [
    ("finger 0.30",        dict(device="nmos", w=0.6, l=0.13, fingers=2), True),
    ("finger 0.29",        dict(device="nmos", w=0.58, l=0.13, fingers=2), False),
    ("finger off step",    dict(device="nmos", w=1.01, l=0.13, fingers=2), False),
    ("fingers 3",          dict(device="pmos", w=3.0, l=0.5, fingers=3), False),
    ("dummies 4",          dict(device="pmos", w=4.0, l=0.5, fingers=2, dummies=4), True),
    ("dummies 5",          dict(device="pmos", w=4.0, l=0.5, fingers=2, dummies=5), False),
    ("dummies -1",         dict(device="pmos", w=4.0, l=0.5, fingers=2, dummies=-1), False),
    ("length 0.125",       dict(device="nmos", w=1.0, l=0.125, fingers=2), False),
    ("rppd",               dict(device="rppd", w=1.0, l=0.5, fingers=2), False),
]


@pytest.mark.parametrize("values, accepted", [c[1:] for c in PAIR_LIMITS], ids=[c[0] for c in PAIR_LIMITS])
def test_pair_limits(values, accepted):
    params = pair_mod.PairParams(**values)
    if accepted:
        pair_mod.check(params)
    else:
        with pytest.raises(MatchError):
            pair_mod.check(params)


MIRROR_LIMITS = [
    ("ratio 1:4",         dict(ratio=(1, 4)), True),
    ("ratio 1:1",         dict(ratio=(1, 1)), False),
    ("ratio 0:4",         dict(ratio=(0, 4)), False),
    ("ratio 32:32",       dict(ratio=(32, 32)), True),
    ("ratio 32:34",       dict(ratio=(32, 34)), False),
    ("ratio of three",    dict(ratio=(1, 2, 4)), False),
    ("ratio 1.5:4",       dict(ratio=(1.5, 4)), False),
    ("cascode finger 0.29", dict(cascode_w=0.29), False),
    ("cascode finger 0.30", dict(cascode_w=0.30), True),
    ("dummies 5",         dict(dummies=5), False),
]


@pytest.mark.parametrize("values, accepted", [c[1:] for c in MIRROR_LIMITS], ids=[c[0] for c in MIRROR_LIMITS])
def test_mirror_limits(values, accepted):
    params = mirror_mod.MirrorParams(**values)
    if accepted:
        mirror_mod.check(params)
    else:
        with pytest.raises(MatchError):
            mirror_mod.check(params)


def test_design_entry_unknown_key_refused():
    entry = {"name": "x", "kind": "differential_pair", "device": "pmos", "w": 4.0, "l": 0.5,
             "fingers": 2, "width": 3}
    with pytest.raises(cells.CellError, match="unknown"):
        cells.needed_leaves(entry, {})


def test_design_entry_missing_ratio_refused():
    entry = {"name": "x", "kind": "cascode_mirror", "device": "nmos", "w": 1.0, "l": 2.0,
             "cascode_w": 1.0, "cascode_l": 0.5}
    with pytest.raises(cells.CellError, match="ratio"):
        cells.needed_leaves(entry, {})


# ----------------------------------------------------------------------
# Layouts in memory, from the built leaves
# ----------------------------------------------------------------------

def entries(kind):
    return [e for e in designmod.load(DESIGN).get("test_cell", []) if e.get("kind") == kind]


def device_centres(canvas, subckt, library):
    """x centre of each device's Activ, by instance name, from the placed leaf references."""
    leaf_refs = [ref for ref in canvas.cell.references if ref.cell.name.startswith(("nmos_", "pmos_"))]
    names = [line.split()[0][2:] for line in subckt.lines]
    assert len(leaf_refs) == len(names)
    centres = {}
    for ref, name in zip(leaf_refs, names):
        activ = library.mos(leafmod.parse(ref.cell.name)).activ
        centres[name] = ref.origin[0] + (activ[0] + activ[2]) / 2
    return centres


@pytest.mark.parametrize("entry", entries("differential_pair"), ids=lambda e: e["name"])
def test_pair_centroids_coincide(entry):
    library = LeafLibrary(BUILD / "leaves")
    params = cells.entry_pair_params(entry)
    canvas, subckt = pair_mod.differential_pair("dp", params, library)
    centres = device_centres(canvas, subckt, library)
    a = [x for name, x in centres.items() if name.startswith("a")]
    b = [x for name, x in centres.items() if name.startswith("b")]
    assert len(a) == len(b) == params.fingers
    assert sum(a) / len(a) == pytest.approx(sum(b) / len(b), abs=1e-6)


@pytest.mark.parametrize("entry", entries("cascode_mirror"), ids=lambda e: e["name"])
def test_mirror_centroids_coincide(entry):
    library = LeafLibrary(BUILD / "leaves")
    params = cells.entry_mirror_params(entry)
    canvas, subckt = mirror_mod.cascode_mirror("cm", params, library)
    centres = device_centres(canvas, subckt, library)
    groups = {}
    for name, x in centres.items():
        if name[1] in "ab":
            groups.setdefault(name[:2], []).append(x)
    assert sorted(groups) == ["ca", "cb", "ma", "mb"]
    assert [len(groups[k]) for k in ("ma", "mb", "ca", "cb")] == [*params.ratio, *params.ratio]
    means = [sum(v) / len(v) for v in groups.values()]
    assert max(means) - min(means) < 1e-6


@pytest.mark.parametrize("entry", entries("cascode_mirror") + entries("differential_pair"),
                         ids=lambda e: e["name"])
def test_built_subckt_widths(entry):
    text = built(BUILD / "spice" / f"{entry['name']}.spice").read_text()
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("XM"):
            continue
        nets = tuple(words[1:5])
        if len(set(nets)) == 1:
            continue
        w = float(next(word for word in words if word.startswith("w="))[2:-1])
        widths[(nets[0], nets[1])] = widths.get((nets[0], nets[1]), 0.0) + w
    if entry["kind"] == "differential_pair":
        assert widths == {("DA", "GA"): pytest.approx(entry["w"]), ("DB", "GB"): pytest.approx(entry["w"])}
    else:
        a, b = entry["ratio"]
        assert widths[("NA", "IN")] == pytest.approx(a * entry["w"])
        assert widths[("NB", "IN")] == pytest.approx(b * entry["w"])
        assert widths[("IN", "VCAS")] == pytest.approx(a * entry["cascode_w"])
        assert widths[("OUT", "VCAS")] == pytest.approx(b * entry["cascode_w"])


# ----------------------------------------------------------------------
# dc function of the built schematics at three corners
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Figures of every pair and mirror test cell, schematic view, all corners."""
    build = tmp_path_factory.mktemp("matched")
    (build / "spice").symlink_to(BUILD / "spice")
    results = {}
    for entry in entries("cascode_mirror") + entries("differential_pair"):
        built(BUILD / "spice" / f"{entry['name']}.spice")
        results[entry["name"]] = (entry, matched.measure(entry, build, views=("schematic",)))
    return results


def test_measured_cells_pass(measured):
    for name, (entry, results) in measured.items():
        assert matched.failures(entry, results) == [], name


def test_mirror_ratio_is_the_finger_ratio(measured):
    for entry, results in measured.values():
        if entry["kind"] != "cascode_mirror":
            continue
        for corner in CORNERS:
            ratio = results["schematic"][corner]["ratio_at_0v6"]
            assert ratio == pytest.approx(entry["ratio"][1] / entry["ratio"][0], rel=0.01)


def test_pair_split_against_gm_over_id(tmp_path):
    """Second source: the split at 20 mV is (gm/Id) * 10 mV within 5 %, gm/Id from an op run."""
    entry = next(e for e in entries("differential_pair") if e["name"] == "pair_pmos")
    dut = (built(BUILD / "spice" / "pair_pmos.spice").read_text() +
           "\n.subckt DUT DA DB GA GB S B\nX1 DA DB GA GB S B pair_pmos\n.ends DUT\n")
    files = {"dut.spice": dut, "corner.inc": ngspice.corner_text("tt"),
             "polarity.inc": (ROOT / "benches" / "pair_pmos.inc").read_text()}
    gm_over_id = ngspice.run(CASES / "matched" / "pair_gm.sp", tmp_path / "op", files, ["gm_over_id"])["gm_over_id"]
    split = matched.measure(entry, BUILD, views=("schematic",), corners=("tt",))["schematic"]["tt"]["split_at_20m"]
    assert 5 < gm_over_id < 30
    assert -split == pytest.approx(gm_over_id * 0.010, rel=0.05)


# ----------------------------------------------------------------------
# Judgement of measured figures
# ----------------------------------------------------------------------

MIRROR = {"name": "m", "kind": "cascode_mirror", "device": "nmos", "ratio": [1, 4]}
PAIR_N = {"name": "p", "kind": "differential_pair", "device": "nmos"}
PAIR_P = {"name": "p", "kind": "differential_pair", "device": "pmos"}


def mirror_results(*ratios):
    return {"schematic": {corner: {"ratio_at_0v3": 3.7, "ratio_at_0v6": r, "ratio_at_0v9": 4.0}
                          for corner, r in zip(CORNERS, ratios)}}


def pair_results(*splits, offset=0.0):
    return {"schematic": {corner: {"split_at_0": offset, "split_at_20m": s, "total_at_0": 2e-5}
                          for corner, s in zip(CORNERS, splits)}}


@pytest.mark.parametrize("ratio, passes", [(4.0, True), (4.0396, True), (4.0404, False),
                                           (3.9604, True), (3.9596, False), (0.25, False)])
def test_mirror_ratio_limit(ratio, passes):
    found = matched.failures(MIRROR, mirror_results(4.0, ratio, 4.0))
    assert (found == []) == passes
    if not passes:
        assert len(found) == 1 and "m schematic ff:" in found[0]


@pytest.mark.parametrize("order", [(3.9, 4.2), (4.2, 3.9)])
def test_mirror_two_misses_both_listed(order):
    found = matched.failures(MIRROR, mirror_results(order[0], 4.0, order[1]))
    assert len(found) == 2
    assert "tt" in found[0] and "ss" in found[1]


@pytest.mark.parametrize("entry, split, passes", [
    (PAIR_N, 0.1, True), (PAIR_N, -0.1, False), (PAIR_P, -0.1, True), (PAIR_P, 0.1, False),
    (PAIR_N, 0.0501, True), (PAIR_N, 0.0499, False), (PAIR_N, 0.2999, True), (PAIR_N, 0.3001, False)])
def test_pair_split_limit_and_sense(entry, split, passes):
    found = matched.failures(entry, pair_results(split, split, split))
    assert (found == []) == passes


@pytest.mark.parametrize("offset, passes", [(0.99e-4, True), (1.01e-4, False), (-1.01e-4, False)])
def test_pair_offset_limit(offset, passes):
    assert (matched.failures(PAIR_N, pair_results(0.1, 0.1, 0.1, offset=offset)) == []) == passes


@pytest.mark.parametrize("extracted, passes", [(4.0399, True), (4.0401, False), (3.9601, True), (3.9599, False)])
def test_views_must_agree(extracted, passes):
    results = mirror_results(4.0, 4.0, 4.0)
    results["extracted"] = mirror_results(4.0, extracted, 4.0)["schematic"]
    found = [line for line in matched.failures(MIRROR, results) if "extracted" in line and "schematic" in line]
    assert (found == []) == passes


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(matched.MatchedError, match="no schematic netlist"):
        matched.measure(entries("cascode_mirror")[0], tmp_path, views=("schematic",))


def test_garbled_netlist_refused(tmp_path):
    entry = entries("cascode_mirror")[0]
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / f"{entry['name']}.spice").write_text("* nothing here\n")
    with pytest.raises(matched.MatchedError, match="no subcircuit"):
        matched.measure(entry, tmp_path, views=("schematic",))


def test_garbled_simulator_output_refused(tmp_path):
    entry = entries("cascode_mirror")[0]
    (tmp_path / "spice").mkdir()
    text = built(BUILD / "spice" / f"{entry['name']}.spice").read_text()
    (tmp_path / "spice" / f"{entry['name']}.spice").write_text(text.replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(ngspice.SimulationError):
        matched.measure(entry, tmp_path, views=("schematic",), corners=("tt",))


def test_not_a_pair_or_mirror_refused():
    with pytest.raises(matched.MatchedError, match="neither"):
        matched.setup({"name": "x", "kind": "transmission_gate"})


def test_table_has_both_kinds():
    rows = [(MIRROR, mirror_results(4.0, 4.0, 4.0)), (PAIR_P, pair_results(-0.1, -0.1, -0.1))]
    text = matched.table_rst(rows, "designs/x.toml")
    assert "bench mirror_ratio.sp" in text and "bench pair_split.sp" in text
    assert text.count("   * - m\n") == 3 and text.count("   * - p\n") == 3
    assert "     - 20.000" in text
