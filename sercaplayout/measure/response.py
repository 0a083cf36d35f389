# ----------------------------------------------------------------------
# measure/response.py  All-pass response of the section from its samples
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from sercaplayout import cells, coefficients, design as designmod
from sercaplayout.measure import spiceout
from sercaplayout.measure.spiceout import MeasureError

RECORD_FILE = "response.txt"
VECTORS     = ("xd", "yd")
BINS        = tuple(range(5, 46, 4))
TONE_SHARE  = 0.25      # least input amplitude of a tone, of the mean of all tones
K_GRID      = 0.001     # step of the coarse search of the phase fit
K_EDGE      = 1e-6      # least distance of a fitted k from 0 and from 1
FLAT        = 1e-4      # largest change of a held signal over the read's interval, V


@dataclass(frozen=True)
class Conditions:
    """Timing of the record; times in us."""

    period_us:    float = 1.0
    read:         float = 0.98     # fraction of the period
    first_period: int   = 31       # index of the first recorded period
    record:       int   = 100      # periods in the record
    bins:         tuple = BINS

    def __post_init__(self):
        if not self.period_us > 0:
            raise MeasureError(f"period_us must be positive, not {self.period_us}")
        if not 0 <= self.read < 1:
            raise MeasureError(f"read must be a fraction of the period in 0 to 1, not {self.read}")
        if self.first_period < 0 or self.record < 4:
            raise MeasureError(f"a record of {self.record} periods from period {self.first_period} cannot be analysed")
        if not self.bins or len(set(self.bins)) != len(self.bins) \
                or not all(0 < b < self.record / 2 for b in self.bins):
            raise MeasureError(f"bins must be distinct and between 0 and {self.record // 2} exclusive, not {self.bins}")


# ----------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------

def read_instants(conditions):
    """Read instant of each recorded period, in us."""
    periods = conditions.first_period + np.arange(conditions.record)
    return (periods + conditions.read) * conditions.period_us


def sample(time_us, values, instants, what):
    """values at each instant by linear interpolation; every instant must lie inside the record."""
    if instants[0] < time_us[0] or instants[-1] > time_us[-1]:
        raise MeasureError(f"{what}: the reads from {instants[0]:g} to {instants[-1]:g} us need data over that "
                           f"span, the file holds {time_us[0]:g} to {time_us[-1]:g} us")
    return np.interp(instants, time_us, values)


def read_samples(path, conditions, vectors=VECTORS):
    """x[n] and y[n] of a wrdata file with time, the differential input and the differential output.

    Both are read at the same instant of each period, so H = DFT(y)/DFT(x)
    carries no fractional delay.
    """
    names, data = spiceout.read_wrdata(path)
    time_us = data[:, 0] * 1e6
    instants = read_instants(conditions)
    x, y = (spiceout.column(names, data, name, path) for name in vectors)

    # The held input must be flat across each read, so the file must run
    # past the last read by the span of the check.
    span = 0.005 * conditions.period_us
    before = sample(time_us, x, instants - span, path)
    after = sample(time_us, x, instants + span, path)
    moved = np.max(np.abs(after - before))
    if moved > FLAT:
        raise MeasureError(f"{path}: the input moves by {moved * 1e3:.3g} mV across a read instant; "
                           "it must be held there")
    return sample(time_us, x, instants, path), sample(time_us, y, instants, path)


# ----------------------------------------------------------------------
# Transfer and ideal
# ----------------------------------------------------------------------

def omega(bins, record):
    return 2.0 * np.pi * np.asarray(bins, dtype=float) / record


def transfer(x, y, bins, record):
    """H = DFT(y)/DFT(x) at each bin; both records must be of the given length and every tone present in x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != (record,) or y.shape != (record,):
        raise MeasureError(f"records of {x.size} and {y.size} samples, expected {record} each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a sample is NaN or infinite")
    xs, ys = np.fft.fft(x), np.fft.fft(y)
    tones = np.abs(xs[list(bins)])
    weak = [b for b, amplitude in zip(bins, tones) if not amplitude > TONE_SHARE * np.mean(tones)]
    if weak:
        raise MeasureError(f"no tone in x[n] at bin {', '.join(str(b) for b in weak)}")
    return ys[list(bins)] / xs[list(bins)]


def ideal(k, bins, record):
    return coefficients.first_order(k, omega(bins, record))


def wrap_deg(angle):
    """Angle in degrees, wrapped into -180 to 180."""
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def phase_error_deg(h, k, bins, record):
    return wrap_deg(np.degrees(np.angle(h) - np.angle(ideal(k, bins, record))))


def deviations(h, k_rounded, bins, record):
    """Per tone: gain in dB and phase error in degrees against the ideal of the rounded ratio."""
    return 20.0 * np.log10(np.abs(h)), phase_error_deg(h, k_rounded, bins, record)


def worst(values, bins):
    """(largest |value|, its bin); the first bin on a tie."""
    values = np.abs(np.asarray(values, dtype=float))
    index = int(np.argmax(values))
    return float(values[index]), bins[index]


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def fit_k(h, bins, record, grid=K_GRID):
    """The single all-pass k in 0 < k < 1 whose phase fits the measured phase best, in least squares.

    A k of 1 or more puts the pole on or outside the unit circle, and a k
    of 0 or less is no section of this sign, so a best fit at either end of
    the range is refused rather than reported.
    """
    def cost(k):
        return float(np.sum(phase_error_deg(h, k, bins, record) ** 2))

    candidates = np.arange(grid, 1.0, grid)
    start = candidates[int(np.argmin([cost(k) for k in candidates]))]
    found = optimize.minimize_scalar(cost, bounds=(max(start - grid, 1e-9), min(start + grid, 1 - 1e-9)),
                                     method="bounded", options={"xatol": 1e-10})
    if not found.success:
        raise MeasureError(f"the phase fit of k did not converge: {found.message}")
    if not K_EDGE < found.x < 1.0 - K_EDGE:
        raise MeasureError(f"the phase fits no k inside 0 to 1: the best, {found.x:.9f}, lies at an end of "
                           "the range")
    return float(found.x)


def fit_pole_zero(h, bins, record):
    """(pole p, zero q, gain g) of H = g (z^-1 - q) / (1 - p z^-1), fitted apart by linear least squares."""
    zi = np.exp(-1j * omega(bins, record))
    # H = g zi - (g q) + p H zi, real unknowns g, c = g q, p
    columns = np.stack([zi, -np.ones_like(zi), h * zi], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([h.real, h.imag])
    (g, c, p), _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < 3 or g == 0:
        raise MeasureError("the pole and zero cannot be fitted apart from these tones")
    return float(p), float(c / g), float(g)


def coefficient_error(k_fit, k_scipy, k_rounded):
    """|k measured - k scipy| in units of the printed rounding error |n/m - k scipy|."""
    rounding = abs(k_rounded - k_scipy)
    if not rounding > 0:
        raise MeasureError(f"the rounded ratio {k_rounded} equals k scipy; the coefficient error has no unit")
    return abs(k_fit - k_scipy) / rounding


# ----------------------------------------------------------------------
# Ratio of the design and whole measurement
# ----------------------------------------------------------------------

def design_ratio(path):
    """(n, m) of the section groups of the design file's main array."""
    design = designmod.load(path)
    main = cells.array_params(design, "main")
    roles, units = dict(main.section), dict(main.groups)
    try:
        n, m = units[roles["n"]], units[roles["m"]]
    except KeyError as error:
        raise MeasureError(f"{path}: the main array's section names no group for {error}") from None
    for name, value in (("n", n), ("m", m)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MeasureError(f"{path}: section {name} must be a positive whole number of units, not {value!r}")
    return n, m


def k_scipy(path):
    """1 - a of the lowpass in the design file's [filter]."""
    spec = coefficients.read_filter(designmod.load(path), path)
    return 1.0 - coefficients.branch_coefficients(coefficients.lowpass(spec)[1])["a"]


def measure(x, y, n, m, k_reference, conditions):
    """Figures and per-tone lines of one record."""
    bins, record = conditions.bins, conditions.record
    k_rounded = n / m
    h = transfer(x, y, bins, record)
    gains, phases = deviations(h, k_rounded, bins, record)
    gain_dev, gain_bin = worst(gains, bins)
    phase_dev, phase_bin = worst(phases, bins)
    k_fit = fit_k(h, bins, record)
    fitted = phase_error_deg(h, k_fit, bins, record)

    lines = [f"section response against n/m = {n}/{m} = {k_rounded:.6f}, {record}-period record",
             f"  {'bin':>4s} {'f/fs':>6s} {'gain dB':>9s} {'phase err deg':>14s} {'after k fit':>12s}"]
    for b, g, p, f in zip(bins, gains, phases, fitted):
        lines.append(f"  {b:4d} {b / record:6.3f} {g:+9.4f} {p:+14.4f} {f:+12.4f}")
    band = abs(k_rounded - k_reference)
    lines += [f"  worst gain at bin {gain_bin}, worst phase at bin {phase_bin}",
              f"  k scipy {k_reference:.6f}, window {k_reference - band:.6f} to {k_reference + band:.6f}"]
    figures = {"gain_dev_db": gain_dev, "phase_dev_deg": phase_dev,
               "coefficient_error": float(coefficient_error(k_fit, k_reference, k_rounded)),
               "k_fit": k_fit}

    # A single tone cannot separate pole, zero and gain
    if len(bins) >= 2:
        figures["pole"], figures["zero"], figures["fit_gain"] = fit_pole_zero(h, bins, record)
    else:
        lines.append("  pole and zero not fitted apart: one tone")
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.response",
                                     description="Gain, phase and coefficient of the section from "
                                                 f"{RECORD_FILE} in $SIGNOFF_DIR.")
    parser.add_argument("--design", default="designs/allpass.toml",
                        help="design file with the section ratio and the filter")
    parser.add_argument("--record", help=f"wrdata file (default $SIGNOFF_DIR/{RECORD_FILE})")
    parser.add_argument("--first-period", type=int, default=31, help="first recorded period")
    parser.add_argument("--periods", type=int, default=100, help="periods in the record")
    parser.add_argument("--read", type=float, default=0.98, help="read instant, fraction of the period")
    parser.add_argument("--bins", default=",".join(str(b) for b in BINS), help="tone bins of the record")
    args = parser.parse_args(argv)
    try:
        try:
            bins = tuple(int(field) for field in args.bins.split(","))
        except ValueError:
            raise MeasureError(f"--bins '{args.bins}' is not a comma-separated list of whole numbers") from None
        conditions = Conditions(read=args.read, first_period=args.first_period, record=args.periods, bins=bins)
        n, m = design_ratio(args.design)
        k_reference = k_scipy(args.design)
        path = args.record or spiceout.run_folder() / RECORD_FILE
        x, y = read_samples(path, conditions)
        figures, lines = measure(x, y, n, m, k_reference, conditions)
    except (MeasureError, designmod.DesignError, cells.CellError, coefficients.CoefficientError) as error:
        print(f"error: response: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
