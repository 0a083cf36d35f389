# ----------------------------------------------------------------------
# measure/startuplean.py  Start-up and output offset from a short record
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from sercaplayout.measure import spiceout
from sercaplayout.measure.spiceout import MeasureError
from sercaplayout.measure.startup import DRIFT, read_instants, release_time, settle_time

RECORD  = "startup_lean.txt"
VECTORS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(pd)", "i(VDD)")

SETTLED       = 0.05    # of the band: changes between the last reads below which a phase counts as settled
RATIO_MAX     = 0.95    # a slower decay than this is not taken as converging
RUNNING_UA    = 50.0    # least supply current over the last period of a section that runs
READS_PER_FIT = 3


def steady_differential(reads, settled_v, k):
    """Limit of a geometric decay through the last three reads, or None where the reads do not decay.

    With d0, d1, d2 a period apart and ratio r = (d2 - d1) / (d1 - d0), the limit is
    d2 + (d2 - d1) r / (1 - r), which is Aitken's d2 - (d2 - d1)^2 / (d2 - 2 d1 + d0). Where both
    changes are settled_v or less, the section's own pole k stands for r, because switching leaves
    the reads a small wander that follows no decay and would make r meaningless.
    """
    if len(reads) < READS_PER_FIT:
        raise MeasureError(f"{len(reads)} reads of a phase after the release, {READS_PER_FIT} needed")
    d0, d1, d2 = reads[-READS_PER_FIT:]
    if max(abs(d2 - d1), abs(d1 - d0)) <= settled_v:
        return d2 + (d2 - d1) * k / (1 - k)
    if d1 == d0:
        return None
    ratio = (d2 - d1) / (d1 - d0)
    if not 0 < ratio < RATIO_MAX:
        return None
    return d2 + (d2 - d1) * ratio / (1 - ratio)


def measure(path, period_us=1.0, reads=(0.48, 0.98), band=0.01, k=9 / 14):
    """Figures and listing lines of one lean start-up record."""
    names, data = spiceout.read_wrdata(path)
    outp, outn, inp, inn, pd, supply = (spiceout.column(names, data, name, path) for name in VECTORS)
    time = data[:, 0] * 1e6
    name = Path(path).name
    release_us = release_time(time, pd, name)
    instants, phases = read_instants(release_us, time[-1], period_us, reads)
    read_p = np.interp(instants, time, outp)
    read_n = np.interp(instants, time, outn)
    xd = np.interp(instants, time, inp - inn)
    if np.ptp(xd) > 1e-3:
        raise MeasureError(f"{name}: the input moves by {np.ptp(xd) * 1e3:.3g} mV after the release; "
                           "the lean case holds it")

    # Section running at the end
    last = time >= time[-1] - period_us
    supply_ua = -float(np.mean(supply[last])) * 1e6
    running = supply_ua >= RUNNING_UA

    # Steady value of each output, phase by phase
    common, differential = (read_p + read_n) / 2, read_p - read_n
    steady_p, steady_n = np.empty(len(instants)), np.empty(len(instants))
    offsets, settled = {}, running
    for fraction in sorted(set(reads)):
        chosen = np.nonzero(phases == fraction)[0]
        if len(chosen) < READS_PER_FIT:
            raise MeasureError(f"{name}: {len(chosen)} reads at {fraction:.6g} of the period after the release, "
                               f"{READS_PER_FIT} needed")
        lower = abs(common[chosen[-1]]) - abs(differential[chosen[-1]]) / 2
        limit = steady_differential(differential[chosen], 2 * SETTLED * band * lower, k)
        drift = abs(common[chosen[-1]] - common[chosen[-2]])
        if limit is None or drift > DRIFT * band * abs(common[chosen[-1]]):
            settled = False
            limit = differential[chosen[-1]]
        steady_p[chosen] = common[chosen[-1]] + limit / 2
        steady_n[chosen] = common[chosen[-1]] - limit / 2
        offsets[fraction] = limit - xd[chosen[-1]]

    # Settle
    if settled:
        settle_p = settle_time(instants, read_p, steady_p, release_us, band, period_us)
        settle_n = settle_time(instants, read_n, steady_n, release_us, band, period_us)
        settle = max(settle_p, settle_n)
    else:
        settle_p = settle_n = settle = time[-1] - release_us

    early, late = min(reads), max(reads)
    gain = (1 + 2 * k) / (1 - k)
    figures = {
        "settle_us":      settle,
        "offset_phi1_mv": offsets[early] * 1e3,
        "offset_phi2_mv": offsets[late] * 1e3,
        "vos_mv":         offsets[late] / gain * 1e3,
        "supply_ua":      supply_ua,
    }
    lines = [f"lean start-up, release at {release_us:.3f} us, held input {xd[-1] * 1e3:.2f} mV",
             f"  settle p {settle_p:.3f} us, n {settle_n:.3f} us",
             f"  output offset {offsets[early] * 1e3:.3f} mV at {early:.2f} and {offsets[late] * 1e3:.3f} mV "
             f"at {late:.2f} of the period, {gain:.2f} times an OTA offset of {figures['vos_mv']:.3f} mV"]
    if not running:
        lines.append(f"  section not running: {supply_ua:.3g} uA over the last period, {RUNNING_UA:g} needed")
    elif not settled:
        lines.append("  no steady value: the reads of a phase do not decay, or the common mode still moves")
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.startuplean",
                                     description="Start-up time and output offset from the lean record in $SIGNOFF_DIR.")
    parser.add_argument("--k", type=float, default=9 / 14, help="section coefficient")
    args = parser.parse_args(argv)
    try:
        figures, lines = measure(spiceout.run_folder() / RECORD, k=args.k)
    except MeasureError as error:
        print(f"error: startuplean: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
