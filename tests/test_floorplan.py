# ----------------------------------------------------------------------
# test_floorplan.py  Section rectangle from the built arrays
# ----------------------------------------------------------------------

import json

import pytest
from conftest import BUILD, DESIGN, ROOT, assert_refused, built, finish, read_top, start_module

from sercaplayout import design as designmod, floorplan
from sercaplayout.floorplan import FloorplanError

DESIGN_DATA = designmod.load(DESIGN)
TABLE       = ROOT / "doc" / "generated" / "floorplan.rst"


# ----------------------------------------------------------------------
# Rectangles by hand
# ----------------------------------------------------------------------

def test_stacked_by_hand():
    result = floorplan.stacked((-10.0, -200.0, 150.0, 40.0), strip=90.0, strip_gap=5.0)
    assert result["width_um"] == pytest.approx(160.0 + 5.0 + 90.0)
    assert result["height_um"] == pytest.approx(240.0)
    assert result["area_um2"] == pytest.approx(255.0 * 240.0)


@pytest.mark.parametrize("cmfb_width, strip_width", [(80.0, 90.0), (100.0, 100.0)],
                         ids=["CMFB narrower than the strip", "CMFB wider than the strip"])
def test_cmfb_in_strip_takes_the_wider(cmfb_width, strip_width):
    result = floorplan.cmfb_in_strip((0.0, 0.0, 160.0, 150.0), (0.0, 0.0, cmfb_width, 70.0), 90.0, 5.0)
    assert result["width_um"] == pytest.approx(160.0 + 5.0 + strip_width)
    assert result["area_um2"] == pytest.approx((165.0 + strip_width) * 150.0)
    assert result["strip_left_um"] == pytest.approx(150.0 - 70.0 - 5.0)


# ----------------------------------------------------------------------
# The built figures against the cap_arrays cell
# ----------------------------------------------------------------------

def test_stacked_matches_the_built_cell():
    figures = json.loads(built(BUILD / "floorplan.json").read_text())
    unit = DESIGN_DATA["capacitor_array"]["main"]["unit_side"]
    row = next(r for r in figures["rows"] if r["unit_side_um"] == unit)
    top, _ = read_top(BUILD / "gds" / "cap_arrays.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    width = (x1 - x0) + figures["strip_gap_um"] + figures["strip_um"]
    assert row["stacked"]["width_um"] == pytest.approx(width, abs=1e-6)
    assert row["stacked"]["height_um"] == pytest.approx(y1 - y0, abs=1e-6)
    assert row["stacked"]["area_um2"] == pytest.approx(width * (y1 - y0), rel=1e-9)


def test_area_grows_with_the_unit():
    figures = json.loads(built(BUILD / "floorplan.json").read_text())
    rows = sorted(figures["rows"], key=lambda r: r["unit_side_um"])
    assert [r["unit_side_um"] for r in rows] == [12.0, 13.0, 14.0]
    for smaller, larger in zip(rows, rows[1:]):
        assert larger["stacked"]["area_um2"] > smaller["stacked"]["area_um2"]
        assert larger["cmfb_in_strip"]["area_um2"] > smaller["cmfb_in_strip"]["area_um2"]


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("table, words", [
    (None,                                                               "no [floorplan]"),
    ({"unit_sides": [12.0], "strip": 90.0},                               "missing ['strip_gap']"),
    ({"unit_sides": [12.0], "strip": 90.0, "strip_gap": 5.0, "gap": 1.0}, "unknown ['gap']"),
    ({"unit_sides": [], "strip": 90.0, "strip_gap": 5.0},                 "unit_sides"),
    ({"unit_sides": [12.0], "strip": "wide", "strip_gap": 5.0},           "'wide'"),
    ({"unit_sides": [12.0], "strip": -90.0, "strip_gap": 5.0},            "-90.0"),
], ids=["missing table", "missing key", "unknown key", "no unit side", "garbled size", "negative size"])
def test_settings_refused(table, words):
    design = {key: value for key, value in DESIGN_DATA.items() if key != "floorplan"}
    if table is not None:
        design["floorplan"] = table
    with pytest.raises(FloorplanError) as error:
        floorplan.settings(design)
    assert words in str(error.value)


def test_missing_leaves_refused(tmp_path):
    # an empty build folder holds none of the cmim leaves the arrays need
    result = finish({"run": start_module("sercaplayout.floorplan", DESIGN, "--build", tmp_path,
                                         "--json", tmp_path / "floorplan.json")})["run"]
    assert_refused(result, "cmim_w12u0_l12u0", "run make")
    assert not (tmp_path / "floorplan.json").exists()


# ----------------------------------------------------------------------
# Generated table and figures file
# ----------------------------------------------------------------------

def test_table_of_the_built_figures_repeats():
    """The committed table, written again from the built figures, row by row and cell by cell."""
    figures = json.loads(built(BUILD / "floorplan.json").read_text())
    written = floorplan.table_rst(figures, "designs/allpass.toml and the leaves in build")
    assert written.splitlines() == TABLE.read_text().splitlines()
    cells = [line for line in written.splitlines() if line.startswith("     - ")]
    assert len(cells) == 7 * (len(figures["rows"]) + 1)


def test_figures_written_into_a_new_folder(tmp_path):
    target = tmp_path / "new" / "deeper" / "floorplan.json"
    result = finish({"run": start_module("sercaplayout.floorplan", DESIGN, "--build", BUILD, "--json", target)})["run"]
    assert result.returncode == 0, result.stderr
    assert json.loads(target.read_text())["rows"] == json.loads(built(BUILD / "floorplan.json").read_text())["rows"]
