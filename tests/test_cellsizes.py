# ----------------------------------------------------------------------
# test_cellsizes.py  Test cell bounding boxes against their table
# ----------------------------------------------------------------------

import subprocess
import sys

import gdstk
import pytest
from conftest import BUILD, DESIGN, ROOT, assert_refused, built, cell_names

from sercaplayout import cellsizes, design as designmod
from sercaplayout.cellsizes import SizeError, compare, measure, read_table, table_text

TABLE = ROOT / "doc" / "generated" / "cell_sizes.rst"


def run(*args):
    return subprocess.run([sys.executable, "-m", "sercaplayout.cellsizes", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def write_gds(path, cells, unit=1e-6):
    library = gdstk.Library(unit=unit, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def box_cell(name, *boxes):
    cell = gdstk.Cell(name)
    for corner, other in boxes:
        cell.add(gdstk.rectangle(corner, other))
    return cell


# ----------------------------------------------------------------------
# The built cells
# ----------------------------------------------------------------------

def test_cells_hold_the_table():
    for name in cell_names():
        built(BUILD / "gds" / f"{name}.gds")
    result = run(DESIGN, "--build", BUILD, "--check", TABLE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{len(cell_names())} test cells hold the sizes" in result.stdout


def test_table_lists_every_cell_in_design_order():
    assert list(read_table(TABLE)) == cell_names()


def test_changed_cell_named_by_the_check(tmp_path):
    text = TABLE.read_text()
    row = next(line for line in text.splitlines() if line.split()[:1] == ["tgate_plain"])
    values = row.split()
    grown = [values[0], f"{float(values[1]) + 0.01:.3f}"] + values[2:5] + [f"{float(values[5]) + 0.01:.3f}"] + values[6:]
    table = tmp_path / "cell_sizes.rst"
    table.write_text(text.replace(row, "    " + "  ".join(grown)))
    result = run(DESIGN, "--build", BUILD, "--check", table)
    assert_refused(result, "1 of 19 test cells differ")
    assert "tgate_plain: x1 3.610 -> 3.600" in result.stdout


# ----------------------------------------------------------------------
# Measure, by hand
# ----------------------------------------------------------------------

def test_measure_by_hand(tmp_path):
    child = box_cell("child", ((0, 0), (2, 3)))
    top = box_cell("top", ((-1.5, 0.5), (1, 1)))
    top.add(gdstk.Reference(child, (4, -2)))
    assert measure(write_gds(tmp_path / "um.gds", [child, top])) == (-1.5, -2.0, 6.0, 1.0)


def test_measure_in_nanometre_units(tmp_path):
    cell = box_cell("top", ((-1500, 500), (1000, 1000)))
    assert measure(write_gds(tmp_path / "nm.gds", [cell], unit=1e-9)) == (-1.5, 0.5, 1.0, 1.0)


def test_measure_refusals(tmp_path):
    with pytest.raises(SizeError, match="no such GDS file"):
        measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(SizeError, match="not a GDS file"):
        measure(garbled)
    two = write_gds(tmp_path / "two.gds", [box_cell("a", ((0, 0), (1, 1))), box_cell("b", ((0, 0), (1, 1)))])
    with pytest.raises(SizeError, match="2 top cells"):
        measure(two)
    with pytest.raises(SizeError, match="is empty"):
        measure(write_gds(tmp_path / "empty.gds", [gdstk.Cell("void")]))


# ----------------------------------------------------------------------
# Compare
# ----------------------------------------------------------------------

EXPECTED = {"a": (0.0, 0.0, 2.0, 3.0), "b": (-1.0, -1.0, 1.0, 1.0)}


@pytest.mark.parametrize("corner", range(4), ids=["x0", "y0", "x1", "y1"])
@pytest.mark.parametrize("sense", [1, -1], ids=["grown", "shrunk"])
def test_just_past_the_tolerance(corner, sense):
    for shift, differs in ((0.0004, False), (0.0006, True), (0.005, True)):
        box = list(EXPECTED["b"])
        box[corner] += sense * shift
        messages = compare(EXPECTED, {"a": EXPECTED["a"], "b": tuple(box)})
        assert bool(messages) == differs, (shift, messages)
        if differs:
            assert messages == [f"b: {cellsizes.COLUMNS[3 + corner]} {EXPECTED['b'][corner]:.3f} -> {box[corner]:.3f}"]


def test_cells_and_rows_that_do_not_match():
    assert compare(EXPECTED, {"a": EXPECTED["a"]}) == ["b: a row in the table, but no such test cell"]
    assert compare({"a": EXPECTED["a"]}, EXPECTED) == ["b: no row in the table"]
    assert compare(EXPECTED, dict(reversed(list(EXPECTED.items())))) == []


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    table = tmp_path / "sizes.rst"
    table.write_text(table_text(EXPECTED, "designs/example.toml"))
    assert read_table(table) == EXPECTED


GOOD_ROW = "    a  2.000  3.000  0.000  0.000  2.000  3.000"
HEADER   = "    cell  width  height  x0  y0  x1  y1"
BANNER   = ".. generated by sercaplayout.cellsizes from designs/example.toml; rerun it, do not edit"

GARBLED = [
    ("banner",      ["", HEADER, GOOD_ROW],                                       "does not name the generator"),
    ("header",      [BANNER, "", GOOD_ROW],                                       "no header row"),
    ("empty",       [BANNER, "", HEADER],                                         "has no cell"),
    ("short row",   [BANNER, HEADER, "    a  2.000  3.000  0.000  0.000  2.000"], "row 2"),
    ("word",        [BANNER, HEADER, "    a  2.000  3.000  zero  0.000  2.000  3.000"], "row 2"),
    ("two digits",  [BANNER, HEADER, "    a  2.00  3.000  0.000  0.000  2.000  3.000"], "row 2"),
    ("nan",         [BANNER, HEADER, "    a  nan  3.000  0.000  0.000  2.000  3.000"], "row 2"),
    ("twice",       [BANNER, HEADER, GOOD_ROW, GOOD_ROW],                         "two rows"),
    ("width",       [BANNER, HEADER, "    a  2.001  3.000  0.000  0.000  2.000  3.000"], "do not match"),
    ("height",      [BANNER, HEADER, "    a  2.000  2.999  0.000  0.000  2.000  3.000"], "do not match"),
]


@pytest.mark.parametrize("lines, words", [c[1:] for c in GARBLED], ids=[c[0] for c in GARBLED])
def test_garbled_table_refused(tmp_path, lines, words):
    table = tmp_path / "sizes.rst"
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizeError, match=words):
        read_table(table)


def test_command_refusals(tmp_path):
    assert_refused(run(DESIGN, "--build", BUILD, "--check", tmp_path / "absent.rst"), "no such table")
    assert_refused(run(DESIGN, "--build", tmp_path, "--check", TABLE), "no such GDS file", "tgate_dummies")
    bare = tmp_path / "bare.toml"
    bare.write_text("")
    result = run(bare, "--build", BUILD, "--check", TABLE)
    assert result.returncode != 0 and "Traceback" not in result.stderr, result.stderr


def test_design_without_cells_refused():
    with pytest.raises(SizeError, match="no test cell"):
        cellsizes.cell_names({})
    assert cellsizes.cell_names(designmod.load(DESIGN)) == cell_names()
