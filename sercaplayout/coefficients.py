# ----------------------------------------------------------------------
# coefficients.py  Elliptic lowpass branches and the section ratio
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
import tempfile
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from sercaplayout import cells, design as designmod

GENERATOR = "sercaplayout.coefficients"
FIXTURE   = Path("tests") / "fixtures" / "printed_coefficients.toml"

KINDS       = ("elliptic",)
ORDERS      = (3, 5, 7)
ORDER_WORDS = {3: "Third", 5: "Fifth", 7: "Seventh"}
FILTER_KEYS = ("kind", "order", "ripple", "attenuation", "passband", "stopband")

NAMES          = ("a", "alpha1_upper", "alpha2_upper", "alpha1_lower", "alpha2_lower")
PRINTED_DIGITS = 4
UNIT           = 10.0 ** -PRINTED_DIGITS
HALF_UNIT      = 0.5 * UNIT

RATIO_TOLERANCE  = 0.002    # of k
RATIO_M_LIMIT    = 40
RATIO_SLACK      = 1e-12    # float rounding of n/m against the window edges
GRID_INTERVALS   = 100000   # uniform over 0 to pi
GRID_SLACK       = 1e-9     # of a grid step, for edges that fall on a grid point
BRANCH_AGREEMENT = 1e-9     # magnitude
SPEC_SLACK       = 1e-6     # dB, float rounding of the equiripple extremes


class CoefficientError(ValueError):
    """A coefficient step that cannot be completed."""


# ----------------------------------------------------------------------
# Filter of the design file
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    kind:        str
    order:       int
    ripple:      float      # dB, passband
    attenuation: float      # dB, stopband
    passband:    float      # edge, fraction of pi
    stopband:    float      # edge, fraction of pi

    def call(self):
        return f"scipy.signal.ellip({self.order}, {self.ripple:g}, {self.attenuation:g}, {self.passband:g})"

    def describe(self):
        return (f"{self.kind}, order {self.order}, ripple {self.ripple:g} dB to {self.passband:g} pi, "
                f"attenuation {self.attenuation:g} dB from {self.stopband:g} pi")


# the article's filter, the only one with printed values
ARTICLE = Filter("elliptic", 5, 0.1, 40.0, 0.2, 0.3)


def read_filter(design, path):
    """The [filter] table of a loaded design file, checked."""
    table = design.get("filter")
    if table is None:
        raise CoefficientError(f"{path}: no [filter] table; the coefficient step needs "
                               f"{', '.join(FILTER_KEYS)}")
    if not isinstance(table, dict):
        raise CoefficientError(f"{path}: filter must be a table of {', '.join(FILTER_KEYS)}, not {designmod.spelled(table)}")
    where = f"{path}: [filter]"

    unknown = sorted(set(table) - set(FILTER_KEYS))
    if unknown:
        raise CoefficientError(f"{where} has the unknown key {', '.join(unknown)}; "
                               f"it takes {', '.join(FILTER_KEYS)}")
    missing = [key for key in FILTER_KEYS if key not in table]
    if missing:
        raise CoefficientError(f"{where} has no {', '.join(missing)}")

    kind = table["kind"]
    if kind not in KINDS:
        raise CoefficientError(f"{where} kind {designmod.spelled(kind)} is not supported; supported kinds: {', '.join(KINDS)}")

    order = table["order"]
    if isinstance(order, bool) or not isinstance(order, int):
        raise CoefficientError(f"{where} order must be a whole number, not {designmod.spelled(order)}")
    if order not in ORDERS:
        raise CoefficientError(f"{where} order {order} is not supported; the split into a branch with the real "
                               f"pole and a branch of second-order sections needs an odd order, and orders "
                               f"{', '.join(str(o) for o in ORDERS[:-1])} and {ORDERS[-1]} are supported")

    for key in ("ripple", "attenuation", "passband", "stopband"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CoefficientError(f"{where} {key} must be a finite number, not {designmod.spelled(value)}")
    for key in ("ripple", "attenuation"):
        if not table[key] > 0:
            raise CoefficientError(f"{where} {key} must be a positive number of dB, not {designmod.spelled(table[key])}")
    passband, stopband = table["passband"], table["stopband"]
    if not 0 < passband < stopband < 1:
        raise CoefficientError(f"{where} passband {passband!r} and stopband {stopband!r} must satisfy "
                               "0 < passband < stopband < 1 (edges as fractions of pi)")

    return Filter(kind, order, float(table["ripple"]), float(table["attenuation"]),
                  float(passband), float(stopband))


# ----------------------------------------------------------------------
# Lowpass and its all-pass branches
# ----------------------------------------------------------------------

def lowpass(spec):
    # Warnings are silenced because a filter that scipy cannot design comes back
    # as NaN, which the check below refuses with a message.
    try:
        with np.errstate(all="ignore"):
            numerator, denominator = signal.ellip(spec.order, spec.ripple, spec.attenuation, spec.passband)
    except (ValueError, ArithmeticError) as error:
        raise CoefficientError(f"{spec.call()} failed: {error}") from None
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))):
        raise CoefficientError(f"{spec.call()} gave coefficients that are not finite")
    return numerator, denominator


def pair_names(branch, count):
    """alpha1 and alpha2 names of a branch's pairs, outer first; pairs after the outer one are numbered."""
    suffixes = ["" if index == 1 else f"_{index}" for index in range(1, count + 1)]
    return [(f"alpha1_{branch}{suffix}", f"alpha2_{branch}{suffix}") for suffix in suffixes]


def branch_coefficients(denominator):
    """a, alpha1 and alpha2 of both branches, from the poles split alternately by angle."""
    poles = np.roots(denominator)
    index = int(np.argmin(np.abs(poles.imag)))
    real = poles[index].real
    upper_half = [p for i, p in enumerate(poles) if i != index and p.imag > 0]
    if len(upper_half) != (len(poles) - 1) // 2:
        raise CoefficientError(f"the {len(poles)} poles of the lowpass are not one real pole and "
                               f"{(len(poles) - 1) // 2} complex pairs")

    # The real pole and one pole of each pair, by angle from 0 to pi
    ordered = sorted([(np.angle(p), p) for p in upper_half] + [(0.0 if real > 0 else np.pi, None)],
                     key=lambda item: item[0])
    place = next(i for i, (_, p) in enumerate(ordered) if p is None)
    upper = [p for i, (_, p) in enumerate(ordered) if i % 2 == place % 2 and p is not None]
    lower = [p for i, (_, p) in enumerate(ordered) if i % 2 != place % 2]

    coefficients = {"a": 1.0 - real}
    for branch, pairs in (("upper", upper), ("lower", lower)):
        pairs = sorted(pairs, key=np.angle, reverse=True)
        for (alpha1, alpha2), pole in zip(pair_names(branch, len(pairs)), pairs):
            coefficients[alpha1] = 2.0 - 2.0 * pole.real
            coefficients[alpha2] = 1.0 - abs(pole) ** 2
    return coefficients


def first_order(k, w):
    zi = np.exp(-1j * w)
    return (zi - k) / (1.0 - k * zi)


def second_order(alpha1, alpha2, w):
    zi = np.exp(-1j * w)
    c1, c2 = 2.0 - alpha1, 1.0 - alpha2
    return (zi ** 2 - c1 * zi + c2) / (1.0 - c1 * zi + c2 * zi ** 2)


def branch_sections(coefficients, branch, w):
    """Product of a branch's second-order sections."""
    product = np.ones_like(w, dtype=complex)
    for name, alpha1 in coefficients.items():
        if name.startswith(f"alpha1_{branch}"):
            product = product * second_order(alpha1, coefficients["alpha2" + name[len("alpha1"):]], w)
    return product


def branch_response(coefficients, w, k=None):
    """Half the sum of the upper branch (first and second order) and the lower branch."""
    k = 1.0 - coefficients["a"] if k is None else k
    upper = first_order(k, w) * branch_sections(coefficients, "upper", w)
    lower = branch_sections(coefficients, "lower", w)
    return 0.5 * (upper + lower)


def grid():
    return np.pi * np.arange(GRID_INTERVALS + 1) / GRID_INTERVALS


def band_figures(response, spec):
    """Passband ripple and minimum stopband attenuation (dB) of a response on grid()."""
    level = 20.0 * np.log10(np.abs(response))
    passband = level[: math.floor(spec.passband * GRID_INTERVALS + GRID_SLACK) + 1]
    stopband = level[math.ceil(spec.stopband * GRID_INTERVALS - GRID_SLACK):]
    return float(passband.max() - passband.min()), float(-stopband.max())


def specification_misses(spec, ripple, stopband):
    """The figures of the ideal lowpass that miss the filter's own ripple or attenuation."""
    misses = []
    if ripple > spec.ripple + SPEC_SLACK:
        misses.append(f"passband ripple {ripple:.6f} dB up to {spec.passband:g} pi, "
                      f"over the {spec.ripple:g} dB of [filter] ripple")
    if stopband < spec.attenuation - SPEC_SLACK:
        misses.append(f"stopband attenuation {stopband:.6f} dB from {spec.stopband:g} pi, "
                      f"short of the {spec.attenuation:g} dB of [filter] attenuation")
    return misses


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


def window(k_scipy, k_rounded):
    """The coefficient window: k scipy less the rounding error, up to n/m, lower edge first."""
    error = k_rounded - k_scipy
    return tuple(sorted((k_scipy - error, k_rounded)))


def in_window(ratio, low, high):
    return low - RATIO_SLACK <= ratio <= high + RATIO_SLACK


# ----------------------------------------------------------------------
# Section of the design file
# ----------------------------------------------------------------------

def section_ratios(design, path):
    """(array, n group, m group, n units, m units) of every [capacitor_array] table with a section."""
    tables = design.get("capacitor_array", {})
    if not isinstance(tables, dict):
        raise CoefficientError(f"{path}: capacitor_array must hold one table per array")
    found = []
    for array_name, table in tables.items():
        if not isinstance(table, dict):
            raise CoefficientError(f"{path}: [capacitor_array.{array_name}] is not a table")
        if "section" not in table:
            continue
        try:
            params = cells.array_params(design, array_name)
        except cells.CellError as error:
            raise CoefficientError(f"{path}: {error}") from None
        roles, units = dict(params.section), dict(params.groups)
        found.append((array_name, roles["n"], roles["m"], units[roles["n"]], units[roles["m"]]))
    return found


def section_checks(sections, result, path):
    """A line for every section ratio and an error for each one outside the k window."""
    low, high = result["window_low"], result["window_high"]
    chosen = f"{result['n']}/{result['m']} = {result['k_rounded']:.6f}"
    if not sections:
        return [f"No [capacitor_array] table of {path} has a section with roles m and n; "
                "no section ratio to hold against the k window"], []
    lines, errors = [], []
    for array_name, n_group, m_group, n, m in sections:
        ratio = f"n/m = {n_group}/{m_group} = {n}/{m} = {n / m:.6f}"
        if in_window(n / m, low, high):
            lines.append(f"Section of [capacitor_array.{array_name}]: {ratio}, inside the k window "
                         f"{low:.6f} to {high:.6f}")
        else:
            errors.append(f"{path}: the section of [capacitor_array.{array_name}] has {ratio}, outside the "
                          f"k window {low:.6f} to {high:.6f} of the coefficient step, which chose n/m = {chosen}")
    return lines, errors


# ----------------------------------------------------------------------
# Whole step
# ----------------------------------------------------------------------

def compute(spec, fixture, source):
    """Every figure of the step for one filter; source names the design file in messages."""
    try:
        numerator, denominator = lowpass(spec)
        designed = branch_coefficients(denominator)
        k_scipy = 1.0 - designed["a"]
        if not 0 < k_scipy < 1:
            raise CoefficientError(f"the real pole lies at {k_scipy:.6f}; the first-order section "
                                   "realises only 0 < k = n/m < 1")
        n, m = nearest_ratio(k_scipy)
    except CoefficientError as error:
        raise CoefficientError(f"{source}: [filter] {spec.describe()}: {error}") from None
    printed = load_printed(fixture) if spec == ARTICLE else None

    w = grid()
    ideal = branch_response(designed, w)
    reference = signal.freqz(numerator, denominator, worN=w)[1]
    branch_error = float(np.max(np.abs(np.abs(ideal) - np.abs(reference))))

    k_rounded = n / m
    error = k_rounded - k_scipy
    low, high = window(k_scipy, k_rounded)

    ripple_ideal, stopband_ideal = band_figures(ideal, spec)
    ripple_rounded, stopband_rounded = band_figures(branch_response(designed, w, k_rounded), spec)
    return {
        "generator":           GENERATOR,
        "filter":              spec.call(),
        "filter_parameters":   asdict(spec),
        "printed_source":      (f"{fixture} (Gomes and Petraglia, section 3.2)" if printed
                                else "no printed values exist for this filter"),
        "scipy":               designed,
        "printed":             printed,
        "agreement":           ({name: agreement(designed[name], printed[name]) for name in NAMES}
                                if printed else None),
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


def coefficient_lines(result):
    scipy_values, printed = result["scipy"], result["printed"]
    if printed is None:
        lines = [f"{'coefficient':14s} {'scipy':>10s}"]
        for name, value in scipy_values.items():
            lines.append(f"{name.replace('_', ' '):14s} {value:10.6f}")
        return lines
    lines = [f"{'coefficient':14s} {'printed':>8s} {'scipy':>10s} {'difference':>11s}  agreement"]
    for name in NAMES:
        difference = scipy_values[name] - printed[name]
        lines.append(f"{name.replace('_', ' '):14s} {printed[name]:8.{PRINTED_DIGITS}f} "
                     f"{scipy_values[name]:10.6f} {difference:+11.6f}  "
                     f"{agreement(scipy_values[name], printed[name])}")
    return lines + ["",
                    f"'rounds': |scipy - printed| <= {HALF_UNIT:g}; 'last digit': <= {UNIT:g}; "
                    "anything further is an error."]


def table(result, fixture):
    error, a = result["rounding_error"], result["scipy"]["a"]
    order = result["filter_parameters"]["order"]
    if result["printed"] is None:
        source = (f"No printed values exist for this filter; the article (Gomes and Petraglia, section 3.2) "
                  f"prints them for {ARTICLE.describe()} only")
    else:
        source = f"Printed values from {fixture} (Gomes and Petraglia, section 3.2)"
    lines = [f"{ORDER_WORDS[order]}-order elliptic lowpass, {result['filter']}", source, ""]
    lines += coefficient_lines(result)
    lines += [f"Branch sum against the scipy lowpass, largest magnitude difference {result['branch_error']:.1e}",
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
    parser.add_argument("design", help="design file with the [filter] table and the section's array")
    parser.add_argument("--json", help="write the results here")
    parser.add_argument("--fixture", default=str(FIXTURE), help="printed coefficients of the article")
    args = parser.parse_args(argv)
    try:
        design = designmod.load(args.design)
        spec = read_filter(design, args.design)
        sections = section_ratios(design, args.design)
        result = compute(spec, args.fixture, args.design)
    except (CoefficientError, designmod.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(result, args.fixture))

    # Checks after the table, so that a refused run still shows its figures
    errors = disagreements(result["scipy"], result["printed"]) if result["printed"] else []
    if result["branch_error"] > BRANCH_AGREEMENT:
        errors.append(f"the branch sum differs from the scipy lowpass by {result['branch_error']:.1e} in magnitude")
    misses = specification_misses(spec, result["ripple_ideal_db"], result["stopband_ideal_db"])
    errors += [f"{args.design}: the ideal lowpass misses its own specification, {miss}" for miss in misses]
    section_lines, section_errors = section_checks(sections, result, args.design)
    errors += section_errors
    result["design"] = str(args.design)
    result["sections"] = [{"array": array_name, "n_group": n_group, "m_group": m_group, "n": n, "m": m}
                          for array_name, n_group, m_group, n, m in sections]

    print()
    print(f"Filter of {args.design}: {spec.describe()}; " +
          ("missed by the ideal lowpass" if misses else "met by the ideal lowpass"))
    for line in section_lines:
        print(line)
    for line in errors:
        print(f"error: {line}", file=sys.stderr)
    if errors:
        return 1
    if args.json:
        write_json(result, args.json)
    return 0


if __name__ == "__main__":
    sys.exit(main())
