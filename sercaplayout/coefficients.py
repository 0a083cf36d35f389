# ----------------------------------------------------------------------
# coefficients.py  Elliptic lowpass branches and the section ratio
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

GENERATOR = "sercaplayout.coefficients"
FIXTURE   = Path("tests") / "fixtures" / "printed_coefficients.toml"

ORDER       = 5
RIPPLE      = 0.1      # dB, passband
ATTENUATION = 40.0     # dB, stopband
PASSBAND    = 0.2      # edge, fraction of pi
STOPBAND    = 0.3      # edge, fraction of pi

NAMES          = ("a", "alpha1_upper", "alpha2_upper", "alpha1_lower", "alpha2_lower")
PRINTED_DIGITS = 4
UNIT           = 10.0 ** -PRINTED_DIGITS
HALF_UNIT      = 0.5 * UNIT

RATIO_TOLERANCE  = 0.002    # of k
RATIO_M_LIMIT    = 40
GRID_INTERVALS   = 100000   # uniform over 0 to pi
BRANCH_AGREEMENT = 1e-9     # magnitude


class CoefficientError(ValueError):
    """A coefficient step that cannot be completed."""


# ----------------------------------------------------------------------
# Lowpass and its all-pass branches
# ----------------------------------------------------------------------

def lowpass():
    return signal.ellip(ORDER, RIPPLE, ATTENUATION, PASSBAND)


def branch_coefficients(denominator):
    """a, alpha1 and alpha2 of both branches, from the poles split alternately by angle."""
    poles = np.roots(denominator)
    poles = poles[np.argsort(np.angle(poles))]
    upper, lower = poles[0::2], poles[1::2]
    real = upper[np.argmin(np.abs(upper.imag))]
    outer = upper[np.argmax(upper.imag)]
    inner = lower[np.argmax(lower.imag)]
    return {
        "a":            1.0 - real.real,
        "alpha1_upper": 2.0 - 2.0 * outer.real,
        "alpha2_upper": 1.0 - abs(outer) ** 2,
        "alpha1_lower": 2.0 - 2.0 * inner.real,
        "alpha2_lower": 1.0 - abs(inner) ** 2,
    }


def first_order(k, w):
    zi = np.exp(-1j * w)
    return (zi - k) / (1.0 - k * zi)


def second_order(alpha1, alpha2, w):
    zi = np.exp(-1j * w)
    c1, c2 = 2.0 - alpha1, 1.0 - alpha2
    return (zi ** 2 - c1 * zi + c2) / (1.0 - c1 * zi + c2 * zi ** 2)


def branch_response(coefficients, w, k=None):
    """Half the sum of the upper branch (first and second order) and the lower branch."""
    k = 1.0 - coefficients["a"] if k is None else k
    upper = first_order(k, w) * second_order(coefficients["alpha1_upper"], coefficients["alpha2_upper"], w)
    lower = second_order(coefficients["alpha1_lower"], coefficients["alpha2_lower"], w)
    return 0.5 * (upper + lower)


def grid():
    return np.pi * np.arange(GRID_INTERVALS + 1) / GRID_INTERVALS


def band_figures(response):
    """Passband ripple and minimum stopband attenuation (dB) of a response on grid()."""
    level = 20.0 * np.log10(np.abs(response))
    passband = level[: round(PASSBAND * GRID_INTERVALS) + 1]
    stopband = level[round(STOPBAND * GRID_INTERVALS):]
    return float(passband.max() - passband.min()), float(-stopband.max())


# ----------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------

def load_printed(path):
    path = Path(path)
    if not path.is_file():
        raise CoefficientError(f"no printed-coefficient file at {path}")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CoefficientError(f"{path}: not valid TOML ({error})") from None
    unknown = set(values) - set(NAMES)
    if unknown:
        raise CoefficientError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for name in NAMES:
        if name not in values:
            raise CoefficientError(f"{path}: no value for '{name}'")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CoefficientError(f"{path}: '{name}' is not a number ({value!r})")
    return {name: float(values[name]) for name in NAMES}


def agreement(designed, printed):
    """'rounds' when scipy rounds to the printed value, 'last digit' when one unit of the last digit off."""
    difference = abs(designed - printed)
    if difference <= HALF_UNIT:
        return "rounds"
    if difference <= UNIT:
        return "last digit"
    return "no"


def disagreements(designed, printed):
    """Coefficients more than one unit of the last printed digit away; a wrong split shows as far more."""
    found = []
    for name in NAMES:
        difference = designed[name] - printed[name]
        if agreement(designed[name], printed[name]) == "no":
            found.append(f"{name}: scipy {designed[name]:.6f} differs from the printed "
                         f"{printed[name]:.{PRINTED_DIGITS}f} by {difference:+.6f}, more than {UNIT:g}")
    return found


# ----------------------------------------------------------------------
# Capacitor ratio
# ----------------------------------------------------------------------

def nearest_ratio(target, tolerance=RATIO_TOLERANCE, m_limit=RATIO_M_LIMIT):
    """(n, m) with the fewest units n + m and |n/m - target| below tolerance * target; ties take the smaller m."""
    if target <= 0:
        raise CoefficientError(f"ratio target {target} is not positive")
    best = None
    for m in range(1, m_limit + 1):
        lowest = max(1, int(np.floor(target * m * (1 - tolerance))))
        highest = int(np.ceil(target * m * (1 + tolerance)))
        for n in range(lowest, highest + 1):
            if abs(n / m - target) < tolerance * target:
                if best is None or (n + m, m) < (best[0] + best[1], best[1]):
                    best = (n, m)
    if best is None:
        raise CoefficientError(f"no ratio n/m with m up to {m_limit} lies within "
                               f"{100 * tolerance:g} % of {target:.6f}")
    return best


# ----------------------------------------------------------------------
# Whole step
# ----------------------------------------------------------------------

def compute(fixture):
    numerator, denominator = lowpass()
    designed = branch_coefficients(denominator)
    printed = load_printed(fixture)

    w = grid()
    ideal = branch_response(designed, w)
    reference = signal.freqz(numerator, denominator, worN=w)[1]
    branch_error = float(np.max(np.abs(np.abs(ideal) - np.abs(reference))))

    k_scipy = 1.0 - designed["a"]
    n, m = nearest_ratio(k_scipy)
    k_rounded = n / m
    error = k_rounded - k_scipy
    low, high = sorted((k_scipy - error, k_rounded))

    ripple_ideal, stopband_ideal = band_figures(ideal)
    ripple_rounded, stopband_rounded = band_figures(branch_response(designed, w, k_rounded))
    return {
        "generator":           GENERATOR,
        "filter":              f"scipy.signal.ellip({ORDER}, {RIPPLE:g}, {ATTENUATION:g}, {PASSBAND:g})",
        "scipy":               designed,
        "printed":             printed,
        "agreement":           {name: agreement(designed[name], printed[name]) for name in NAMES},
        "branch_error":        branch_error,
        "n":                   n,
        "m":                   m,
        "k_scipy":             k_scipy,
        "k_rounded":           k_rounded,
        "rounding_error":      error,
        "window_low":          low,
        "window_high":         high,
        "grid_points":         GRID_INTERVALS + 1,
        "ripple_ideal_db":     ripple_ideal,
        "ripple_rounded_db":   ripple_rounded,
        "stopband_ideal_db":   stopband_ideal,
        "stopband_rounded_db": stopband_rounded,
    }


def table(result, fixture):
    scipy_values, printed = result["scipy"], result["printed"]
    error, a = result["rounding_error"], result["scipy"]["a"]
    lines = [f"Fifth-order elliptic lowpass, {result['filter']}",
             f"Printed values from {fixture} (Gomes and Petraglia, section 3.2)",
             "",
             f"{'coefficient':14s} {'printed':>8s} {'scipy':>10s} {'difference':>11s}  agreement"]
    for name in NAMES:
        difference = scipy_values[name] - printed[name]
        lines.append(f"{name.replace('_', ' '):14s} {printed[name]:8.{PRINTED_DIGITS}f} "
                     f"{scipy_values[name]:10.6f} {difference:+11.6f}  "
                     f"{agreement(scipy_values[name], printed[name])}")
    lines += ["",
              f"'rounds': |scipy - printed| <= {HALF_UNIT:g}; 'last digit': <= {UNIT:g}; "
              "anything further is an error.",
              f"Branch sum against the scipy lowpass, largest magnitude difference {result['branch_error']:.1e}",
              "",
              f"First-order ratio k = 1 - a = n/m, fewest units with error below "
              f"{100 * RATIO_TOLERANCE:g} % of k, m up to {RATIO_M_LIMIT}",
              f"{'n, m':14s} {result['n']}, {result['m']}",
              f"{'n/m':14s} {result['k_rounded']:.6f}",
              f"{'k scipy':14s} {result['k_scipy']:.6f}",
              f"{'error in k':14s} {error:+.6f} ({100 * error / result['k_scipy']:+.3f} %)",
              f"{'error in a':14s} {-error:+.6f} ({-100 * error / a:+.3f} %)",
              f"{'k window':14s} {result['window_low']:.6f} to {result['window_high']:.6f}",
              "",
              f"Lowpass response on {result['grid_points']} uniform points from 0 to pi",
              f"{'':22s} {'ideal k':>9s} {'rounded k':>10s}",
              f"{'passband ripple (dB)':22s} {result['ripple_ideal_db']:9.4f} {result['ripple_rounded_db']:10.4f}",
              f"{'stopband (dB)':22s} {result['stopband_ideal_db']:9.2f} {result['stopband_rounded_db']:10.2f}"]
    return "\n".join(lines)


def write_json(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(json.dumps(result, indent=1) + "\n")
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.unlink(partial)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.coefficients")
    parser.add_argument("--json", help="write the results here")
    parser.add_argument("--fixture", default=str(FIXTURE), help="printed coefficients of the article")
    args = parser.parse_args(argv)
    try:
        result = compute(args.fixture)
    except CoefficientError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(result, args.fixture))

    errors = disagreements(result["scipy"], result["printed"])
    if result["branch_error"] > BRANCH_AGREEMENT:
        errors.append(f"the branch sum differs from the scipy lowpass by {result['branch_error']:.1e} in magnitude")
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    if errors:
        return 1
    if args.json:
        write_json(result, args.json)
    return 0


if __name__ == "__main__":
    sys.exit(main())
