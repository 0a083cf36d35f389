# ----------------------------------------------------------------------
# test_capacitor_array.py  Capacitor array refusals, placement and views
# ----------------------------------------------------------------------

import math
import random
import re
import shutil
from collections import Counter
from dataclasses import replace
from fractions import Fraction
from functools import lru_cache

import pytest
from conftest import BUILD, CASES, DESIGN, ROOT, assert_refused, built, drawn, files_under, finish, read_pins, \
    read_top, start_module

import gdstk
from sercaplayout import cells, design as designmod, insets, leaves as leafmod
from sercaplayout.layout import LeafLibrary
from sercaplayout.primitives.capacitor_array import ArrayError, capacitor_array, check, gradient_deviation, \
    gradient_error, line_slots, placement, plate_box, unit_slots

DESIGNS   = CASES / "designs"
AREA_CAP  = 1.5    # fF/um2, cap_cmim
EDGE_CAP  = 0.04   # fF/um, cap_cmim
SIDES     = ("p", "n")

DESIGN_DATA = designmod.load(DESIGN)
MAIN        = cells.array_params(DESIGN_DATA, "main")
CMFB        = cells.array_params(DESIGN_DATA, "cmfb")
LIBRARY     = LeafLibrary(BUILD / "leaves")
INSETS      = ROOT / "doc" / "generated" / "cmim_insets.rst"
GENERATED   = ROOT / "doc" / "generated"
ARRAYS      = ["main", "cmfb", "unit6", "unit16", "inset_least", "inset_greatest"]


def lines_of(params):
    return len(unit_slots(params, LIBRARY))


def placed(params):
    return placement(params, lines_of(params))


def regroup(params, *groups, **changes):
    """Other groups; a section naming the old groups is kept only if all of them remain."""
    names = {group for group, _ in groups}
    section = params.section if all(group in names for _, group in params.section) else ()
    return replace(params, groups=tuple(groups), section=section, **changes)


def members(params):
    return {f"{group}_{side}": units for group, units in params.groups for side in SIDES}


# ----------------------------------------------------------------------
# Refusals in memory
# ----------------------------------------------------------------------

REFUSED = [
    ("zero units",        regroup(MAIN, ("cm", 14), ("cn", 0), ("ch", 9)),    ["cn", "0 units"]),
    ("negative units",    regroup(MAIN, ("cm", 14), ("cn", -9), ("ch", 9)),   ["cn", "-9 units"]),
    ("9.5 units",         regroup(MAIN, ("cm", 14), ("cn", 9.5), ("ch", 9)),  ["cn", "whole number", "9.5"]),
    ("string units",      regroup(MAIN, ("cm", 14), ("cn", "9"), ("ch", 9)),  ["cn", "whole number"]),
    ("boolean units",     regroup(MAIN, ("cm", 14), ("cn", True), ("ch", 9)), ["cn", "whole number", "got true (a boolean)"]),
    ("boolean rows",      replace(MAIN, rows=False),                          ["rows", "got false (a boolean)"]),
    ("66 units",          regroup(MAIN, ("cm", 14), ("cn", 9), ("ch", 10)),   ["66 units", "holds 64"]),
    ("66 units reversed", regroup(MAIN, ("ch", 10), ("cn", 9), ("cm", 14)),   ["66 units", "holds 64"]),
    ("odd sites",         replace(MAIN, rows=9, columns=9),                   ["must be even"]),
    ("4 um unit",         replace(MAIN, unit_side=4.0),                       ["cmim_w4u0_l4u0", "5.0 um"]),
    ("section",           replace(MAIN, section=(("m", "cm"), ("n", "cx"))),  ["section", "cx", "names no group"]),
    ("section without h", replace(MAIN, section=(("m", "cm"), ("n", "cn"))),  ["names m, n and lacks h"]),
    ("section without m", replace(MAIN, section=(("n", "cn"), ("h", "ch"))),  ["names n, h and lacks m"]),
    ("section role twice", replace(MAIN, section=(("m", "cm"), ("n", "cn"), ("m", "ch"))), ["names m, n, m and lacks h"]),
    ("section role q",    replace(MAIN, section=(("m", "cm"), ("n", "cn"), ("q", "ch"))), ["'q' is not one of m, n and h"]),
    ("section one group", replace(MAIN, section=(("m", "cm"), ("n", "cm"), ("h", "ch"))), ["three different groups"]),
]


@pytest.mark.parametrize("params, words", [c[1:] for c in REFUSED], ids=[c[0] for c in REFUSED])
def test_refused(params, words):
    for call in (lambda: check(params), lambda: capacitor_array(params, leaves=None)):
        with pytest.raises(ArrayError) as error:
            call()
        assert all(word in str(error.value) for word in words), str(error.value)


# ----------------------------------------------------------------------
# Refusals from design files and the command line
# ----------------------------------------------------------------------

FILE_CASES = [
    pytest.param("array_zero.toml",           ["cn", "0 units"],                           id="zero units"),
    pytest.param("array_negative.toml",       ["cn", "-9 units"],                          id="negative units"),
    pytest.param("array_fraction.toml",       ["cn", "whole number", "9.5"],               id="9.5 units"),
    pytest.param("array_string.toml",         ["cn", "whole number"],                      id="string units"),
    pytest.param("array_boolean.toml",        ["cn", "whole number", "got true (a boolean)"], id="boolean units"),
    pytest.param("array_boolean_rows.toml",   ["rows", "got true (a boolean)"],            id="boolean rows"),
    pytest.param("array_section_partial.toml", ["section", "names m, n and lacks h"],      id="section without h"),
    pytest.param("array_section_same_group.toml", ["section", "three different groups"],  id="section one group"),
    pytest.param("array_too_many.toml",       ["66 units", "holds 64"],                    id="66 units"),
    pytest.param("array_odd_sites.toml",      ["must be even"],                            id="odd sites"),
    pytest.param("array_small_unit.toml",     ["cmim_w4u0_l4u0", "5.0 um"],                id="4 um unit"),
    pytest.param("array_section.toml",        ["section", "cx", "names no group"],         id="section"),
    pytest.param("array_unknown_key.toml",    ["capacitor_array.main", "pitch"],           id="unknown key"),
    pytest.param("array_missing.toml",        ["capacitor_array.mian"],                    id="missing array"),
    pytest.param("array_unroutable.toml",     ["top-plate lines", "10.0 um unit holds 3"], id="unroutable"),
    pytest.param("array_section_string.toml", ["section"],                                 id="section string"),
    pytest.param("array_shared_group.toml",   ["upper", "lower"],                          id="shared group"),
    pytest.param("array_repeated.toml",       ["main"],                                    id="repeated array"),
]

LEAVES = ["cmim_w10u0_l10u0", "cmim_w12u0_l12u0"]


@pytest.mark.parametrize("file, words", FILE_CASES)
def test_design_file_refused(file, words):
    design = designmod.load(DESIGNS / file)
    with pytest.raises(cells.CellError) as error:
        cells.build(design["test_cell"][0], design, LeafLibrary(BUILD / "leaves"))
    assert all(word in str(error.value) for word in words), str(error.value)


@pytest.fixture(scope="module")
def cli_runs(tmp_path_factory):
    """Every design file case through the cell command, with the leaves already built."""
    processes, builds = {}, {}
    for case in FILE_CASES:
        file = case.values[0]
        build = tmp_path_factory.mktemp("build")
        (build / "leaves").mkdir()
        for leaf in LEAVES:
            shutil.copy(built(BUILD / "leaves" / f"{leaf}.gds"), build / "leaves")
        processes[file] = start_module("sercaplayout.cli", "cell", DESIGNS / file, "main_array",
                                       "--build", build)
        builds[file] = build
    results = finish(processes)
    return {file: (results[file], builds[file]) for file in processes}


@pytest.mark.parametrize("file, words", FILE_CASES)
def test_cli_refused(cli_runs, file, words):
    result, build = cli_runs[file]
    assert_refused(result, *words)
    assert files_under(build) == sorted(build / "leaves" / f"{leaf}.gds" for leaf in LEAVES)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

PLACED = [
    pytest.param(MAIN,                                                 id="main"),
    pytest.param(regroup(MAIN, ("ch", 9), ("cn", 9), ("cm", 14)),       id="main reversed"),
    pytest.param(CMFB,                                                 id="cmfb"),
    pytest.param(regroup(CMFB, ("cs", 4), ("cc", 4)),                   id="cmfb reversed"),
    pytest.param(regroup(MAIN, ("a", 7), ("b", 11), rows=6, columns=6), id="6 by 6, 7 and 11"),
    pytest.param(regroup(MAIN, ("a", 11), ("b", 7), rows=6, columns=6), id="6 by 6, 11 and 7"),
    pytest.param(regroup(MAIN, ("a", 2), ("b", 3), rows=4, columns=4),  id="dummies inside, 2 and 3"),
    pytest.param(regroup(MAIN, ("a", 3), ("b", 2), rows=4, columns=4),  id="dummies inside, 3 and 2"),
]

def centroid(sites, params, *names):
    """Exact centroid offset (rows, columns) of the named members, in site pitches."""
    units = [(r, c) for (r, c), member in sites.items() if member in names]
    dy = sum(Fraction(2 * r - params.rows + 1, 2) for r, _ in units) / len(units)
    dx = sum(Fraction(2 * c - params.columns + 1, 2) for _, c in units) / len(units)
    return dy, dx


@pytest.mark.parametrize("params", PLACED)
def test_every_site_once_and_every_member_its_units(params):
    sites = placed(params)
    assert sorted(sites) == [(r, c) for r in range(params.rows) for c in range(params.columns)]
    expected = dict(members(params))
    dummies = params.rows * params.columns - 2 * sum(units for _, units in params.groups)
    if dummies:
        expected["dummy"] = dummies
    assert Counter(sites.values()) == expected


@pytest.mark.parametrize("params", PLACED)
def test_even_groups_centred(params):
    sites = placed(params)
    for member, units in members(params).items():
        if units % 2 == 0:
            assert centroid(sites, params, member) == (0, 0), member


@pytest.mark.parametrize("params", PLACED)
def test_odd_groups_off_by_the_least(params):
    sites = placed(params)
    for group, units in params.groups:
        if units % 2:
            limit = Fraction(1, 2 * units)
            for side in SIDES:
                dy, dx = centroid(sites, params, f"{group}_{side}")
                assert abs(dy) <= limit and abs(dx) <= limit, f"{group}_{side} off by {dy}, {dx}"
            assert centroid(sites, params, f"{group}_p", f"{group}_n") == (0, 0), group


@pytest.mark.parametrize("params", PLACED)
def test_rows_within_top_plate_lines(params):
    sites = placed(params)
    lines = lines_of(params)
    for r in range(params.rows):
        row = {sites[(r, c)] for c in range(params.columns)}
        assert len(row) <= lines, f"row {r} holds {sorted(row)}, {lines} lines"


@pytest.mark.parametrize("params", PLACED)
def test_placement_repeats(params):
    assert placed(params) == placed(params)


# ----------------------------------------------------------------------
# Ratio error under gradients
# ----------------------------------------------------------------------

# 2 by 4 sites of 10 um pitch; x from the centre is -15, -5, 5, 15 um by
# column and y is -5, 5 um by row. Mean x2 + y2 by hand: a 250, b 50, c and
# d 150 um2; mean x: c -5, d +5 um, a and b 0; mean y 0 for all.
HAND_SITES = {(0, 0): "a", (1, 3): "a", (0, 1): "b", (1, 2): "b",
              (0, 2): "c", (1, 0): "c", (0, 3): "d", (1, 1): "d"}
HAND_BOWL  = 2.0e-6 / (1 + 0.5e-6)       # a 2.5 ppm over b 0.5 ppm
HAND_X     = 1.0e-4 / (1 - 0.5e-4)       # d +50 ppm over c -50 ppm


def test_gradient_by_hand():
    assert gradient_deviation(HAND_SITES, 2, 4, 10.0, "bowl") == pytest.approx(
        {"a": 2.5e-6, "b": 0.5e-6, "c": 1.5e-6, "d": 1.5e-6}, rel=1e-12)
    assert gradient_deviation(HAND_SITES, 2, 4, 10.0, "x") == pytest.approx(
        {"a": 0.0, "b": 0.0, "c": -5e-5, "d": 5e-5}, abs=1e-18)
    bowl = gradient_error(HAND_SITES, 2, 4, 10.0, "bowl")
    assert bowl[1:] == ("a", "b") and bowl[0] == pytest.approx(HAND_BOWL, rel=1e-9)
    x = gradient_error(HAND_SITES, 2, 4, 10.0, "x")
    assert x[1:] == ("d", "c") and x[0] == pytest.approx(HAND_X, rel=1e-9)
    assert gradient_error(HAND_SITES, 2, 4, 10.0, "y") == (0.0, "d", "a")


def test_gradient_scales_with_pitch():
    assert gradient_error(HAND_SITES, 2, 4, 20.0, "x")[0] == pytest.approx(2.0e-4 / (1 - 1e-4), rel=1e-9)
    assert gradient_error(HAND_SITES, 2, 4, 20.0, "bowl")[0] == pytest.approx(8.0e-6 / (1 + 2e-6), rel=1e-9)


def test_gradient_along_rows_is_y():
    # the column of each site becomes its row, so y of the turned sites is x of the hand sites
    turned = {(c, 1 - r): member for (r, c), member in HAND_SITES.items()}
    error, high, low = gradient_error(turned, 4, 2, 10.0, "y")
    assert (high, low) == ("d", "c") and error == pytest.approx(HAND_X, rel=1e-9)
    assert gradient_error(turned, 4, 2, 10.0, "x") == (0.0, "d", "a")


@pytest.mark.parametrize("swap", [("a", "b"), ("c", "d")], ids=["bowl pair swapped", "linear pair swapped"])
def test_gradient_pair_in_both_orders(swap):
    renamed = {site: {swap[0]: swap[1], swap[1]: swap[0]}.get(member, member) for site, member in HAND_SITES.items()}
    for shape, (hand, high, low) in {"bowl": (HAND_BOWL, "a", "b"), "x": (HAND_X, "d", "c")}.items():
        name = {swap[0]: swap[1], swap[1]: swap[0]}
        for sites in (renamed, dict(reversed(list(renamed.items())))):
            error, got_high, got_low = gradient_error(sites, 2, 4, 10.0, shape)
            assert error == pytest.approx(hand, rel=1e-9)
            assert (got_high, got_low) == (name.get(high, high), name.get(low, low))


def test_gradient_ignores_dummies():
    sites = {(r + 1, c + 1): member for (r, c), member in HAND_SITES.items()}
    sites.update({(r, c): "dummy" for r in range(4) for c in range(6) if (r, c) not in sites})
    for shape, hand in (("bowl", HAND_BOWL), ("x", HAND_X)):
        assert gradient_error(sites, 4, 6, 10.0, shape)[0] == pytest.approx(hand, rel=1e-9)


GRADIENT_REFUSED = [
    ("shape",         (HAND_SITES, 2, 4, 10.0, "saddle"),             "not one of x, y, bowl"),
    ("zero rows",     (HAND_SITES, 0, 4, 10.0, "x"),                  "positive whole numbers"),
    ("boolean rows",  (HAND_SITES, True, 4, 10.0, "x"),               "positive whole numbers"),
    ("zero pitch",    (HAND_SITES, 2, 4, 0.0, "x"),                   "positive number of um"),
    ("negative pitch", (HAND_SITES, 2, 4, -10.0, "x"),                "positive number of um"),
    ("nan pitch",     (HAND_SITES, 2, 4, float("nan"), "x"),          "positive number of um"),
    ("boolean pitch", (HAND_SITES, 2, 4, True, "x"),                  "positive number of um"),
    ("text pitch",    (HAND_SITES, 2, 4, "10", "x"),                  "positive number of um"),
    ("site past rows", ({**HAND_SITES, (2, 0): "a"}, 2, 4, 10.0, "x"), "outside the 2 by 4"),
    ("negative site", ({**HAND_SITES, (0, -1): "a"}, 2, 4, 10.0, "x"), "outside the 2 by 4"),
    ("site garbled",  ({**HAND_SITES, "0,0": "a"}, 2, 4, 10.0, "x"),   "outside the 2 by 4"),
    ("no member",     ({**HAND_SITES, (0, 0): ""}, 2, 4, 10.0, "x"),   "no member name"),
    ("one member",    ({(0, 0): "a", (1, 1): "a", (0, 1): "dummy"}, 2, 2, 10.0, "x"), "the sites hold 1"),
    ("no sites",      ({}, 2, 4, 10.0, "bowl"),                        "the sites hold 0"),
]


@pytest.mark.parametrize("args, words", [c[1:] for c in GRADIENT_REFUSED], ids=[c[0] for c in GRADIENT_REFUSED])
def test_gradient_refused(args, words):
    with pytest.raises(ArrayError, match=words):
        gradient_error(*args)


@pytest.mark.parametrize("shape", ["x", "y", "bowl"])
def test_cmfb_array_free_of_gradient_error(shape):
    # the whole search sets every member's mean squared distance equal
    error, _, _ = gradient_error(placed(CMFB), CMFB.rows, CMFB.columns, CMFB.pitch, shape)
    assert abs(error) < 1e-15


def test_main_array_linear_error_by_hand():
    # the odd units of cn and ch leave their sides 1/9 of a pitch apart in x and y
    for shape in ("x", "y"):
        error, _, _ = gradient_error(placed(MAIN), MAIN.rows, MAIN.columns, MAIN.pitch, shape)
        assert error == pytest.approx(1e-5 * MAIN.pitch / 9, rel=1e-4)


CLIMB_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the pair exchanges from four starts leave the "
                                "main array at a cost that seeded restarts from shuffled orders go below")


@CLIMB_MISS
def test_main_placement_reaches_the_least_cost_of_restarts():
    from sercaplayout.primitives import capacitor_array as array_mod
    limit = lines_of(MAIN)
    found = array_mod._cost(placed(MAIN), MAIN.rows, MAIN.columns, limit, MAIN)
    shuffle = random.Random(20261221)
    starts = list(array_mod._starts(MAIN))
    least = found
    for i in range(12):
        slots, items = starts[i % len(starts)]
        items = list(items)
        shuffle.shuffle(items)
        least = min(least, array_mod._climb(slots, items, MAIN.rows, MAIN.columns, limit, MAIN))
    assert found <= least + 1e-9, f"placement cost {found:.3f}, restarts reach {least:.3f}"


def test_generated_array_tables_repeat(tmp_path):
    runs = finish({
        "placement": start_module("sercaplayout.cli", "placement", DESIGN.relative_to(ROOT), "main", "cmfb",
                                  "--build", BUILD, "--out", tmp_path / "array_placement.rst"),
        "gradients": start_module("sercaplayout.cli", "gradients", DESIGN.relative_to(ROOT), *ARRAYS,
                                  "--build", BUILD, "--out", tmp_path / "array_gradients.rst"),
    })
    for name, result in runs.items():
        assert result.returncode == 0, result.stderr
        committed = (GENERATED / f"array_{name}.rst").read_text()
        assert (tmp_path / f"array_{name}.rst").read_text() == committed, \
            f"doc/generated/array_{name}.rst differs from the placement; rerun make tables and commit it"


# ----------------------------------------------------------------------
# Top-plate line slots from the leaf's own plate
# ----------------------------------------------------------------------

# plate (x0, y0, x1, y1) from the MIM corner; a slot needs the plate 0.95 um
# beyond the TopVia2 centre, and the line centre 2 um inside the site edge
SLOTS = [
    pytest.param(12.0, (0.33, 0.33, 11.67, 11.67), [2.0, 6.0, 10.0],       id="kit 12 um"),
    pytest.param(6.0,  (0.48, 0.48, 5.52, 5.52),   [3.0],                  id="kit 6 um"),
    pytest.param(16.0, (0.44, 0.44, 15.56, 15.56), [2.0, 6.0, 10.0, 14.0], id="kit 16 um"),
    pytest.param(10.0, (0.0, 3.0, 10.0, 4.9),      [3.95],                 id="one slot exactly"),
    pytest.param(10.0, (0.0, 3.0, 10.0, 8.9),      [3.95, 7.95],           id="two slots exactly"),
    pytest.param(10.0, (0.0, 3.0, 10.0, 8.895),    [5.945],                id="just short of two slots"),
    pytest.param(10.0, (-0.5, -0.5, 10.5, 10.5),   [1.0, 5.0, 9.0],        id="plate past MIM, site band"),
    pytest.param(10.0, (4.05, 0.0, 5.95, 10.0),    [1.0, 5.0, 9.0],        id="narrowest plate across"),
    pytest.param(10.0, (0.0, 0.5, 10.0, 9.0),      [2.75, 6.75],           id="uneven insets"),
    pytest.param(10.005, (4.05, 0.0, 5.955, 10.005), [1.0, 5.0, 9.0],    id="centre off the grid"),
]


@pytest.mark.parametrize("side, plate, slots", SLOTS)
def test_line_slots(side, plate, slots):
    assert line_slots(side, plate) == pytest.approx(slots, abs=1e-9)


@pytest.mark.parametrize("side, plate, words", [
    pytest.param(10.0, (0.0, 3.0, 10.0, 4.895),  ["no TopMetal2 line slot", "TV2.c", "TM2.b"], id="plate too low"),
    pytest.param(10.0, (4.055, 0.0, 5.95, 10.0), ["cannot enclose", "TV2.c"],                 id="left edge past centre"),
    pytest.param(10.0, (4.05, 0.0, 5.945, 10.0), ["cannot enclose", "TV2.c"],                 id="right edge past centre"),
    pytest.param(10.005, (4.05, 0.0, 5.95, 10.005), ["cannot enclose", "TV2.c"],              id="centre off the grid"),
])
def test_line_slots_refused(side, plate, words):
    with pytest.raises(ArrayError) as error:
        line_slots(side, plate, "leaf_x")
    assert "leaf_x" in str(error.value) and all(word in str(error.value) for word in words), str(error.value)


class FakeLeaves:
    """A leaf library whose every leaf is the given cell."""

    def __init__(self, cell):
        self.leaf_cell = cell

    def cell(self, leaf):
        return self.leaf_cell


def fake_leaf(*plates):
    cell = gdstk.Cell("cmim_w10u0_l10u0")
    for plate in plates:
        cell.add(gdstk.rectangle(plate[:2], plate[2:], layer=126, datatype=0))
    return cell


@pytest.mark.parametrize("plates, words", [
    pytest.param([],                              ["one TopMetal1 plate", "found 0"], id="no plate"),
    pytest.param([(0, 0, 4, 10), (6, 0, 10, 10)], ["one TopMetal1 plate", "found 2"], id="two plates"),
    pytest.param([(0.0, 3.0, 10.0, 4.895)],       ["no TopMetal2 line slot"],         id="no slot"),
])
def test_leaf_without_slots_refused(plates, words):
    params = regroup(CMFB, ("ca", 2), ("cb", 2))
    with pytest.raises(ArrayError) as error:
        capacitor_array(params, FakeLeaves(fake_leaf(*plates)))
    assert all(word in str(error.value) for word in words), str(error.value)


def test_leaf_slots_set_the_row_limit():
    # one slot over each unit: four members cannot share the rows of a 4 by 4 grid
    params = regroup(CMFB, ("ca", 2), ("cb", 2))
    with pytest.raises(ArrayError, match="holds 1;"):
        capacitor_array(params, FakeLeaves(fake_leaf((0.0, 3.0, 10.0, 4.9))))


def test_plate_box_of_kit_leaves():
    for side, plate in [(12.0, (0.33, 0.33, 11.67, 11.67)), (10.0, (-0.04, -0.04, 10.04, 10.04))]:
        leaf = leafmod.make("cmim", w=side, l=side)
        assert plate_box(LIBRARY.cell(leaf)) == pytest.approx(plate, abs=1e-9)


def test_unroutable_rows_refused():
    # every pair of a 4-row grid spans two rows, so 8 members need 16 row lines where 4 rows hold 12
    params = regroup(CMFB, ("ca", 2), ("cb", 2), ("cc", 2), ("cd", 2))
    for call in (lambda: placed(params), lambda: capacitor_array(params, LIBRARY)):
        with pytest.raises(ArrayError, match="needs 4 top-plate lines, but a 10.0 um unit holds 3"):
            call()


ROUTABLE = ["a_n   dummy dummy a_p",
            "dummy dummy dummy dummy",
            "b_p   dummy dummy b_n",
            "b_n   dummy dummy b_p",
            "dummy dummy dummy dummy",
            "a_p   dummy dummy a_n"]


def test_routable_grid_accepted():
    params = regroup(MAIN, ("a", 2), ("b", 2), rows=6, columns=4)
    witness = {(r, c): member for r, line in enumerate(ROUTABLE) for c, member in enumerate(line.split())}
    assert Counter(witness.values()) == {**members(params), "dummy": 16}
    assert all(centroid(witness, params, member) == (0, 0) for member in members(params))
    assert all(len(set(line.split())) <= lines_of(params) for line in ROUTABLE)
    placed(params)


# ----------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------

ARRAY_CELLS = [entry["name"] for entry in DESIGN_DATA["test_cell"] if entry["kind"] == "capacitor_arrays"]


def arrays_of(name):
    return cells.entry_array_params(designmod.test_cell(DESIGN_DATA, name), DESIGN_DATA)


def site_count(params):
    return (params.rows + 2 * params.ring) * (params.columns + 2 * params.ring)


@lru_cache(maxsize=None)
def flat_mim(name):
    _, flat = read_top(BUILD / "gds" / f"{name}.gds")
    return drawn(flat, "MIM")


def subckt_lines(name):
    """Lines of every subcircuit in the cell's SPICE file, by subcircuit name."""
    blocks, current = {}, None
    for line in built(BUILD / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current is not None:
            current.append(words)
    return blocks


def test_design_has_array_cells():
    assert ARRAY_CELLS == ["main_array", "cmfb_array", "cap_arrays", "array_unit6", "array_unit16",
                           "array_inset_least", "array_inset_greatest"]


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_top_vias_in_slots(name):
    """One TopVia2 over the centre of each interior unit, on a line slot of its own leaf."""
    _, flat = read_top(BUILD / "gds" / f"{name}.gds")
    vias = [polygon.bounding_box() for polygon in drawn(flat, "TopVia2")]
    slots = {params.unit_side: unit_slots(params, LIBRARY) for params in arrays_of(name)}
    interior = sum(params.rows * params.columns for params in arrays_of(name))
    landed = 0
    for polygon in flat_mim(name):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        inside = [((a + c) / 2, (b + d) / 2) for (a, b), (c, d) in vias if x0 < a and c < x1 and y0 < b and d < y1]
        assert len(inside) <= 1, f"{len(inside)} TopVia2 over the unit at {x0}, {y0}"
        for x, y in inside:
            assert x == pytest.approx((x0 + x1) / 2, abs=0.0025 + 1e-6)
            assert min(abs(y - y0 - slot) for slot in slots[round(x1 - x0, 3)]) < 1e-6, f"via at {x}, {y}"
            landed += 1
    assert landed == interior


def committed_extremes():
    """{'least': (inset, sides), 'greatest': (inset, sides)} from the committed inset table."""
    text = built(INSETS).read_text()
    found = re.findall(r"the (least|greatest) (?:inset )?is (-?\d+\.\d+) um, at:\n\n    ([\d. ]+)\n", text)
    assert [kind for kind, _, _ in found] == ["least", "greatest"], f"{INSETS}: extremes not found"
    return {kind: (float(value), [float(side) for side in sides.split()]) for kind, value, sides in found}


def test_inset_arrays_take_the_kit_extremes():
    for kind, pick in (("least", min), ("greatest", max)):
        inset, sides = committed_extremes()[kind]
        params = cells.array_params(DESIGN_DATA, f"inset_{kind}")
        assert params.unit_side == sides[0]
        plate = plate_box(LIBRARY.cell(params.leaf()))
        assert pick(insets.insets(params.unit_side, plate)) == pytest.approx(inset, abs=1e-9)


def test_inset_arrays_hold_their_slots():
    assert [len(unit_slots(cells.array_params(DESIGN_DATA, name), LIBRARY))
            for name in ("inset_least", "inset_greatest", "unit6", "unit16")] == [2, 1, 1, 4]


def test_inset_table_rows_from_the_kit():
    rows = leafmod.cmim_plates(insets.TABLE_FIRST, insets.TABLE_LAST, insets.TABLE_STEP)
    assert built(INSETS).read_text().startswith(insets.rows_rst(rows))


def committed_rows():
    """{side: (left, bottom, right, top, lines)} from the committed inset table."""
    cells_text = re.findall(r"^   \* - (\S+)\n((?:     - \S+\n){5})", built(INSETS).read_text(), re.M)
    rows = {}
    for side, rest in cells_text:
        values = [float(value) for value in re.findall(r"- (\S+)", rest)]
        rows[float(side)] = tuple(values[:4]) + (int(values[4]),)
    return rows


def test_inset_table_against_single_leaves():
    """Rows of the one-run table against leaves drawn one by one for the cells."""
    rows = committed_rows()
    assert sorted(rows) == [float(side) for side in range(5, 31)]
    checked = 0
    for path in sorted((BUILD / "leaves").glob("cmim_*.gds")):
        leaf = leafmod.parse(path.stem)
        side = leaf.param("w")
        if side in rows:
            plate = plate_box(LIBRARY.cell(leaf))
            assert insets.insets(side, plate) + (len(line_slots(side, plate)),) == rows[side], path.stem
            checked += 1
    assert checked >= 4


def test_inset_extremes_picked_in_both_orders():
    plates = {6.0: (0.1, 0.1, 5.9, 5.9), 7.0: (0.4, 0.3, 6.7, 6.5), 8.0: (-0.05, 0.0, 8.0, 8.0)}
    for order in (sorted(plates), sorted(plates, reverse=True)):
        assert insets.extremes({side: plates[side] for side in order}) == ((-0.05, [8.0]), (0.5, [7.0]))


def test_inset_extremes_written():
    """The paragraph under the inset table, by hand for three sides, and its form in the committed file."""
    plates = {6.0: (0.1, 0.1, 5.9, 5.9), 7.0: (0.4, 0.3, 6.7, 6.5), 8.0: (-0.05, 0.0, 8.0, 8.0)}
    assert insets.extremes_rst(plates) == (
        "\nOver the 3 sides from 6.000 to 8.000 um on the 5 nm grid, the least inset is -0.050 um, at:\n\n"
        "    8.000\n\nand the greatest is 0.500 um, at:\n\n    7.000\n")
    tail = built(INSETS).read_text().split("\nOver the ", 1)[1]
    assert re.fullmatch(r"\d+ sides from 5\.000 to 30\.000 um on the 5 nm grid, the least inset is \S+ um, at:\n\n"
                        r"    [\d. ]+\n\nand the greatest is \S+ um, at:\n\n    [\d. ]+\n", tail)


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_mim_squares(name):
    expected = Counter()
    for params in arrays_of(name):
        expected[params.unit_side] += site_count(params)
    found = Counter()
    for polygon in flat_mim(name):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert polygon.area() == pytest.approx((x1 - x0) * (y1 - y0)), "MIM shape is not a rectangle"
        assert x1 - x0 == pytest.approx(y1 - y0), "MIM rectangle is not square"
        found[round(x1 - x0, 3)] += 1
    assert found == expected


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_spice_units(name):
    blocks = subckt_lines(name)
    for params, record in zip(arrays_of(name), read_pins(name)["arrays"]):
        expected = Counter({(f"{g}_{s}_top", f"{g}_{s}_bot"): units for g, units in params.groups for s in SIDES})
        expected[(record["dummy"], record["dummy"])] = site_count(params) - 2 * sum(u for _, u in params.groups)
        size = f"{params.unit_side:g}u"
        lines = [words for words in blocks[f"capacitor_array_{params.name}"] if words[0].startswith("XC")]
        assert all(words[3:6] == ["cap_cmim", f"w={size}", f"l={size}"] for words in lines)
        assert Counter((words[1], words[2]) for words in lines) == expected


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_array_records(name):
    records = read_pins(name)["arrays"]
    assert [record["name"] for record in records] == [params.name for params in arrays_of(name)]
    for params, record in zip(arrays_of(name), records):
        table = DESIGN_DATA["capacitor_array"][params.name]
        assert (record["unit_side"], record["rows"], record["columns"], record["ring"]) == \
            (table["unit_side"], table["rows"], table["columns"], table["ring"])
        assert record["groups"] == [{"name": g, "side": s, "units": units, "top": f"{g}_{s}_top",
                                     "bottom": f"{g}_{s}_bot"}
                                    for g, units in table["groups"].items() for s in SIDES]
        assert record.get("section", {}) == table.get("section", {})
        assert record["sites"] == [[r, c, member] for (r, c), member in sorted(placed(params).items())]


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_pin_roles(name):
    data = read_pins(name)
    roles = {pin["name"]: pin["role"] for pin in data["pins"]}
    expected = {}
    for record in data["arrays"]:
        expected[record["dummy"]] = "supply"
        for group in record["groups"]:
            expected[group["top"]], expected[group["bottom"]] = "top_plate", "signal"
    assert roles == expected


# ----------------------------------------------------------------------
# Unit capacitance from the drawn MIM
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, unit_ff", [("main_array", 217.92), ("cmfb_array", 151.60)])
def test_unit_capacitance_from_drawn_mim(name, unit_ff):
    assert len(flat_mim(name)) == site_count(arrays_of(name)[0])
    for polygon in flat_mim(name):
        points = list(polygon.points)
        perimeter = sum(math.dist(a, b) for a, b in zip(points, points[1:] + points[:1]))
        assert AREA_CAP * polygon.area() + EDGE_CAP * perimeter == pytest.approx(unit_ff, abs=1e-6)
