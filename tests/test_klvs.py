# ----------------------------------------------------------------------
# test_klvs.py  Verdicts of the second LVS with the kit's deck
# ----------------------------------------------------------------------

import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from sercaplayout import klvs

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "klvs"
BUILD = ROOT / "build"
CELL  = "nmos_ring"


def texts(case):
    """A saved case staged as a run folder: the deck's log, its report, or None."""
    # The log is kept as deck_log.txt because the repository ignores *.log files.
    with tempfile.TemporaryDirectory() as run_dir:
        for saved, staged in (("deck_log.txt", f"{CELL}.log"), ("report.lvsdb", f"{CELL}.lvsdb")):
            if (CASES / case / saved).is_file():
                shutil.copy(CASES / case / saved, Path(run_dir) / staged)
        return klvs.read_run(run_dir, CELL)


MATCH_LOG,    MATCH_REPORT    = texts("match")
MISMATCH_LOG, MISMATCH_REPORT = texts("mismatch")


# ----------------------------------------------------------------------
# Saved reports
# ----------------------------------------------------------------------

def test_match():
    verdict = klvs.decide(CELL, 0, MATCH_LOG, MATCH_REPORT)
    assert verdict.match
    assert verdict.line() == "klvs nmos_ring: match"


def test_mismatch():
    verdict = klvs.decide(CELL, 0, MISMATCH_LOG, MISMATCH_REPORT)
    assert not verdict.match
    assert verdict.line().startswith("klvs nmos_ring: FAIL ERROR : Netlists don't match")
    assert "Net S is not matching any net from reference netlist" in verdict.reason


def test_truncated_log():
    log, _ = texts("garbled")
    verdict = klvs.decide(CELL, 0, log, MATCH_REPORT)
    assert not verdict.match
    assert "incomplete" in verdict.reason


def test_truncated_report():
    _, report = texts("garbled")
    verdict = klvs.decide(CELL, 0, MATCH_LOG, report)
    assert not verdict.match
    assert "truncated" in verdict.reason


@pytest.mark.parametrize("report", ["", "Z(X(nmos_ring NMOS_RING 1))", "#%lvsdb-klayout\n", "#%lvsdb-klayout\nZ(X(nmos_ring NMOS_RING))"])
def test_unreadable_report(report):
    assert not klvs.decide(CELL, 0, MATCH_LOG, report).match


def test_missing_report():
    log, report = texts("missing")
    assert report is None
    verdict = klvs.decide(CELL, 0, log, report)
    assert not verdict.match
    assert "no report database" in verdict.reason


def test_missing_log():
    verdict = klvs.decide(CELL, 0, None, MATCH_REPORT)
    assert not verdict.match
    assert "no log" in verdict.reason


# ----------------------------------------------------------------------
# Sources that disagree, in both orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("log, report", [(MATCH_LOG, MISMATCH_REPORT), (MISMATCH_LOG, MATCH_REPORT)])
def test_log_and_report_disagree(log, report):
    assert not klvs.decide(CELL, 0, log, report).match


@pytest.mark.parametrize("log", [MATCH_LOG + MISMATCH_LOG, MISMATCH_LOG + MATCH_LOG])
def test_log_with_both_verdicts(log):
    verdict = klvs.decide(CELL, 0, log, MATCH_REPORT)
    assert not verdict.match
    assert "both" in verdict.reason


def test_log_with_two_matches():
    assert not klvs.decide(CELL, 0, MATCH_LOG + MATCH_LOG, MATCH_REPORT).match


@pytest.mark.parametrize("old, new", [("N(4 1 1)", "N(4 1 W)"), ("D(1 1 1)", "D(1 () 1)"),
                                      ("NMOS_RING 1", "NMOS_RING W"), ("NMOS_RING 1", "() 1")])
def test_report_with_one_flaw(old, new):
    report = MATCH_REPORT.replace(old, new)
    assert report != MATCH_REPORT
    assert not klvs.decide(CELL, 0, MATCH_LOG, report).match


def test_report_of_another_cell():
    report = MATCH_REPORT.replace("X(nmos_ring", "X(pmos_ring")
    verdict = klvs.decide(CELL, 0, MATCH_LOG, report)
    assert not verdict.match
    assert "no layout cell nmos_ring" in verdict.reason


def test_nonzero_exit():
    output = "ERROR   | Klayout is not found. Please make sure klayout is installed.\n"
    verdict = klvs.decide(CELL, 1, MATCH_LOG, MATCH_REPORT, output)
    assert not verdict.match
    assert "exited with 1" in verdict.reason
    assert "Klayout is not found" in verdict.reason


# ----------------------------------------------------------------------
# Netlist conversion
# ----------------------------------------------------------------------

SPICE = """* pair
.subckt pair_half D G S B
XM1 D G S B sg13_lv_nmos w=2u
+ l=0.13u ng=2 m=1
.ends pair_half
.subckt pair A B G VSS
X1 A G B VSS pair_half
.ends pair
"""


def test_cdl_devices_and_calls():
    lines = klvs.cdl_text(SPICE, "pair").splitlines()
    assert "MM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in lines
    assert "X1 A G B VSS pair_half" in lines
    assert not any(line.startswith("XM") for line in lines)


CAPS = """* caps
.subckt caps T B DUM
XC1 T B cap_cmim w=12u l=12u m=1
XC2 DUM DUM cap_cmim w=12u l=12u m=1
XC3 T DUM cap_cmim w=12u l=12u m=1
.ends caps
"""


def test_cdl_capacitors():
    lines = klvs.cdl_text(CAPS, "caps").splitlines()
    assert "CC1 T B cap_cmim w=12u l=12u m=1" in lines
    assert "CC3 T DUM cap_cmim w=12u l=12u m=1" in lines
    assert "* XC2 dropped: every terminal on DUM" in lines
    assert not any(line.startswith("XC") for line in lines)


DUMMIES = """* dummies
.subckt dummies D G S VDD
XMd VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMg D VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMs VDD VDD S VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM1 D G S VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends dummies
"""


def test_cdl_tied_off_dummy_fingers():
    lines = klvs.cdl_text(DUMMIES, "dummies").splitlines()
    assert "* XMd dropped: every terminal on VDD" in lines
    assert "MMg D VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1" in lines
    assert "MMs VDD VDD S VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1" in lines
    assert "MM1 D G S VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1" in lines


def test_cdl_unknown_model():
    with pytest.raises(klvs.KlvsError, match="nokit_nmos"):
        klvs.cdl_text(SPICE.replace("sg13_lv_nmos", "nokit_nmos"), "pair")


def test_cdl_missing_top():
    with pytest.raises(klvs.KlvsError, match="no .subckt other"):
        klvs.cdl_text(SPICE, "other")


# ----------------------------------------------------------------------
# The kit's deck on a built cell
# ----------------------------------------------------------------------

def staged_cell(tmp_path):
    """Copies of the built cell, to keep a run apart from make klvs in build/klvs."""
    layout = BUILD / "gds" / f"{CELL}.gds"
    spice = BUILD / "spice" / f"{CELL}.spice"
    if not (layout.is_file() and spice.is_file()):
        pytest.fail(f"{layout} or {spice} is missing; run make in {ROOT} first")
    for path, folder in ((layout, "gds"), (spice, "spice")):
        (tmp_path / folder).mkdir()
        shutil.copy(path, tmp_path / folder)
    return tmp_path


def test_deck_on_built_cell(tmp_path):
    verdict = klvs.run(CELL, staged_cell(tmp_path))
    assert verdict.match, verdict.line()
    assert (tmp_path / "klvs" / CELL / f"{CELL}.lvsdb").is_file()


def test_deck_without_python_exe(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    verdict = klvs.run(CELL, staged_cell(tmp_path))
    assert verdict.match, verdict.line()


def test_deck_python_falls_back_to_this_interpreter(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    assert klvs.deck_python() == sys.executable
    monkeypatch.setenv("PYTHON_EXE", "/opt/other/python3")
    assert klvs.deck_python() == "/opt/other/python3"


def test_deck_python_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nopython"))
    verdict = klvs.run(CELL, staged_cell(tmp_path))
    assert not verdict.match
    assert "nopython is no executable" in verdict.line()


def test_deck_sees_dummy_on_wrong_phase(tmp_path):
    # The schematic puts the nmos dummy on A on phi, the layout on phi_b
    cell = "tgate_dummies"
    layout = BUILD / "gds" / f"{cell}.gds"
    spice = BUILD / "spice" / f"{cell}.spice"
    if not (layout.is_file() and spice.is_file()):
        pytest.fail(f"{layout} or {spice} is missing; run make in {ROOT} first")
    text = spice.read_text()
    assert text.count("XMdna A phi_b A VSS") == 1
    (tmp_path / "gds").mkdir()
    (tmp_path / "spice").mkdir()
    shutil.copy(layout, tmp_path / "gds")
    (tmp_path / "spice" / f"{cell}.spice").write_text(text.replace("XMdna A phi_b A VSS", "XMdna A phi A VSS"))

    verdict = klvs.run(cell, tmp_path)
    assert not verdict.match, verdict.line()
