# ----------------------------------------------------------------------
# measure/powerdown.py  Device currents with power-down asserted
# ----------------------------------------------------------------------

import argparse
import sys

from sercaplayout.measure import spiceout
from sercaplayout.measure.spiceout import MeasureError

SECTION = "pd"
TOP     = 15


def device_currents(text, section=SECTION):
    """{device: |ids|} of every MOS device in one show section of a run log."""
    sections = spiceout.read_show_sections(text)
    if section not in sections:
        raise MeasureError(f"the log has no '---- show {section}' section")
    devices = sections[section]
    return {device: abs(spiceout.parameter(devices, device, "ids", f"show section {section}"))
            for device in devices}


def listing_lines(currents, top=TOP):
    """A title naming the largest current, then the devices by |ids|, largest first."""
    if not currents:
        raise MeasureError("no device currents to list")
    if top < 1:
        raise MeasureError(f"top must be at least 1, not {top}")

    # Largest first
    ranked = sorted(currents.items(), key=lambda item: item[1], reverse=True)
    width = max(len(device) for device, _ in ranked[:top])
    lines = [f"devices by |ids| with pd asserted, {min(top, len(ranked))} of {len(ranked)}, "
             f"largest {ranked[0][0]}"]
    lines += [f"  {device:{width}s}  {current * 1e9:10.4g} nA" for device, current in ranked[:top]]
    return lines


def measure(text, top=TOP):
    """Figures and listing lines of one run log."""
    currents = device_currents(text)
    return {"device_max_na": max(currents.values()) * 1e9}, listing_lines(currents, top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.powerdown",
                                     description="Device currents with pd asserted, from the pd deck's log.")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--top", type=int, default=TOP, help="devices listed")
    args = parser.parse_args(argv)
    try:
        figures, lines = measure(spiceout.read_log(args.log), args.top)
    except MeasureError as error:
        print(f"error: powerdown: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
