# ----------------------------------------------------------------------
# test_capacitor_array.py  Capacitor array refusals, placement and views
# ----------------------------------------------------------------------

import math
import shutil
from collections import Counter
from dataclasses import replace
from fractions import Fraction
from functools import lru_cache

import pytest
from conftest import BUILD, CASES, DESIGN, assert_refused, built, drawn, files_under, finish, read_pins, \
    read_top, start_module

from sercaplayout import cells, design as designmod
from sercaplayout.layout import LeafLibrary
from sercaplayout.primitives.capacitor_array import ArrayError, capacitor_array, check, placement, top_line_count

DESIGNS   = CASES / "designs"
AREA_CAP  = 1.5    # fF/um2, cap_cmim
EDGE_CAP  = 0.04   # fF/um, cap_cmim
SIDES     = ("p", "n")

DESIGN_DATA = designmod.load(DESIGN)
MAIN        = cells.array_params(DESIGN_DATA, "main")
CMFB        = cells.array_params(DESIGN_DATA, "cmfb")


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
    ("boolean units",     regroup(MAIN, ("cm", 14), ("cn", True), ("ch", 9)), ["cn", "whole number"]),
    ("66 units",          regroup(MAIN, ("cm", 14), ("cn", 9), ("ch", 10)),   ["66 units", "holds 64"]),
    ("66 units reversed", regroup(MAIN, ("ch", 10), ("cn", 9), ("cm", 14)),   ["66 units", "holds 64"]),
    ("odd sites",         replace(MAIN, rows=9, columns=9),                   ["must be even"]),
    ("4 um unit",         replace(MAIN, unit_side=4.0),                       ["cmim_w4u0_l4u0", "5.0 um"]),
    ("section",           replace(MAIN, section=(("m", "cm"), ("n", "cx"))),  ["section", "cx", "names no group"]),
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
    pytest.param("array_boolean.toml",        ["cn", "whole number"],                      id="boolean units"),
    pytest.param("array_too_many.toml",       ["66 units", "holds 64"],                    id="66 units"),
    pytest.param("array_odd_sites.toml",      ["must be even"],                            id="odd sites"),
    pytest.param("array_small_unit.toml",     ["cmim_w4u0_l4u0", "5.0 um"],                id="4 um unit"),
    pytest.param("array_section.toml",        ["section", "cx", "names no group"],         id="section"),
    pytest.param("array_unknown_key.toml",    ["capacitor_array.main", "pitch"],           id="unknown key"),
    pytest.param("array_missing.toml",        ["capacitor_array.mian"],                    id="missing array"),
    pytest.param("array_unroutable.toml",     ["top-plate lines", "10.0 um unit holds 2"], id="unroutable"),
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
    sites = placement(params)
    assert sorted(sites) == [(r, c) for r in range(params.rows) for c in range(params.columns)]
    expected = dict(members(params))
    dummies = params.rows * params.columns - 2 * sum(units for _, units in params.groups)
    if dummies:
        expected["dummy"] = dummies
    assert Counter(sites.values()) == expected


@pytest.mark.parametrize("params", PLACED)
def test_even_groups_centred(params):
    sites = placement(params)
    for member, units in members(params).items():
        if units % 2 == 0:
            assert centroid(sites, params, member) == (0, 0), member


@pytest.mark.parametrize("params", PLACED)
def test_odd_groups_off_by_the_least(params):
    sites = placement(params)
    for group, units in params.groups:
        if units % 2:
            limit = Fraction(1, 2 * units)
            for side in SIDES:
                dy, dx = centroid(sites, params, f"{group}_{side}")
                assert abs(dy) <= limit and abs(dx) <= limit, f"{group}_{side} off by {dy}, {dx}"
            assert centroid(sites, params, f"{group}_p", f"{group}_n") == (0, 0), group


@pytest.mark.parametrize("params", PLACED)
def test_rows_within_top_plate_lines(params):
    sites = placement(params)
    lines = top_line_count(params.unit_side)
    for r in range(params.rows):
        row = {sites[(r, c)] for c in range(params.columns)}
        assert len(row) <= lines, f"row {r} holds {sorted(row)}, {lines} lines"


@pytest.mark.parametrize("params", PLACED)
def test_placement_repeats(params):
    assert placement(params) == placement(params)


# lines centred at least 1.28 um inside MIM (plate inset, TopVia2 enclosure, half a via), 4 um apart
@pytest.mark.parametrize("side, lines", [(5.0, 1), (10.0, 2), (12.0, 3), (14.555, 3), (14.56, 4)])
def test_top_line_count(side, lines):
    assert top_line_count(side) == lines


def test_unroutable_rows_refused():
    # every pair of a 4-row grid spans two rows, so 8 members need 16 row lines where 4 rows hold 8
    params = regroup(CMFB, ("ca", 2), ("cb", 2), ("cc", 2), ("cd", 2))
    for call in (lambda: placement(params), lambda: capacitor_array(params, leaves=None)):
        with pytest.raises(ArrayError, match="needs 4 top-plate lines, but a 10.0 um unit holds 2"):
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
    assert all(len(set(line.split())) <= top_line_count(params.unit_side) for line in ROUTABLE)
    placement(params)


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
    assert ARRAY_CELLS == ["main_array", "cmfb_array", "cap_arrays"]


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
        assert record["sites"] == [[r, c, member] for (r, c), member in sorted(placement(params).items())]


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
