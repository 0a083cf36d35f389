# ----------------------------------------------------------------------
# measure/register.py  Reset register releases over corners and temperatures
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sercaplayout.measure import ngspice, spiceout
from sercaplayout.measure.spiceout import MeasureError

PROCESSES    = ("tt", "ff", "ss", "fs", "sf")
TEMPERATURES = (-40.0, 27.0, 85.0)
VECTORS      = ("v(pd)", "v(phi1)", "v(phi2)", "v(q2)")
SEQUENCE     = ("v(hold)", "v(halt)", "v(aux)")
RECORD       = "register.txt"
DECK         = "benches/register.sp"
DUT          = "benches/register_dut.inc"

PERIOD_US    = 1.0
EDGE_US      = 0.001
PHI1         = (0.010, 0.489)     # start of the rise and of the fall, fraction of the period
PHI2         = (0.510, 0.989)
SEGMENT      = 4                  # periods from one assertion of pd to the next
ASSERT_AT    = 0.3                # fraction of the first period of a segment
RISE_WINDOW  = 0.5                # periods after the expected phi2 edge in which q2 must rise
EARLY_US     = 0.002              # q2 may rise this much before phi2 crosses half VDD
MAX_SKEW_NS  = 10.0               # a complement moved further crosses into the other phase's gap
RUN_TIMEOUT  = 900                # s for one corner's transient, which takes 40 to 90 s on an idle core

MOS_SECTION  = re.compile(r"^(\.lib\s+(['\"]?)\S*cornerMOS(?:lv|hv)\.lib\2\s+mos_)(tt|ff|ss|fs|sf)(\S*)[ \t]*$", re.M)
DIO_SECTION  = re.compile(r"^(\.lib\s+(['\"]?)\S*cornerDIO\.lib\2\s+dio_)(tt|ff|ss)(\S*)[ \t]*$", re.M)
TEMP_LINE    = re.compile(r"^\.temp[ \t]+\S+[ \t]*$", re.M)
TRAN_LINE    = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$", re.M)
STEP_VALUE   = re.compile(r"\d+(\.\d+)?(n|p)")


@dataclass(frozen=True)
class Release:
    """One release of pd: where in its period pd starts to fall, and the skew of the complements."""

    fraction: float     # of the period
    skew_ns:  float     # phi_b edges later (+) or earlier (-) than those of phi


# both gaps, early, inside and late in each phase, the skew either way
RELEASES = (Release(0.000, 0.0), Release(0.005, 0.5), Release(0.250, -0.5), Release(0.470, 0.0),
            Release(0.495, 0.5), Release(0.500, -0.5), Release(0.750, 0.0), Release(0.995, 0.5),
            # near every phase edge, inside each phase and in both gaps, 1 ns late and early
            Release(0.012, 1.0), Release(0.012, -1.0), Release(0.250, 1.0), Release(0.250, -1.0),
            Release(0.488, 1.0), Release(0.488, -1.0), Release(0.4995, 1.0), Release(0.4995, -1.0),
            Release(0.512, 1.0), Release(0.512, -1.0), Release(0.750, 1.0), Release(0.750, -1.0),
            Release(0.988, 1.0), Release(0.988, -1.0), Release(0.9995, 1.0), Release(0.9995, -1.0))


def skewed(skew_ns, releases=RELEASES):
    """The same releases with every complement moved by skew_ns."""
    return tuple(Release(release.fraction, skew_ns) for release in releases)


def release_instants(releases=RELEASES, segment=SEGMENT):
    """Instant of each release in us: one segment each, pd asserted in the period before."""
    return [(index * segment + 1 + release.fraction) * PERIOD_US for index, release in enumerate(releases)]


def end_us(releases=RELEASES, segment=SEGMENT):
    """One period past the last segment, which the rise after a release in the gap before phi1 needs."""
    return (len(releases) * segment + 1) * PERIOD_US


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{time:.6f}u {level}" for time, level in points)


def phase_points(window, inverted, releases=RELEASES, segment=SEGMENT):
    """Breakpoints of one phase, or of its complement with the skew of each segment."""
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    points = [(0.0, low)]
    for index, release in enumerate(releases):
        shift = release.skew_ns * 1e-3 if inverted else 0.0
        last = (index + 1) * segment + (1 if index == len(releases) - 1 else 0)
        for period in range(index * segment, last):
            rise, fall = ((period + fraction) * PERIOD_US + shift for fraction in window)
            points += [(rise, low), (rise + EDGE_US, high), (fall, high), (fall + EDGE_US, low)]
    return points


def pd_points(releases=RELEASES, segment=SEGMENT):
    points = [(0.0, "{vdd}")]
    for index, instant in enumerate(release_instants(releases, segment)):
        if index:
            asserted = (index * segment + ASSERT_AT) * PERIOD_US
            points += [(asserted, "0"), (asserted + EDGE_US, "{vdd}")]
        points += [(instant, "{vdd}"), (instant + EDGE_US, "0")]
    return points


def stimulus_text(releases=RELEASES, segment=SEGMENT):
    """Sources of the phases and of pd."""
    lines = ["* phases and pd of the register bench, written by sercaplayout.measure.register"]
    for name, node, window, inverted in (("Vp1", "phi1", PHI1, False), ("Vp1b", "phi1_b", PHI1, True),
                                         ("Vp2", "phi2", PHI2, False), ("Vp2b", "phi2_b", PHI2, True)):
        lines.append(f"{name} {node} 0 pwl({_pwl(phase_points(window, inverted, releases, segment))})")
    lines.append(f"Vpd pd 0 pwl({_pwl(pd_points(releases, segment))})")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Instants at which values cross level upwards (rising) or downwards, interpolated."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def expected_rise(release_us, phi1_rises, phi2_rises):
    """The phi2 edge at which q2 must rise: the second after the first rising edge of phi1 since the release."""
    later = phi1_rises[phi1_rises > release_us]
    if not len(later):
        return None
    edges = phi2_rises[phi2_rises > later[0]]
    return edges[1] if len(edges) > 1 else None


def sequence(release, stop, time, hold, halt, aux, half, name):
    """Decoded order after one release: the hold opens, aux opens the storage switches, the hold closes.

    Times in ns: aux_to_hold from the storage switches opening to the hold closing, halt_lead from
    the rise of halt to the hold opening, halt_lag from the storage switches opening to the fall of
    halt, and halt_after_hold from the hold closing to the fall of halt. The nulling lasts from the
    hold opening to the storage switches opening, and halt, high from its rise to its first fall,
    covers it where halt_lead and halt_lag are both positive.
    """
    def first(edges, after):
        found = edges[(edges > after) & (edges < stop)]
        return found[0] if len(found) else None

    where = f"{name}: release at {release:.4f} us"
    at = {"release": release}
    for key, wave, rising, after, missing in (
            ("hold_open",  hold, False, "release",   "the hold never opens"),
            ("hold_close", hold, True,  "hold_open", "the hold opens and never closes"),
            ("aux_open",   aux,  False, "release",   "aux has no falling edge, so the storage switches never open"),
            ("halt_rise",  halt, True,  "release",   "halt never rises"),
            ("halt_fall",  halt, False, "halt_rise", "halt rises and never falls")):
        at[key] = first(crossings(time, wave, half, rising), at[after])
        if at[key] is None:
            raise MeasureError(f"{where}: {missing}")

    return {"aux_to_hold_ns":     (at["hold_close"] - at["aux_open"]) * 1e3,
            "halt_lead_ns":       (at["hold_open"] - at["halt_rise"]) * 1e3,
            "halt_lag_ns":        (at["halt_fall"] - at["aux_open"]) * 1e3,
            "halt_after_hold_ns": (at["halt_fall"] - at["hold_close"]) * 1e3}


def measure_record(path, count=len(RELEASES)):
    """Per release: its instant, the expected and the actual rise of q2, both delays, the verdict and the sequence."""
    names, data = spiceout.read_wrdata(path)
    pd, phi1, phi2, q2, hold, halt, aux = (spiceout.column(names, data, name, path) for name in VECTORS + SEQUENCE)
    time = data[:, 0] * 1e6
    name = Path(path).name

    # Levels and edges
    vdd = pd[0]
    if not vdd > 0:
        raise MeasureError(f"{name}: pd starts at {vdd:.6g} V, not asserted")
    half = vdd / 2
    releases = crossings(time, pd, half, rising=False)
    assertions = crossings(time, pd, half, rising=True)
    phi1_rises = crossings(time, phi1, half, True)
    phi2_rises = crossings(time, phi2, half, True)
    q2_rises, q2_falls = crossings(time, q2, half, True), crossings(time, q2, half, False)
    if not len(releases):
        raise MeasureError(f"{name}: pd is never released")
    if len(releases) != count:
        raise MeasureError(f"{name}: pd is released {len(releases)} times, expected {count}")
    if phi1[0] > half:
        raise MeasureError(f"{name}: phi1 starts high")
    if q2[0] > half:
        raise MeasureError(f"{name}: q2 starts high while pd is asserted")

    # Each release up to the next assertion
    results = []
    for release in releases:
        following = assertions[assertions > release]
        stop = following[0] if len(following) else time[-1]
        expected = expected_rise(release, phi1_rises, phi2_rises)
        if expected is None or expected + RISE_WINDOW * PERIOD_US > stop:
            where = f"pd is asserted again at {stop:.4f} us" if len(following) else "the record ends"
            raise MeasureError(f"{name}: {where} before the rise of q2 expected after the release at "
                               f"{release:.4f} us")
        rises = q2_rises[(q2_rises > release) & (q2_rises < stop)]
        falls = q2_falls[(q2_falls > release) & (q2_falls < stop)]
        rise = rises[0] if len(rises) else None

        # A phi2_b that leads phi2 opens the latch before phi2 crosses half VDD.
        delay = None if rise is None else \
            int(np.count_nonzero((phi2_rises > release) & (phi2_rises <= rise + EARLY_US)))
        failed = (np.interp(release, time, q2) > half or rise is None or len(falls) > 0
                  or not expected - EARLY_US <= rise < expected + RISE_WINDOW * PERIOD_US)

        # The sequence is judged only where q2 came on time, since a failed release has none.
        order = None if failed else sequence(release, rise, time, hold, halt, aux, half, name)
        results.append({"release_us": release, "rise_us": rise, "delay": delay, "failed": bool(failed),
                        "expected": int(np.count_nonzero((phi2_rises > release) & (phi2_rises <= expected))),
                        "sequence": order})
    return results


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def corner_header(header, process, temperature):
    """The header of signoff with the MOS and diode sections of process and the temperature."""
    if not MOS_SECTION.search(header):
        raise MeasureError("the header loads no cornerMOSlv.lib or cornerMOShv.lib section mos_*")
    if len(TEMP_LINE.findall(header)) != 1:
        raise MeasureError("the header has no single .temp line")
    if process not in PROCESSES:
        raise MeasureError(f"unknown process corner '{process}', expected one of {', '.join(PROCESSES)}")
    diode = process if process in ("ss", "ff") else "tt"
    text = MOS_SECTION.sub(lambda found: f"{found[1]}{process}{found[4]}", header)
    text = DIO_SECTION.sub(lambda found: f"{found[1]}{diode}{found[4]}", text)
    return TEMP_LINE.sub(f".temp {temperature:g}", text)


def deck_text(deck, max_step, releases=RELEASES, segment=SEGMENT):
    """The bench deck with the maximum step of its transient set and its stop held to the stimulus."""
    if not STEP_VALUE.fullmatch(max_step):
        raise MeasureError(f"maximum step '{max_step}' is not a number of ns or ps, as 5n")
    found = TRAN_LINE.findall(deck)
    if len(found) != 1:
        raise MeasureError("the deck has no single 'tran TSTEP TSTOP TSTART TMAX' line")
    stop = found[0][0].split()[2]
    if stop != f"{end_us(releases, segment):g}u":
        raise MeasureError(f"the deck's transient stops at {stop}, the stimulus at {end_us(releases, segment):g}u")
    return TRAN_LINE.sub(lambda found: found[1] + max_step, deck)


def label(process, temperature):
    return f"{process}_{temperature:g}C".replace("-", "m")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def summarise(runs):
    """Figures and listing lines of {label: results} of every corner and temperature."""
    if not runs:
        raise MeasureError("no corner was run")
    lines = ["register releases: release instant in us, phi2 edges to the rise of q2 (expected)"]
    failed, delays, orders, halted = 0, [], [], 0
    for name, results in runs.items():
        if not results:
            raise MeasureError(f"{name}: no release in the record")
        reason = results[0].get("stopped")
        if reason is not None:
            lines.append(f"  {name:9s} STOPPED, {len(results)} releases failed: {reason}")
            failed += len(results)
            halted += 1
            continue
        words = []
        for result in results:
            got = "none" if result["delay"] is None else str(result["delay"])
            mark = " FAILED" if result["failed"] else ""
            words.append(f"{result['release_us']:.3f}:{got}({result['expected']}){mark}")
            failed += result["failed"]
            if result["delay"] is not None:
                delays.append(result["delay"])
            if result.get("sequence") is not None:
                orders.append((name, result["release_us"], result["sequence"]))
        lines.append(f"  {name:9s} " + " ".join(words))
    figures = {"failed_releases": failed, "releases": sum(len(results) for results in runs.values()),
               "stopped_runs": halted}
    if delays:
        figures["delay_periods_min"] = min(delays)
        figures["delay_periods_max"] = max(delays)

    # Decoded sequence, least over every release that came on time
    if orders:
        lines.append("decoded sequence: least time in ns, at the run and release where it came")
        for key in ("aux_to_hold_ns", "halt_lead_ns", "halt_lag_ns", "halt_after_hold_ns"):
            name, release, order = min(orders, key=lambda entry: entry[2][key])
            figures[f"{key}_min"] = round(order[key], 4)
            lines.append(f"  {key:18s} {order[key]:9.4f}  {name} {release:.3f} us")
        figures["halt_uncovered"] = sum(1 for _, _, order in orders
                                        if not (order["halt_lead_ns"] > 0 and order["halt_lag_ns"] > 0))
    return figures, lines


def run_corner(folder, deck, header, netlist, process, temperature, max_step, releases=RELEASES):
    """Run the deck at one process corner and temperature; the results of its releases."""
    run_dir = Path(folder) / label(process, temperature)
    files = {Path(deck).name: deck_text(spiceout.read_text(deck, "bench deck"), max_step, releases),
             "header.spice": corner_header(header, process, temperature), "cells.spice": netlist,
             "stimulus.spice": stimulus_text(releases), Path(DUT).name: spiceout.read_text(DUT, "bench circuit")}
    try:
        ngspice.run(deck, run_dir, files, (), timeout=RUN_TIMEOUT)
    except ngspice.SimulationError as error:
        return stopped(releases, str(error))
    return measure_record(run_dir / RECORD, len(releases))


def stopped(releases, reason):
    """Results of a run that stopped: every release counts as failed, since none was seen to come on time."""
    return [{"release_us": instant, "rise_us": None, "delay": None, "failed": True, "expected": 0,
             "sequence": None, "stopped": reason} for instant in release_instants(releases)]


def _words(text, kind):
    try:
        return tuple(kind(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.register",
                                     description="Releases of the reset register at every process corner "
                                                 "and temperature, with the header and netlist of signoff.")
    parser.add_argument("--deck", default=DECK, help="bench deck")
    parser.add_argument("--max-step", default="5n", help="maximum time step of the transient")
    parser.add_argument("--processes", type=lambda text: _words(text, str), default=PROCESSES)
    parser.add_argument("--temperatures", type=lambda text: _words(text, float), default=TEMPERATURES)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--skew", type=float, default=None,
                        help="every complement moved by this many ns, late (+) or early (-), in place of the list's")
    args = parser.parse_args(argv)
    try:
        folder = spiceout.run_folder()
        header_path, netlist_path = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not header_path or not netlist_path:
            raise MeasureError("set SIGNOFF_HEADER and SIGNOFF_NETLIST, as signoff does")
        header = spiceout.read_text(header_path, "signoff header")
        netlist = spiceout.read_text(netlist_path, "signoff netlist")
        if len(set(args.processes)) != len(args.processes) or len(set(args.temperatures)) != len(args.temperatures):
            raise MeasureError("a process corner or temperature is named twice")
        if args.jobs < 1:
            raise MeasureError(f"--jobs must be 1 or more, not {args.jobs}")
        if args.skew is not None and not abs(args.skew) <= MAX_SKEW_NS:
            raise MeasureError(f"--skew {args.skew:g} ns is past the {MAX_SKEW_NS:g} ns that the phase gaps allow")
        releases = RELEASES if args.skew is None else skewed(args.skew)
        pairs = [(process, temperature) for process in args.processes for temperature in args.temperatures]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = [pool.submit(run_corner, folder, args.deck, header, netlist, process, temperature, args.max_step,
                                releases)
                    for process, temperature in pairs]
            runs = {label(*pair): future.result() for pair, future in zip(pairs, done)}
        figures, lines = summarise(runs)
    except MeasureError as error:
        print(f"error: register: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
