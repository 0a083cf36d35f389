# ----------------------------------------------------------------------
# test_characterise.py  Switch on-resistance runs and their figures
# ----------------------------------------------------------------------

import copy

import pytest
from conftest import BUILD, CASES, built

from sercaplayout import characterise
from sercaplayout.measure import ngspice

OUTPUTS = CASES / "ngspice"

# Mid-rail on-resistance of a 2 um / 4 um, L 0.13 um switch on the kit's
# models, as listed among the kit facts of the architecture plan, section 2.
PLAN_RON_MID = {"tt": 2.3e3, "ss": 5.2e3}


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

def test_figures_read():
    figures = ngspice.parse_figures((OUTPUTS / "ron_good.txt").read_text(), characterise.FIGURES)
    assert figures["ron_at_0v6"] == pytest.approx(2549.46)
    assert figures["ron_max_at"] == pytest.approx(0.6)


@pytest.mark.parametrize("case, message", [
    ("ron_failed_measure.txt", "failed"),
    ("ron_timestep.txt",       "timestep too small"),
    ("ron_garbled.txt",        "missing"),
    ("ron_twice.txt",          "twice"),
    ("ron_ignored_line.txt",   "not a valid"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse_figures((OUTPUTS / case).read_text(), characterise.FIGURES)


def test_empty_output_fails():
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.parse_figures("", characterise.FIGURES)


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="corner"):
        ngspice.corner_text("nokit")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE", "/nonexistent/ngspice")
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(characterise.DECK, tmp_path / "run", {}, characterise.FIGURES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no netlist"):
        characterise.dut_text("tgate_dummies", tmp_path / "absent.spice")


def test_netlist_without_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ngspice.SimulationError, match="no subcircuit tgate_dummies"):
        characterise.dut_text("tgate_dummies", netlist)


# ----------------------------------------------------------------------
# Worst case and view agreement
# ----------------------------------------------------------------------

def results(value=1000.0):
    figures = {name: value for name in characterise.FIGURES}
    figures["ron_max_at"] = 0.6
    return {view: {corner: dict(figures) for corner in characterise.CORNERS} for view in characterise.VIEWS}


@pytest.mark.parametrize("high, low", [("ss", "ff"), ("ff", "ss")])
def test_worst_picks_largest(high, low):
    data = results()
    data["extracted"][high]["ron_max"] = 3000.0
    data["schematic"][low]["ron_max"] = 2000.0
    assert characterise.worst(data, "ron_max") == (3000.0, "extracted", high)


def test_worst_missing_figure_fails():
    data = results()
    del data["schematic"]["tt"]["ron_max"]
    with pytest.raises(KeyError):
        characterise.worst(data, "ron_max")


@pytest.mark.parametrize("factor, count", [(1.019, 0), (1.021, 1), (0.981, 0), (0.979, 1)])
def test_views_agree_within_two_percent(factor, count):
    data = copy.deepcopy(results())
    data["extracted"]["ss"]["ron_at_0v6"] *= factor
    assert len(characterise.disagreements(data)) == count


# ----------------------------------------------------------------------
# Second source: the plan's figures for the same switch
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_single_finger_switch_against_plan(corner, tmp_path):
    # tgate_plain is the 2 um / 4 um switch drawn with one finger each, as measured for the plan
    dut = characterise.dut_text("tgate_plain", built(BUILD / "spice" / "tgate_plain.spice"))
    files = {"dut.spice": dut, "corner.inc": ngspice.corner_text(corner)}
    figures = ngspice.run(characterise.DECK, tmp_path / corner, files, characterise.FIGURES)
    assert figures["ron_at_0v6"] == pytest.approx(PLAN_RON_MID[corner], rel=0.10)
    assert figures["ron_max_at"] == pytest.approx(0.6, abs=0.05)
