# ----------------------------------------------------------------------
# measure/pdsweep.py  Register state around each pd assertion of a sweep
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from sercaplayout.measure import spiceout
from sercaplayout.measure.register import crossings
from sercaplayout.measure.spiceout import MeasureError

RECORD    = "pd_sweep.txt"
CLEAR_US  = 0.1     # q2 must be low this long after an assertion
END_SLACK = 1e-3    # us


def measure(path, assertions, end_us, q2_name="v(xdut.xota.q2)"):
    """Per assertion: whether q2 rose after the release before it and was cleared after it."""
    names, data = spiceout.read_wrdata(path)
    pd, q2 = (spiceout.column(names, data, name, path) for name in ("v(pd)", q2_name))
    time = data[:, 0] * 1e6
    name = Path(path).name

    # Record and edges
    if time[-1] < end_us - END_SLACK:
        raise MeasureError(f"{name}: the record ends at {time[-1]:.6g} us, before {end_us:.6g} us")
    vdd = pd[0]
    if not vdd > 0:
        raise MeasureError(f"{name}: pd starts at {vdd:.6g} V, not asserted")
    half = vdd / 2
    rises, falls = crossings(time, pd, half, True), crossings(time, pd, half, False)
    if len(rises) != assertions:
        raise MeasureError(f"{name}: pd is asserted {len(rises)} times, expected {assertions}")
    if len(falls) != len(rises) or (falls > rises).any():
        raise MeasureError(f"{name}: pd is not released once before each assertion")
    if time[-1] < rises[-1] + CLEAR_US:
        raise MeasureError(f"{name}: the record ends within {CLEAR_US} us of the last assertion")

    # Register around each assertion
    results = []
    for release, asserted in zip(falls, rises):
        running = np.interp(asserted, time, q2) > half
        cleared = np.interp(asserted + CLEAR_US, time, q2) < half
        results.append({"release_us": release, "asserted_us": asserted, "running": bool(running),
                        "cleared": bool(cleared)})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.pdsweep",
                                     description="Register state around each pd assertion, from the record "
                                                 "in $SIGNOFF_DIR.")
    parser.add_argument("--assertions", type=int, default=8, help="assertions of pd in the record")
    parser.add_argument("--end-us", type=float, default=33.0, help="end of the transient (us)")
    parser.add_argument("--q2", default="v(xdut.xota.q2)", help="vector of the register's output")
    args = parser.parse_args(argv)
    try:
        results = measure(spiceout.run_folder() / RECORD, args.assertions, args.end_us, args.q2)
    except MeasureError as error:
        print(f"error: pdsweep: {error}", file=sys.stderr)
        return 1
    lines = ["pd sweep: release and assertion in us, register running before and cleared after"]
    for result in results:
        lines.append(f"  {result['release_us']:8.4f} {result['asserted_us']:8.4f}"
                     f"  running {'yes' if result['running'] else 'NO'}  cleared {'yes' if result['cleared'] else 'NO'}")
    missed = sum(not result["running"] or not result["cleared"] for result in results)
    print("\n".join(lines + spiceout.figure_lines({"assertions": len(results), "missed_restarts": missed})))
    return 0


if __name__ == "__main__":
    sys.exit(main())
