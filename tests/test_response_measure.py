# ----------------------------------------------------------------------
# test_response_measure.py  All-pass response and THD post scripts
# ----------------------------------------------------------------------

import math
import re

import numpy as np
import pytest
from conftest import CASES, DESIGN, assert_refused, finish, start_module
from scipy import signal

from sercaplayout.measure import ngspice, response, thd
from sercaplayout.measure.spiceout import MeasureError

INPUTS   = CASES / "response_measure"
FILTERS  = CASES / "coefficients"
FOURIER  = INPUTS / "fourier_table.txt"
GARBLED  = INPUTS / "response_garbled.txt"
TONE_SP  = INPUTS / "thd_tone.sp"
RESPONSE = "sercaplayout.measure.response"
THD      = "sercaplayout.measure.thd"

K          = 9 / 14
K_SCIPY    = response.k_scipy(DESIGN)
BAND       = abs(K - K_SCIPY)
RECORD     = 100
SETTLE     = 400      # samples before the record
TONE       = 0.02     # V peak of each tone
TONE_THD   = 0.3      # V peak
CONDITIONS = response.Conditions()
FIGURES    = ["gain_dev_db", "phase_dev_deg", "coefficient_error", "k_fit", "pole", "zero", "fit_gain"]

FOURIER_TEXT = FOURIER.read_text()
TONE_ROW     = re.compile(r"^ *15\s.*$", re.M)
LAST_ROW     = re.compile(r"^ *150\s.*\n", re.M)


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def section(zero, pole=None, gain=1.0, bins=response.BINS, delay=0):
    """x[n] and y[n] of g (z^-1 - q)/(1 - p z^-1) driven by the tones, after the settling samples."""
    n = np.arange(SETTLE + RECORD)
    x = sum(TONE * np.cos(2 * np.pi * b * n / RECORD + np.pi * i * i / len(bins)) for i, b in enumerate(bins))
    y = signal.lfilter([-gain * zero, gain], [1.0, -(zero if pole is None else pole)], x)
    return x[SETTLE:SETTLE + RECORD], y[SETTLE - delay:SETTLE - delay + RECORD]


def periodic(x, k):
    """y[n] of the all-pass k in periodic steady state with x[n], taken through the DFT; any real k."""
    return np.fft.ifft(np.fft.fft(x) * response.ideal(k, np.arange(RECORD), RECORD)).real


def turned(y, b, gain_db=0.0, phase_deg=0.0):
    """y with its line at bin b scaled and turned."""
    spectrum = np.fft.fft(y)
    factor = 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    spectrum[b] *= factor
    spectrum[RECORD - b] *= np.conj(factor)
    return np.fft.ifft(spectrum).real


def figures_of(x, y):
    return response.measure(x, y, 9, 14, K_SCIPY, CONDITIONS)[0]


def write_wrdata(path, x, y, periods=range(RECORD), drift=0.0, last=0.999):
    """Rows at 0.96 and 0.999 of each period, x and y held between; last moves the final row, drift moves x."""
    rows = []
    for n in periods:
        start = CONDITIONS.first_period + n
        end = last if n == periods[-1] else 0.999
        rows += [(start + 0.96, x[n], y[n]), (start + end, x[n] + drift, y[n])]
    lines = [f" {'time':<16s}  {'xd':<16s}  {'yd':<16s}"]
    lines += [f" {t * 1e-6:.10e}  {xd:.10e}  {yd:.10e} " for t, xd, yd in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


# ----------------------------------------------------------------------
# Ideal, fits and worst tone
# ----------------------------------------------------------------------

def test_ideal_section_measures_clean():
    figures = figures_of(*section(K))
    assert figures["gain_dev_db"] == pytest.approx(0, abs=1e-9)
    assert figures["phase_dev_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["coefficient_error"] == pytest.approx(1, abs=1e-6)
    assert figures["k_fit"] == pytest.approx(K, abs=1e-7)
    assert (figures["pole"], figures["zero"], figures["fit_gain"]) == pytest.approx((K, K, 1))


@pytest.mark.parametrize("k", [0.6422, 0.6418])
def test_known_coefficient_fitted(k):
    h = response.transfer(*section(k), response.BINS, RECORD)
    assert response.fit_k(h, response.BINS, RECORD) == pytest.approx(k, abs=1e-6)
    assert response.fit_pole_zero(h, response.BINS, RECORD) == pytest.approx((k, k, 1))


@pytest.mark.parametrize("k", [1 - 2e-6, 0.9985, 0.0015, 2e-6])
def test_coefficient_near_the_ends_fitted(k):
    h = response.ideal(k, response.BINS, RECORD)
    assert response.fit_k(h, response.BINS, RECORD) == pytest.approx(k, abs=1e-8)


@pytest.mark.parametrize("k", [1 - 0.5e-6, 1.0, 1.2, 1.5, 0.5e-6, 0.0, -0.3])
def test_coefficient_outside_the_stable_range_refused(k):
    h = response.ideal(k, response.BINS, RECORD)
    with pytest.raises(MeasureError, match="the phase fits no k inside 0 to 1"):
        response.fit_k(h, response.BINS, RECORD)


def test_pole_and_zero_fitted_apart():
    h = response.transfer(*section(0.63, pole=0.65, gain=0.98), response.BINS, RECORD)
    assert response.fit_pole_zero(h, response.BINS, RECORD) == pytest.approx((0.65, 0.63, 0.98))


def test_ideal_at_quarter_rate_by_hand():
    """At bin 25 of 100, w = pi/2 and z^-1 = -j."""
    expected = (-1j - K) / (1 + 1j * K)
    assert response.ideal(K, (25,), RECORD)[0] == pytest.approx(expected, abs=1e-12)
    assert abs(expected) == pytest.approx(1)

    # arg(-k - j) - arg(1 + j k) = -90 - 2 atan(k)
    phase = -90 - 2 * math.degrees(math.atan(K))
    assert phase == pytest.approx(-155.47, abs=0.01)
    assert math.degrees(np.angle(response.ideal(K, (25,), RECORD)[0])) == pytest.approx(phase)


@pytest.mark.parametrize("delay, largest", [(1, 162.0), (3, 176.4)])
def test_late_pairing_shows(delay, largest):
    x, y = section(K, delay=delay)
    assert np.allclose(y, section(K)[1][np.arange(RECORD) - delay])
    h = response.transfer(x, y, response.BINS, RECORD)
    gains, phases = response.deviations(h, K, response.BINS, RECORD)
    assert gains == pytest.approx(np.zeros(len(response.BINS)), abs=1e-9)

    # Wrapped by hand
    expected = []
    for b in response.BINS:
        error = -360 * delay * b / 100
        while error < -180:
            error += 360
        expected.append(error)
    assert phases == pytest.approx(expected)
    figures = figures_of(x, y)
    assert figures["phase_dev_deg"] == pytest.approx(largest)

    # No single k takes the delay up
    residue = response.phase_error_deg(h, figures["k_fit"], response.BINS, RECORD)
    assert np.max(np.abs(residue)) > 100
    assert figures["coefficient_error"] > 100


@pytest.mark.parametrize("values, expected", [((0.3, -0.1, 0.2), (0.3, 5)), ((0.2, -0.1, -0.3), (0.3, 13)),
                                              ((-0.2, 0.2, 0.1), (0.2, 5))])
def test_worst_value_and_bin(values, expected):
    assert response.worst(values, (5, 9, 13)) == expected


@pytest.mark.parametrize("first, second", [(0.15, -0.1), (0.1, -0.15)])
def test_worst_tone_picked_either_way(first, second):
    x, y = section(K)
    y = turned(turned(y, 9, gain_db=first, phase_deg=second), 33, gain_db=second, phase_deg=first)
    figures, lines = response.measure(x, y, 9, 14, K_SCIPY, CONDITIONS)
    gain_bin, phase_bin = (9, 33) if abs(first) > abs(second) else (33, 9)
    assert figures["gain_dev_db"] == pytest.approx(0.15)
    assert figures["phase_dev_deg"] == pytest.approx(0.15)
    assert f"  worst gain at bin {gain_bin}, worst phase at bin {phase_bin}" in lines


def test_coefficient_window_listed():
    """The listing gives the window as k scipy less and plus the rounding error of n/m."""
    _, lines = response.measure(*section(K), 9, 14, K_SCIPY, CONDITIONS)
    assert f"  k scipy {K_SCIPY:.6f}, window 0.641517 to 0.642857" in lines
    assert f"{K_SCIPY + BAND:.6f}" == f"{K:.6f}" == "0.642857"


# ----------------------------------------------------------------------
# Figures either side of the limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gain_db", [0.201, 0.199, -0.201, -0.199])
def test_gain_either_side_of_limit(gain_db):
    x, y = section(K)
    figures = figures_of(x, y * 10 ** (gain_db / 20))
    assert figures["gain_dev_db"] == pytest.approx(abs(gain_db))
    assert (figures["gain_dev_db"] > 0.2) == (abs(gain_db) > 0.2)
    assert figures["phase_dev_deg"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("phase_deg", [1.001, 0.999, -1.001, -0.999])
def test_phase_either_side_of_limit(phase_deg):
    x, y = section(K)
    figures = figures_of(x, turned(y, 25, phase_deg=phase_deg))
    assert figures["phase_dev_deg"] == pytest.approx(abs(phase_deg))
    assert (figures["phase_dev_deg"] > 1.0) == (abs(phase_deg) > 1.0)
    assert figures["gain_dev_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("share", [1.001, 0.999, -1.001, -0.999])
def test_coefficient_error_either_side_of_limit(share):
    figures = figures_of(*section(K_SCIPY + share * BAND))
    assert figures["k_fit"] == pytest.approx(K_SCIPY + share * BAND, abs=1e-7)
    assert figures["coefficient_error"] == pytest.approx(abs(share), abs=1e-4)
    assert (figures["coefficient_error"] > 1.0) == (abs(share) > 1.0)


# ----------------------------------------------------------------------
# Response refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("length", [99, 101])
def test_record_length_refused(length):
    x, y = (np.resize(record, length) for record in section(K))
    with pytest.raises(MeasureError, match=f"records of {length} and {length} samples"):
        response.transfer(x, y, response.BINS, RECORD)


def test_missing_tone_refused():
    x, y = section(K, bins=tuple(b for b in response.BINS if b != 21))
    with pytest.raises(MeasureError, match="no tone in x\\[n\\] at bin 21$"):
        figures_of(x, y)


def rewritten(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def spoiled(field):
    """Lines with the yd field of file line 5 replaced."""
    def change(lines):
        fields = lines[4].split()
        return lines[:4] + [" ".join(fields[:2] + [field])] + lines[5:]
    return change


WRDATA_REFUSALS = {
    "ends early":     ({"periods": range(RECORD - 1)}, None,                                     "need data over"),
    "starts late":    ({"periods": range(1, RECORD)},  None,                                     "need data over"),
    "moving input":   ({"drift": 1e-3},                None,                                     "input moves by"),
    "non-number":     ({},                             spoiled("1.2x-02"),                        ":5: not a number"),
    "missing column": ({},                             spoiled(""),                               ":5: 2 fields"),
    "no header":      ({},                             lambda lines: lines[1:],                   "first vector is"),
    "no yd":          ({},                             lambda lines: [" time xd zd"] + lines[1:], "no vector yd"),
}


@pytest.mark.parametrize("name", WRDATA_REFUSALS)
def test_wrdata_refusals(tmp_path, name):
    options, change, words = WRDATA_REFUSALS[name]
    path = write_wrdata(tmp_path / "response.txt", *section(K), **options)
    if change:
        rewritten(path, change)
    with pytest.raises(MeasureError, match=words):
        response.read_samples(path, CONDITIONS)


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        response.read_samples(tmp_path / "absent.txt", CONDITIONS)


def test_file_ending_inside_the_last_read_check_refused(tmp_path):
    path = write_wrdata(tmp_path / "response.txt", *section(K), drift=1e-3, last=0.982)
    with pytest.raises(MeasureError, match="need data over that span"):
        response.read_samples(path, CONDITIONS)


# ----------------------------------------------------------------------
# Response command line
# ----------------------------------------------------------------------

def test_response_printed_and_refused(tmp_path):
    record = write_wrdata(tmp_path / "response.txt", *section(K_SCIPY))
    runs = {"good":    start_module(RESPONSE, "--record", record, "--design", DESIGN),
            "missing": start_module(RESPONSE, "--record", tmp_path / "absent.txt", "--design", DESIGN),
            "garbled": start_module(RESPONSE, "--record", GARBLED, "--design", DESIGN)}
    results = finish(runs)
    assert results["good"].returncode == 0, results["good"].stderr
    figures = printed(results["good"].stdout)
    assert list(figures) == FIGURES
    assert figures["k_fit"] == pytest.approx(K_SCIPY, abs=1e-6)
    assert figures["coefficient_error"] == pytest.approx(0, abs=1e-3)
    w = 2 * np.pi * np.array(response.BINS) / RECORD
    apart = np.angle(((np.exp(-1j * w) - K_SCIPY) / (1 - K_SCIPY * np.exp(-1j * w)))
                     / ((np.exp(-1j * w) - K) / (1 - K * np.exp(-1j * w))))
    assert figures["phase_dev_deg"] == pytest.approx(np.degrees(np.max(np.abs(apart))), rel=1e-5)
    assert_refused(results["missing"], "error: response: no wrdata file", "absent.txt")
    assert_refused(results["garbled"], "error: response:", "response_garbled.txt:4: not a number")
    assert results["missing"].returncode == results["garbled"].returncode == 1


def test_response_outside_the_stable_range_refused(tmp_path):
    x = section(K)[0]
    stable = periodic(x, K)
    assert np.allclose(stable, section(K)[1], atol=1e-12)
    runs = {k: start_module(RESPONSE, "--record", write_wrdata(tmp_path / f"response_{k}.txt", x, periodic(x, k)),
                            "--design", DESIGN)
            for k in (1.2, -0.3)}
    for result in finish(runs).values():
        assert_refused(result, "error: response:", "the phase fits no k inside 0 to 1")


@pytest.mark.parametrize("design, k", [(DESIGN, 0.642187), (FILTERS / "filter_50db.toml", 0.741259)])
def test_k_scipy_from_the_design_filter(design, k):
    # k as printed by python -m sercaplayout.coefficients on the same design file
    assert response.k_scipy(design) == pytest.approx(k, abs=5e-7)


def test_response_follows_the_design_filter(tmp_path):
    k_50db = response.k_scipy(FILTERS / "filter_50db.toml")
    record = write_wrdata(tmp_path / "response.txt", *section(k_50db))
    runs = {"50 dB":     start_module(RESPONSE, "--record", record, "--design", FILTERS / "filter_50db.toml"),
            "no filter": start_module(RESPONSE, "--record", record, "--design", FILTERS / "article_no_filter.toml")}
    results = finish(runs)
    assert results["50 dB"].returncode == 0, results["50 dB"].stderr
    assert f"  k scipy {k_50db:.6f}," in results["50 dB"].stdout
    assert printed(results["50 dB"].stdout)["coefficient_error"] == pytest.approx(0, abs=1e-3)
    assert_refused(results["no filter"], "error: response:", "article_no_filter.toml", "no [filter] table")


# ----------------------------------------------------------------------
# THD of y[n]
# ----------------------------------------------------------------------

def thd_record(levels_db, tone_bin=thd.BIN, length=thd.RECORD):
    """A tone of 0.3 V peak and its harmonics at the given levels in dB below it."""
    n = np.arange(length)
    y = TONE_THD * np.cos(2 * np.pi * tone_bin * n / thd.RECORD)
    for h, level in levels_db.items():
        y += TONE_THD * 10 ** (level / 20) * np.cos(2 * np.pi * h * tone_bin * n / thd.RECORD + h)
    return y


def test_thd_of_known_harmonics():
    expected = 10 * math.log10(1e-7 + 1e-6)
    assert thd.thd_db(thd_record({2: -70, 3: -60})) == pytest.approx(expected, abs=0.01)


def test_folded_harmonic_counted():
    assert thd.harmonic_bins(15, 256) == {2: 30, 3: 45, 4: 60, 5: 75, 6: 90, 7: 105, 8: 120, 9: 121, 10: 106}
    assert thd.thd_db(thd_record({9: -50})) == pytest.approx(-50, abs=0.01)


def listed_levels(lines):
    """{harmonic: (bin, level in dB)} of the THD post script's listing."""
    found = re.findall(r"^  h(\d+)\s+bin\s+(\d+)\s+(\S+)$", "\n".join(lines), re.M)
    return {int(h): (int(b), float(level)) for h, b, level in found}


@pytest.mark.parametrize("levels", [{2: -70, 3: -60, 9: -50}, {2: -60, 3: -70, 9: -50}])
def test_harmonic_levels_listed(levels):
    _, lines = thd.measure(thd_record(levels), FOURIER_TEXT)
    listed = listed_levels(lines)
    assert list(listed) == list(thd.HARMONICS)
    bins = thd.harmonic_bins(thd.BIN, thd.RECORD)
    for h, (b, level) in listed.items():
        assert b == bins[h]
        assert level == pytest.approx(levels[h], abs=0.01) if h in levels else level < -250


@pytest.mark.parametrize("amplitude, offset", [(0.3, 0.0), (0.05, 0.6)])
def test_tone_amplitude_of_a_known_tone(amplitude, offset):
    figures, _ = thd.measure(offset + amplitude / TONE_THD * thd_record({2: -70}), FOURIER_TEXT)
    assert figures["tone_vpk"] == pytest.approx(amplitude, rel=1e-9)


def test_thd_against_fourier_of_a_known_tone(tmp_path):
    """0.25 V peak with a second harmonic 60 dB and a third 80 dB below it, from ideal sources."""
    run = tmp_path / "run"
    ngspice.run(TONE_SP, run, {}, ())
    result = finish({"thd": start_module(THD, "--record", run / "thd.txt", "--log", run / "ngspice.out")})["thd"]
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    magnitudes = thd.read_fourier((run / "ngspice.out").read_text(), "yd")
    assert figures["tone_vpk"] == pytest.approx(0.25, rel=1e-4)
    assert figures["tone_vpk"] == pytest.approx(magnitudes[15], rel=1e-3)

    listed = listed_levels(result.stdout.splitlines())
    assert (listed[2][1], listed[3][1]) == pytest.approx((-60, -80), abs=0.01)
    assert max(level for h, (_, level) in listed.items() if h > 3) < -150
    expected = 10 * math.log10(1e-6 + 1e-8)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)
    assert figures["thd_fourier_db"] == pytest.approx(expected, abs=0.01)


def test_record_without_harmonic_power_refused():
    """A tone at a quarter of the rate, sampled exactly, leaves the bin of its second harmonic at zero."""
    y = TONE_THD * np.tile([1.0, 0.0, -1.0, 0.0], thd.RECORD // 4)
    with pytest.raises(MeasureError, match="no harmonic power at all"):
        thd.thd_db(y, tone_bin=thd.RECORD // 4, harmonics=(2,))


def test_tone_on_the_nyquist_bin_refused():
    """A tone on the Nyquist bin lies outside the open range of tone bins."""
    with pytest.raises(MeasureError, match="the tone bin 128 must lie between 0 and 128 exclusive"):
        thd.harmonic_bins(thd.RECORD // 2, thd.RECORD, harmonics=())


def test_thd_refusals():
    with pytest.raises(MeasureError, match="a record of 255 samples, expected 256"):
        thd.thd_db(thd_record({2: -70}, length=255))
    with pytest.raises(MeasureError, match="no tone at bin 15"):
        thd.thd_db(thd_record({2: -70}, tone_bin=16))


@pytest.mark.parametrize("harmonics, words", [(thd.HARMONICS, "harmonic 3 of bin 64 folds onto bin 64"),
                                              ((2, 4), "harmonic 4 of bin 64 folds onto bin 0")])
def test_colliding_harmonics_refused(harmonics, words):
    assert thd.folded_bin(2, 64, 256) == 128
    with pytest.raises(MeasureError, match=words):
        thd.harmonic_bins(64, 256, harmonics)


# ----------------------------------------------------------------------
# THD of the fourier table
# ----------------------------------------------------------------------

def test_fourier_table_read():
    magnitudes = thd.read_fourier(FOURIER_TEXT, "yd")
    assert sorted(magnitudes) == list(range(151))
    assert (magnitudes[0], magnitudes[15], magnitudes[45]) == (1.579835961e-07, 0.299433013, 1.45208498e-05)

    # The table of the thd bench at tt; the third harmonic is 86.29 dB below the tone
    assert thd.thd_fourier_db(magnitudes) == pytest.approx(-84.23, abs=0.01)


def test_fourier_thd_by_hand():
    magnitudes = {line: 0.0 for line in range(151)}
    magnitudes.update({15: 0.3, 30: 0.3 * 10 ** -3.5, 45: 0.3e-3})
    assert thd.thd_fourier_db(magnitudes) == pytest.approx(10 * math.log10(1e-7 + 1e-6))


def test_fourier_table_without_harmonic_power_refused():
    """A fourier table of a pure sine, with every harmonic line at zero, is refused."""
    magnitudes = {line: 0.0 for line in range(151)}
    magnitudes[15] = 0.3
    with pytest.raises(MeasureError, match="no harmonic power in the fourier table"):
        thd.thd_fourier_db(magnitudes)


def test_fourier_table_short_of_a_line():
    magnitudes = thd.read_fourier(LAST_ROW.sub("", FOURIER_TEXT), "yd")
    assert sorted(magnitudes) == list(range(150))
    with pytest.raises(MeasureError, match="lacks lines 150;"):
        thd.thd_fourier_db(magnitudes)


FOURIER_REFUSALS = {
    "no table":   (FOURIER_TEXT.replace("analysis for yd:", "analysis for xd:"),           "0 fourier tables of yd"),
    "two tables": (FOURIER_TEXT + FOURIER_TEXT,                                            "2 fourier tables of yd"),
    "non-number": (FOURIER_TEXT.replace("0.299433013", "0.29943x013"),                     "not a number"),
    "short row":  (TONE_ROW.sub(lambda row: row.group(0).rsplit(None, 1)[0], FOURIER_TEXT), "unparsed line"),
}


@pytest.mark.parametrize("name", FOURIER_REFUSALS)
def test_fourier_refusals(name):
    text, words = FOURIER_REFUSALS[name]
    with pytest.raises(MeasureError, match=words):
        thd.read_fourier(text, "yd")
