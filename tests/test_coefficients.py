# ----------------------------------------------------------------------
# test_coefficients.py  Lowpass coefficients, section ratio, refusals
# ----------------------------------------------------------------------

import json

import numpy as np
import pytest
from scipy import signal
from conftest import CASES, ROOT, assert_refused, files_under, finish, start_module

from sercaplayout import coefficients as coef
from sercaplayout.coefficients import CoefficientError

FIXTURE = ROOT / "tests" / "fixtures" / "printed_coefficients.toml"
BAD     = CASES / "coefficients"


@pytest.fixture(scope="module")
def designed():
    return coef.branch_coefficients(coef.lowpass()[1])


# ----------------------------------------------------------------------
# Printed table
# ----------------------------------------------------------------------

# The article prints alpha1 upper as 0.5221 where scipy gives 0.522043,
# which rounds to 0.5220; the strict comparison is kept as a listed miss.
ROUNDING_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the article prints alpha1 upper 0.5221, "
                                                      "scipy 0.522043 rounds to 0.5220")


@pytest.mark.parametrize("name", [pytest.param(n, marks=ROUNDING_MISS) if n == "alpha1_upper" else n
                                  for n in coef.NAMES])
def test_printed_coefficient_rounds(designed, name):
    printed = coef.load_printed(FIXTURE)[name]
    assert abs(designed[name] - printed) <= 0.5e-4, f"{name}: scipy {designed[name]:.6f}, printed {printed}"


@pytest.mark.parametrize("name", coef.NAMES)
def test_printed_coefficient_within_last_digit(designed, name):
    printed = coef.load_printed(FIXTURE)[name]
    assert abs(designed[name] - printed) <= 1e-4, f"{name}: scipy {designed[name]:.6f}, printed {printed}"


@pytest.mark.parametrize("offset, expected", [(0.49e-4, "rounds"), (-0.51e-4, "last digit"),
                                              (0.99e-4, "last digit"), (-1.01e-4, "no")])
def test_agreement_classes(offset, expected):
    assert coef.agreement(0.5 + offset, 0.5) == expected


def test_swapped_branches_disagree(designed):
    # the upper and lower pairs exchanged must fail the comparison, not pass it
    printed = coef.load_printed(FIXTURE)
    swapped = dict(designed, alpha1_upper=designed["alpha1_lower"], alpha1_lower=designed["alpha1_upper"],
                   alpha2_upper=designed["alpha2_lower"], alpha2_lower=designed["alpha2_upper"])
    assert len(coef.disagreements(swapped, printed)) == 4
    assert coef.disagreements(designed, printed) == []


# ----------------------------------------------------------------------
# Branches against the scipy lowpass
# ----------------------------------------------------------------------

def test_branches_reproduce_lowpass(designed):
    numerator, denominator = coef.lowpass()
    w = coef.grid()
    reference = signal.freqz(numerator, denominator, worN=w)[1]
    branches = coef.branch_response(designed, w)
    assert np.max(np.abs(np.abs(branches) - np.abs(reference))) < 1e-9


def test_branches_are_all_pass(designed):
    w = coef.grid()
    upper = coef.first_order(1 - designed["a"], w) * coef.second_order(
        designed["alpha1_upper"], designed["alpha2_upper"], w)
    lower = coef.second_order(designed["alpha1_lower"], designed["alpha2_lower"], w)
    assert np.allclose(np.abs(upper), 1.0, atol=1e-12)
    assert np.allclose(np.abs(lower), 1.0, atol=1e-12)


# ----------------------------------------------------------------------
# Ripple and stopband against the design specification
# ----------------------------------------------------------------------

def test_ideal_figures_meet_specification(designed):
    ripple, stopband = coef.band_figures(coef.branch_response(designed, coef.grid()))
    assert ripple == pytest.approx(0.1, abs=0.005)
    assert stopband == pytest.approx(40.0, abs=0.1)


def test_rounded_ratio_degrades_little(designed):
    w = coef.grid()
    ideal = coef.band_figures(coef.branch_response(designed, w))
    rounded = coef.band_figures(coef.branch_response(designed, w, 9 / 14))
    assert ideal[0] < rounded[0] < 0.11
    assert 39.0 < rounded[1] < ideal[1]


# ----------------------------------------------------------------------
# Ratio search
# ----------------------------------------------------------------------

def test_ratio_of_the_design(designed):
    assert coef.nearest_ratio(1 - designed["a"]) == (9, 14)


def test_ratio_just_inside_kept():
    # 9/14 lies 0.99 of the tolerance above this target
    target = (9 / 14) / (1 + 0.99 * coef.RATIO_TOLERANCE)
    assert coef.nearest_ratio(target) == (9, 14)


def test_ratio_just_outside_replaced():
    # 9/14 lies 1.01 of the tolerance above this target, so 25/39 is the fewest units left
    target = (9 / 14) / (1 + 1.01 * coef.RATIO_TOLERANCE)
    assert coef.nearest_ratio(target) == (25, 39)


def test_ratio_in_lowest_terms():
    assert coef.nearest_ratio(0.5) == (1, 2)
    assert coef.nearest_ratio(18 / 28) == (9, 14)


def test_no_ratio_within_limit(designed):
    with pytest.raises(CoefficientError, match="no ratio n/m with m up to 10"):
        coef.nearest_ratio(1 - designed["a"], m_limit=10)


# ----------------------------------------------------------------------
# Printed-coefficient file
# ----------------------------------------------------------------------

BAD_FILES = [
    pytest.param("absent.toml",       ["no printed-coefficient file"], id="missing file"),
    pytest.param("garbled.toml",      ["not valid TOML"],              id="garbled"),
    pytest.param("missing_key.toml",  ["alpha2_lower"],                id="missing key"),
    pytest.param("not_a_number.toml", ["'a' is not a number"],         id="not a number"),
]


@pytest.mark.parametrize("file, words", BAD_FILES)
def test_load_refused(file, words):
    with pytest.raises(CoefficientError, match=words[0]):
        coef.load_printed(BAD / file)


@pytest.fixture(scope="module")
def cli_runs(tmp_path_factory):
    """The default run and every refused file, side by side: name to (result, output folder)."""
    processes, folders = {}, {}
    for case in BAD_FILES:
        file = case.values[0]
        folders[file] = tmp_path_factory.mktemp("coefficients")
        processes[file] = start_module("sercaplayout.coefficients", "--fixture", BAD / file,
                                       "--json", folders[file] / "coefficients.json")
    folders["default"] = tmp_path_factory.mktemp("coefficients")
    processes["default"] = start_module("sercaplayout.coefficients",
                                        "--json", folders["default"] / "coefficients.json")
    results = finish(processes)
    return {key: (results[key], folders[key]) for key in processes}


@pytest.mark.parametrize("file, words", BAD_FILES)
def test_cli_refused(cli_runs, file, words):
    result, folder = cli_runs[file]
    assert_refused(result, *words)
    assert files_under(folder) == []


def test_cli_default_run(cli_runs):
    result, folder = cli_runs["default"]
    assert result.returncode == 0, result.stderr
    assert "9, 14" in result.stdout
    written = json.loads((folder / "coefficients.json").read_text())
    assert written["generator"] == "sercaplayout.coefficients"
    assert (written["n"], written["m"]) == (9, 14)
    assert written["window_high"] == written["k_rounded"]
    assert files_under(folder) == [folder / "coefficients.json"]
