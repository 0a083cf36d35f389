# ----------------------------------------------------------------------
# measure/startup.py  Start-up time after power-down
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sercaplayout.measure import spiceout
from sercaplayout.measure.spiceout import MeasureError

CASES   = ("low", "held")
SIZES   = ("full", "half", "quarter")
VECTORS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(pd)")

STEADY_PERIODS = 16     # record after the step; the step response then holds 0.2 % of the step
STEP_WINDOW    = 2      # periods either side of release + step-after
STEP_RANGE     = (0.5, 1.5)
DRIFT          = 0.25   # of the band: largest common-mode change over the last period before the step


@dataclass(frozen=True)
class Conditions:
    """Timing and limits of the start-up bench; times in us."""

    step_v:        float = 0.2
    step_after_us: float = 8.0
    period_us:     float = 1.0
    reads:         tuple = (0.48, 0.98)
    band:          float = 0.01
    k:             float = 9 / 14
    tolerance:     float = 0.1

    def __post_init__(self):
        for name in ("step_v", "period_us", "band", "k", "tolerance"):
            if not getattr(self, name) > 0:
                raise MeasureError(f"{name} must be positive, not {getattr(self, name)}")
        if not self.reads or len(set(self.reads)) != len(self.reads) \
                or not all(0 <= fraction < 1 for fraction in self.reads):
            raise MeasureError(f"reads must be distinct fractions of the period in 0 to 1, not {self.reads}")


@dataclass(frozen=True)
class Record:
    time: np.ndarray    # us
    outp: np.ndarray
    outn: np.ndarray
    xd:   np.ndarray    # held differential input
    pd:   np.ndarray


def record_path(folder, case, size):
    return Path(folder) / f"startup_{case}_{size}.txt"


def read_record(path):
    names, data = spiceout.read_wrdata(path)
    outp, outn, inp, inn, pd = (spiceout.column(names, data, name, path) for name in VECTORS)
    return Record(data[:, 0] * 1e6, outp, outn, inp - inn, pd)


def release_time(time, pd, name):
    """Instant at which pd last falls through half its starting level, to stay below it to the end."""
    level = pd[0]
    if not level > 0:
        raise MeasureError(f"{name}: pd starts at {level:.6g} V, not asserted")
    below = pd < level / 2
    if not below.any():
        raise MeasureError(f"{name}: pd is never released")
    if not below[-1]:
        rises = np.nonzero(~below[1:] & below[:-1])[0]
        raise MeasureError(f"{name}: pd rises again at {time[rises[-1] + 1]:.6g} us and is not released "
                           f"before the end of the record")
    first = len(below) - int(np.argmin(below[::-1]))
    fraction = (pd[first - 1] - level / 2) / (pd[first - 1] - pd[first])
    return time[first - 1] + fraction * (time[first] - time[first - 1])


# ----------------------------------------------------------------------
# Reads and settling
# ----------------------------------------------------------------------

def read_instants(release_us, end_us, period_us, fractions):
    """Read instants after the release up to the end, and the fraction of the period of each."""
    instants, phases = [], []
    for period in range(math.floor(release_us / period_us), math.floor(end_us / period_us) + 1):
        for fraction in sorted(fractions):
            instant = (period + fraction) * period_us
            if release_us < instant <= end_us:
                instants.append(instant)
                phases.append(fraction)
    return np.array(instants), np.array(phases)


def steady_values(outp, outn, phases, step, dx, band):
    """Steady value of each output at each read before the step, or None while the common mode still moves.

    The differential part is the last read of its phase less the input step, since the section's dc
    gain is exactly 1; the CMFB sets the common mode, which may differ with the output level, so it
    is taken from the last read of its phase before the step.
    """
    common = (outp + outn) / 2
    differential = outp - outn
    steady_p, steady_n = np.empty(step), np.empty(step)
    for fraction in set(phases[:step]):
        reads = np.nonzero(phases == fraction)[0]
        before = reads[reads < step]
        if len(before) < 2:
            raise MeasureError("fewer than two periods between the release and the step")
        last, previous = common[before[-1]], common[before[-2]]
        if abs(last - previous) > DRIFT * band * abs(last):
            return None, None
        half = (differential[reads[-1]] - dx) / 2
        steady_p[before] = last + half
        steady_n[before] = last - half
    return steady_p, steady_n


def settle_time(instants, values, steady, release_us, band, period_us):
    """Time from the release to the read from which every later read lies in the band."""
    if not len(instants):
        raise MeasureError("no read between the release and the step")

    # Unsettled at the step
    if steady is None:
        return instants[-1] - release_us + period_us
    outside = np.abs(values - steady) > band * np.abs(steady)
    if outside[-1]:
        return instants[-1] - release_us + period_us
    late = np.nonzero(outside)[0]
    first = late[-1] + 1 if len(late) else 0
    return instants[first] - release_us


def measure_case(path, conditions=Conditions()):
    """Settle times of both outputs, the case's settle time and its step ratio."""
    c = conditions
    record = read_record(path)
    name = Path(path).name
    end = record.time[-1]
    release_us = release_time(record.time, record.pd, name)
    instants, phases = read_instants(release_us, end, c.period_us, c.reads)
    xd = np.interp(instants, record.time, record.xd)
    outp = np.interp(instants, record.time, record.outp)
    outn = np.interp(instants, record.time, record.outn)

    # Input step
    moved = np.abs(xd - np.interp(release_us, record.time, record.xd)) > c.step_v / 2
    if not moved.any():
        raise MeasureError(f"{name}: no input step of {c.step_v:.6g} V after the release")
    step = int(np.argmax(moved))
    step_us = instants[step]
    expected_us = release_us + c.step_after_us
    if abs(step_us - expected_us) > STEP_WINDOW * c.period_us or step == 0:
        raise MeasureError(f"{name}: input step read at {step_us:.6g} us, expected near {expected_us:.6g} us")
    if end - step_us < STEADY_PERIODS * c.period_us:
        raise MeasureError(f"{name}: record ends {end - step_us:.6g} us after the step, too short to hold "
                           f"a steady value ({STEADY_PERIODS} periods needed)")
    dx = xd[-1] - xd[step - 1]
    if not STEP_RANGE[0] * c.step_v <= abs(dx) <= STEP_RANGE[1] * c.step_v:
        raise MeasureError(f"{name}: input step of {dx:.6g} V, expected {c.step_v:.6g} V")

    # Settle before the step
    before = slice(0, step)
    steady_p, steady_n = steady_values(outp, outn, phases, step, dx, c.band)
    settle_p = settle_time(instants[before], outp[before], steady_p, release_us, c.band, c.period_us)
    settle_n = settle_time(instants[before], outn[before], steady_n, release_us, c.band, c.period_us)

    # Step check
    # An output held still by a bias that never restarted can sit in the band; its step response cannot.
    checked = np.nonzero(phases == max(c.reads))[0]
    after_step = checked[checked >= step]
    before_step = checked[checked < step]
    if not len(after_step) or not len(before_step):
        raise MeasureError(f"{name}: no read at {max(c.reads):.6g} of the period on both sides of the step")
    yd = outp - outn
    ratio = (yd[after_step[0]] - yd[before_step[-1]]) / (-c.k * dx)
    failed = abs(ratio - 1) > c.tolerance

    settle = end - release_us if failed else max(settle_p, settle_n)
    return {"release_us": release_us, "settle_p": settle_p, "settle_n": settle_n, "settle": settle, "ratio": ratio,
            "step_us": step_us, "failed": failed}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def measure(folder, sizes=SIZES, conditions=Conditions()):
    """Figures of the named sizes, and listing lines."""
    unknown = [size for size in sizes if size not in SIZES]
    if unknown or not sizes or len(set(sizes)) != len(sizes):
        raise MeasureError(f"sizes must be distinct ones of {', '.join(SIZES)}, not {', '.join(sizes)}")
    results = {size: {case: measure_case(record_path(folder, case, size), conditions) for case in CASES}
               for size in SIZES if size in sizes}

    lines, failures = ["start-up after power-down, settle times in us from the release of pd"], []
    for size, cases in results.items():
        for case, result in cases.items():
            lines.append(f"  {case:5s} {size:8s} release at {result['release_us']:.3f} us"
                         f"  p {result['settle_p']:8.3f}  n {result['settle_n']:8.3f}"
                         f"  step at {result['step_us']:.3f} us, ratio {result['ratio']:.4f}")
            if result["failed"]:
                failures.append(f"step check failed in {case} {size}: ratio {result['ratio']:.4g}")
        worst = max(cases, key=lambda case: cases[case]["settle"])
        lines.append(f"  worst case at {size} size: {worst}")

    figures = {}
    if "full" in results:
        figures["settle_us"] = max(result["settle"] for result in results["full"].values())
    for size in ("half", "quarter"):
        if size in results:
            figures[f"settle_us_{size}"] = max(result["settle"] for result in results[size].values())
    if "full" in results:
        for case in CASES:
            figures[f"settle_us_{case}"] = results["full"][case]["settle"]
        for case in CASES:
            figures[f"step_ratio_{case}"] = results["full"][case]["ratio"]
    return figures, lines + failures


def _numbers(text):
    try:
        return tuple(float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.startup",
                                     description="Start-up time after power-down, from the records in $SIGNOFF_DIR.")
    parser.add_argument("--step-v", type=float, default=0.2, help="differential input step (V)")
    parser.add_argument("--step-after-us", type=float, default=8.0, help="input step after the release (us)")
    parser.add_argument("--period-us", type=float, default=1.0, help="clock period (us)")
    parser.add_argument("--reads", type=_numbers, default=(0.48, 0.98), help="read fractions of the period")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, fraction of the steady value")
    parser.add_argument("--k", type=float, default=9 / 14, help="section coefficient")
    parser.add_argument("--tolerance", type=float, default=0.1, help="step ratio tolerance")
    parser.add_argument("--sizes", default=",".join(SIZES), help="CMFB capacitor sizes to measure")
    args = parser.parse_args(argv)
    try:
        conditions = Conditions(args.step_v, args.step_after_us, args.period_us, args.reads,
                                args.band, args.k, args.tolerance)
        figures, lines = measure(spiceout.run_folder(), tuple(args.sizes.split(",")), conditions)
    except MeasureError as error:
        print(f"error: startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
