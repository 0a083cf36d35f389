# ----------------------------------------------------------------------
# test_coefficients.py  Lowpass coefficients, section ratio, refusals
# ----------------------------------------------------------------------

import json

import numpy as np
import pytest
from scipy import signal
from conftest import CASES, DESIGN, ROOT, assert_refused, files_under, finish, start_module

from sercaplayout import coefficients as coef, design as designmod
from sercaplayout.coefficients import CoefficientError

FIXTURE = ROOT / "tests" / "fixtures" / "printed_coefficients.toml"
BAD     = CASES / "coefficients"
STEP    = "sercaplayout.coefficients"


@pytest.fixture(scope="module")
def designed():
    return coef.branch_coefficients(coef.lowpass(coef.ARTICLE)[1])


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
    numerator, denominator = coef.lowpass(coef.ARTICLE)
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
    ripple, stopband = coef.band_figures(coef.branch_response(designed, coef.grid()), coef.ARTICLE)
    assert ripple == pytest.approx(0.1, abs=0.005)
    assert stopband == pytest.approx(40.0, abs=0.1)


def test_rounded_ratio_degrades_little(designed):
    w = coef.grid()
    ideal = coef.band_figures(coef.branch_response(designed, w), coef.ARTICLE)
    rounded = coef.band_figures(coef.branch_response(designed, w, 9 / 14), coef.ARTICLE)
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
        processes[file] = start_module(STEP, DESIGN, "--fixture", BAD / file,
                                       "--json", folders[file] / "coefficients.json")
    folders["default"] = tmp_path_factory.mktemp("coefficients")
    processes["default"] = start_module(STEP, DESIGN, "--json", folders["default"] / "coefficients.json")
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


# ----------------------------------------------------------------------
# Filter of the design file
# ----------------------------------------------------------------------

def test_filter_of_the_design():
    assert coef.read_filter(designmod.load(DESIGN), DESIGN) == coef.ARTICLE


SUPPORTED = {3: coef.Filter("elliptic", 3, 0.1, 40.0, 0.2, 0.6),
             5: coef.ARTICLE,
             7: coef.Filter("elliptic", 7, 0.1, 60.0, 0.2, 0.3)}


@pytest.mark.parametrize("order", SUPPORTED)
def test_supported_orders_reproduce_lowpass(order):
    numerator, denominator = coef.lowpass(SUPPORTED[order])
    designed = coef.branch_coefficients(denominator)
    assert len(designed) == order
    w = coef.grid()
    reference = signal.freqz(numerator, denominator, worN=w)[1]
    assert np.max(np.abs(np.abs(coef.branch_response(designed, w)) - np.abs(reference))) < coef.BRANCH_AGREEMENT


SLACK = coef.SPEC_SLACK


@pytest.mark.parametrize("ripple, stopband, words", [
    (0.1 + 0.9 * SLACK, 40.0 - 0.9 * SLACK, []),
    (0.1 + 1.1 * SLACK, 40.0,               ["passband ripple 0.100001 dB up to 0.2 pi, over the 0.1 dB"]),
    (0.1,               40.0 - 1.1 * SLACK, ["stopband attenuation 39.999999 dB from 0.3 pi, short of the 40 dB"]),
    (0.2,               39.0,               ["passband ripple 0.200000 dB", "stopband attenuation 39.000000 dB"]),
])
def test_specification_either_side(ripple, stopband, words):
    misses = coef.specification_misses(coef.ARTICLE, ripple, stopband)
    assert len(misses) == len(words), misses
    for miss, word in zip(misses, words):
        assert word in miss


FILTER_REFUSALS = [
    pytest.param("filter_missing.toml",          ["no [filter] table"],                            id="no filter"),
    pytest.param("filter_not_table.toml",        ["filter must be a table"],                       id="not a table"),
    pytest.param("filter_missing_key.toml",      ["[filter] has no stopband"],                     id="missing key"),
    pytest.param("filter_unknown_key.toml",      ["[filter] has the unknown key edge"],            id="unknown key"),
    pytest.param("filter_kind.toml",             ["kind 'chebyshev' is not supported",
                                                  "supported kinds: elliptic"],                    id="kind"),
    pytest.param("filter_order_4.toml",          ["order 4 is not supported", "odd order",
                                                  "orders 3, 5 and 7"],                            id="order 4"),
    pytest.param("filter_order_6.toml",          ["order 6 is not supported", "odd order"],        id="order 6"),
    pytest.param("filter_order_1.toml",          ["order 1 is not supported"],                     id="order 1"),
    pytest.param("filter_order_9.toml",          ["order 9 is not supported"],                     id="order 9"),
    pytest.param("filter_order_float.toml",      ["order must be a whole number, not 5.0"],        id="order 5.0"),
    pytest.param("filter_boolean.toml",          ["ripple must be a finite number, not true (a boolean)"], id="boolean"),
    pytest.param("filter_string.toml",           ["attenuation must be a finite number, not '40'"], id="text"),
    pytest.param("filter_nan.toml",              ["passband must be a finite number, not nan"],    id="nan"),
    pytest.param("filter_edges_equal.toml",      ["passband 0.3 and stopband 0.3",
                                                  "0 < passband < stopband < 1"],                  id="edges equal"),
    pytest.param("filter_passband_zero.toml",    ["passband 0.0 and stopband 0.3"],                id="passband 0"),
    pytest.param("filter_stopband_one.toml",     ["passband 0.2 and stopband 1.0"],                id="stopband 1"),
    pytest.param("filter_ripple_zero.toml",      ["ripple must be a positive number of dB, not 0.0"], id="ripple 0"),
    pytest.param("filter_attenuation_zero.toml", ["attenuation must be a positive number of dB"],  id="attenuation 0"),
    pytest.param("filter_negative_pole.toml",    ["real pole lies at -0.347230",
                                                  "only 0 < k = n/m < 1"],                         id="negative pole"),
    pytest.param("filter_stopband_early.toml",   ["misses its own specification",
                                                  "attenuation 39.014478 dB from 0.274 pi",
                                                  "40 dB of [filter] attenuation"],                id="stopband early"),
    pytest.param("filter_garbled.toml",          ["not valid TOML"],                               id="garbled"),
    pytest.param("section_no_n.toml",            ["array main: the section must name each of m, n and h once",
                                                  "lacks n"],                                      id="section no n"),
    pytest.param("../designs/nokit.toml",        ["kit 'nokit' is not supported"],                 id="nokit"),
]

ACCEPTED = ["article_9_14.toml", "article_18_28.toml", "article_no_section.toml", "filter_50db.toml",
            "filter_order7.toml", "filter_stopband_reached.toml"]

RATIO_REFUSALS = {
    "article_cn10.toml":     ["n/m = cn/cm = 10/14 = 0.714286", "k window 0.641517 to 0.642857",
                              "chose n/m = 9/14 = 0.642857"],
    "article_cn8.toml":      ["n/m = cn/cm = 8/14 = 0.571429", "k window 0.641517 to 0.642857",
                              "chose n/m = 9/14 = 0.642857"],
    "filter_50db_9_14.toml": ["n/m = cn/cm = 9/14 = 0.642857", "k window 0.740741 to 0.741778",
                              "chose n/m = 20/27 = 0.740741"],
}


@pytest.fixture(scope="module")
def design_runs(tmp_path_factory):
    """The step on every design case, side by side: file to (result, output folder)."""
    files = [case.values[0] for case in FILTER_REFUSALS] + ACCEPTED + list(RATIO_REFUSALS)
    processes, folders = {}, {}
    for file in files:
        folders[file] = tmp_path_factory.mktemp("coefficients")
        processes[file] = start_module(STEP, BAD / file, "--json", folders[file] / "coefficients.json")
    results = finish(processes)
    return {file: (results[file], folders[file]) for file in files}


def accepted(design_runs, file):
    """stdout and the JSON of a run that must pass."""
    result, folder = design_runs[file]
    assert result.returncode == 0, result.stderr
    return result.stdout, json.loads((folder / "coefficients.json").read_text())


@pytest.mark.parametrize("file, words", FILTER_REFUSALS)
def test_filter_refused(design_runs, file, words):
    result, folder = design_runs[file]
    assert_refused(result, file.split("/")[-1], *words)
    assert files_under(folder) == []


def test_stopband_edge_just_reached(design_runs):
    # the lowpass first reaches 40 dB at 0.2748 pi, so 0.274 misses and 0.275 meets
    stdout, written = accepted(design_runs, "filter_stopband_reached.toml")
    assert "attenuation 40 dB from 0.275 pi; met by the ideal lowpass" in stdout
    assert written["stopband_ideal_db"] >= 40.0 - coef.SPEC_SLACK


# ----------------------------------------------------------------------
# Other filters
# ----------------------------------------------------------------------

def test_second_filter(design_runs):
    # n/m 20/27, k 0.741259 and window 0.740741 to 0.741778 as printed by
    # python -m sercaplayout.coefficients tests/cases/coefficients/filter_50db.toml
    stdout, written = accepted(design_runs, "filter_50db.toml")
    assert stdout.startswith("Fifth-order elliptic lowpass, scipy.signal.ellip(5, 0.1, 50, 0.15)\n"
                             "No printed values exist for this filter")
    assert "agreement" not in stdout
    assert (written["n"], written["m"]) == (20, 27)
    assert written["k_scipy"] == pytest.approx(0.741259, abs=5e-7)
    assert written["window_low"] == written["k_rounded"] == 20 / 27
    assert written["window_high"] == pytest.approx(0.741778, abs=5e-7)
    assert written["printed"] is None and written["agreement"] is None
    assert written["printed_source"] == "no printed values exist for this filter"
    assert written["filter_parameters"] == {"kind": "elliptic", "order": 5, "ripple": 0.1,
                                            "attenuation": 50.0, "passband": 0.15, "stopband": 0.25}
    assert written["stopband_ideal_db"] >= 50.0 - coef.SPEC_SLACK
    assert written["sections"] == [{"array": "main", "n_group": "cn", "m_group": "cm", "n": 20, "m": 27}]


def test_seventh_order(design_runs):
    # n/m 19/26 as printed by the step on tests/cases/coefficients/filter_order7.toml
    stdout, written = accepted(design_runs, "filter_order7.toml")
    assert stdout.startswith("Seventh-order elliptic lowpass, scipy.signal.ellip(7, 0.1, 60, 0.2)\n")
    assert list(written["scipy"]) == ["a", "alpha1_upper", "alpha2_upper", "alpha1_lower", "alpha2_lower",
                                      "alpha1_lower_2", "alpha2_lower_2"]
    assert (written["n"], written["m"]) == (19, 26)
    assert written["branch_error"] < coef.BRANCH_AGREEMENT


# ----------------------------------------------------------------------
# Section ratio against the window
# ----------------------------------------------------------------------

def table_of_today():
    lines = (BAD / "article_table.txt").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("#")) + "\n"


def test_article_table_unchanged(design_runs):
    stdout, written = accepted(design_runs, "article_9_14.toml")
    assert stdout.startswith(table_of_today())
    assert (written["n"], written["m"]) == (9, 14)
    assert "Section of [capacitor_array.main]: n/m = cn/cm = 9/14 = 0.642857, inside the k window " \
           "0.641517 to 0.642857" in stdout


def test_ratio_18_28_accepted(design_runs):
    stdout, written = accepted(design_runs, "article_18_28.toml")
    assert "n/m = cn/cm = 18/28 = 0.642857, inside the k window" in stdout
    assert (written["n"], written["m"]) == (9, 14)
    assert written["sections"] == [{"array": "main", "n_group": "cn", "m_group": "cm", "n": 18, "m": 28}]


def test_no_section_passes_with_a_line(design_runs):
    stdout, written = accepted(design_runs, "article_no_section.toml")
    assert "has a section with roles m and n; no section ratio to hold against the k window" in stdout
    assert written["sections"] == []


@pytest.mark.parametrize("file", RATIO_REFUSALS)
def test_ratio_outside_window_refused(design_runs, file):
    result, folder = design_runs[file]
    assert_refused(result, file, "[capacitor_array.main]", "outside the k window", *RATIO_REFUSALS[file])
    assert files_under(folder) == []


@pytest.mark.parametrize("k_scipy, k_rounded, expected", [(0.642, 0.643, (0.641, 0.643)),
                                                            (0.741, 0.740, (0.740, 0.742))])
def test_window_lower_edge_first(k_scipy, k_rounded, expected):
    assert coef.window(k_scipy, k_rounded) == pytest.approx(expected, abs=1e-12)


ARTICLE_WINDOW = (0.6415170250240235, 9 / 14)


@pytest.mark.parametrize("shift, inside", [(-1e-9, False), (-1e-13, True), (1e-9, True)])
def test_lower_edge(shift, inside):
    low, high = ARTICLE_WINDOW
    assert coef.in_window(low + shift, low, high) == inside


@pytest.mark.parametrize("shift, inside", [(1e-9, False), (1e-13, True), (-1e-9, True)])
def test_upper_edge(shift, inside):
    low, high = ARTICLE_WINDOW
    assert coef.in_window(high + shift, low, high) == inside


# Nearest fractions to each edge of the article's window with m up to 1000,
# from a search over every n/m with m up to 1000
@pytest.mark.parametrize("n, m, inside", [(34, 53, False), (621, 968, True), (637, 991, True), (641, 997, False)])
def test_fraction_nearest_each_edge(n, m, inside):
    result = {"window_low": ARTICLE_WINDOW[0], "window_high": ARTICLE_WINDOW[1], "n": 9, "m": 14,
              "k_rounded": 9 / 14}
    lines, errors = coef.section_checks([("main", "cn", "cm", n, m)], result, "edge.toml")
    assert (lines != [], errors == []) == (inside, inside)


@pytest.mark.parametrize("order", ["bad first", "bad second"])
def test_every_section_held(order):
    result = {"window_low": ARTICLE_WINDOW[0], "window_high": ARTICLE_WINDOW[1], "n": 9, "m": 14,
              "k_rounded": 9 / 14}
    good, bad = ("main", "cn", "cm", 9, 14), ("spare", "dn", "dm", 10, 14)
    sections = [bad, good] if order == "bad first" else [good, bad]
    lines, errors = coef.section_checks(sections, result, "two.toml")
    assert len(lines) == 1 and "[capacitor_array.main]" in lines[0]
    assert len(errors) == 1 and "[capacitor_array.spare] has n/m = dn/dm = 10/14" in errors[0]
