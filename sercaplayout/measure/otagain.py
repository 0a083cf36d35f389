# ----------------------------------------------------------------------
# measure/otagain.py  OTA open-loop gain and booster regions
# ----------------------------------------------------------------------

import argparse
import sys

from sercaplayout.measure import spiceout
from sercaplayout.measure.spiceout import MeasureError

LEVELS = {"0v45": 0.45, "0v60": 0.60, "0v75": 0.75}    # output level, V


def booster_points(devices, boosters, where):
    """{booster: {gmgds, margin, region}} of the named boosters in one show section."""
    points = {}
    for booster in boosters:
        gm, gds, vds, vdss = (spiceout.parameter(devices, booster, name, where)
                              for name in ("gm", "gds", "vds", "vdss"))
        if not gds > 0:
            raise MeasureError(f"{where}: booster {booster} has gds {gds:.6g}, not positive")

        # PSP prints vds signed for pmos but vdss as a magnitude; another sign means another model.
        if not vdss > 0:
            raise MeasureError(f"{where}: booster {booster} has vdss {vdss:.6g}, not positive")
        margin = abs(vds) - vdss
        points[booster] = {"gmgds": abs(gm) / gds, "margin": margin,
                           "region": "saturated" if margin > 0 else "triode"}
    return points


def measure(text, boosters):
    """Figures and text lines of the gain deck's log for the named boosters."""
    if not boosters or not all(boosters) or len(set(boosters)) != len(boosters):
        raise MeasureError(f"boosters must be distinct instance paths, not {', '.join(boosters) or 'none'}")
    gains = spiceout.read_figures(text, [f"gain_{label}" for label in LEVELS])
    offsets = spiceout.read_figures(text, [f"offset_{label}" for label in LEVELS])

    # Balancing inputs in the order of the output levels
    order = sorted(LEVELS, key=LEVELS.get)
    inputs = [offsets[f"offset_{label}"] for label in order]
    if not all(low < high for low, high in zip(inputs, inputs[1:])):
        raise MeasureError("the inputs that set the outputs to "
                           + ", ".join(f"{LEVELS[label]:.2f} V" for label in order)
                           + " are " + ", ".join(f"{value * 1e3:.6g} mV" for value in inputs)
                           + ", not rising with the output")
    sections = spiceout.read_show_sections(text)
    points = {}
    for label in LEVELS:
        if label not in sections:
            raise MeasureError(f"the log has no '---- show {label}' section")
        points[label] = booster_points(sections[label], boosters, f"show section {label}")

    # Level of least gain
    worst = min(LEVELS, key=lambda label: gains[f"gain_{label}"])
    lines = [f"offset: {offsets['offset_0v60'] * 1e3:.4f} mV at balanced outputs",
             f"least gain at {LEVELS[worst]:.2f} V output: {gains[f'gain_{worst}']:.2f} dB",
             f"boosters at {LEVELS[worst]:.2f} V output"]
    width = max(len(booster) for booster in boosters)
    for booster, point in points[worst].items():
        lines.append(f"  {booster:{width}s}  gm/gds {point['gmgds']:8.2f}  {point['region']:9s}  "
                     f"margin {point['margin'] * 1e3:7.1f} mV")

    # Least margin over the swing
    label, booster = min(((label, booster) for label in LEVELS for booster in boosters),
                         key=lambda pair: points[pair[0]][pair[1]]["margin"])
    lines.append(f"least margin: {booster} at {LEVELS[label]:.2f} V output")

    figures = {
        "gain_min_db":           min(gains.values()),
        "gain_max_db":           max(gains.values()),
        "booster_gmgds_min":     min(point["gmgds"] for point in points[worst].values()),
        "booster_margin_mv_min": points[label][booster]["margin"] * 1e3,
        "offset_mv":             offsets["offset_0v60"] * 1e3,
    }
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.otagain",
                                     description="OTA open-loop gain and booster regions, from the gain deck's log.")
    parser.add_argument("--boosters", required=True, help="booster instance paths, comma-separated")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        figures, lines = measure(spiceout.read_log(args.log), args.boosters.split(","))
    except MeasureError as error:
        print(f"error: otagain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
