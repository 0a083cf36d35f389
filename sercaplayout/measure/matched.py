# ----------------------------------------------------------------------
# measure/matched.py  Pair split and mirror ratio over corners
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from sercaplayout import cells, design as designmod
from sercaplayout.measure import ngspice
from sercaplayout.primitives import differential_pair as pair_mod

BENCHES   = Path("benches")
CORNERS   = ("tt", "ff", "ss")
VIEWS     = ("schematic", "extracted")
FIGURES   = {
    "cascode_mirror":    ("ratio_at_0v3", "ratio_at_0v6", "ratio_at_0v9"),
    "differential_pair": ("split_at_0", "split_at_20m", "total_at_0"),
}
DECKS     = {"cascode_mirror": "mirror_ratio.sp", "differential_pair": "pair_split.sp"}
AGREEMENT = 0.01       # extraction adds capacitance only, so dc figures must agree
OFFSET    = 1e-4       # split at zero input, from the solver's tolerance alone
GENERATOR = "sercaplayout.measure.matched"


class MatchedError(ValueError):
    """A cell or view that cannot be measured."""


def setup(entry):
    """Deck, sources, ports and figures of one test cell entry."""
    kind = entry.get("kind")
    if kind == "cascode_mirror":
        params = cells.entry_mirror_params(entry)
        return DECKS[kind], f"mirror_{params.device}.inc", params.ports, FIGURES[kind]
    if kind == "differential_pair":
        params = cells.entry_pair_params(entry)
        return DECKS[kind], f"pair_{params.device}.inc", pair_mod.PORTS, FIGURES[kind]
    raise MatchedError(f"test cell {entry.get('name')} is a {kind}, neither a pair nor a mirror")


def netlist(cell, view, build):
    folder = "spice" if view == "schematic" else "extracted"
    path = Path(build) / folder / f"{cell}.spice"
    if not path.is_file():
        raise MatchedError(f"no {view} netlist {path}; run make (and signoff extract for the extracted view)")
    text = path.read_text()
    if f".subckt {cell} " not in text:
        raise MatchedError(f"{path} has no subcircuit {cell}")
    return text


def measure(entry, build, views=VIEWS, corners=CORNERS):
    """{view: {corner: {figure: value}}} of one pair or mirror."""
    deck, sources, ports, figures = setup(entry)
    cell = entry["name"]
    wrapper = f"\n.subckt DUT {' '.join(ports)}\nX1 {' '.join(ports)} {cell}\n.ends DUT\n"
    results = {}
    for view in views:
        dut = netlist(cell, view, build) + wrapper
        results[view] = {}
        for corner in corners:
            files = {"dut.spice": dut, "corner.inc": ngspice.corner_text(corner),
                     "polarity.inc": (BENCHES / sources).read_text()}
            run_dir = Path(build) / "char" / cell / f"{view}_{corner}"
            results[view][corner] = ngspice.run(BENCHES / deck, run_dir, files, figures)
    return results


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def failures(entry, results):
    """What the measured figures break, each as a line; an empty list passes."""
    kind = entry["kind"]
    found = []
    for view, corners in results.items():
        for corner, figures in corners.items():
            where = f"{entry['name']} {view} {corner}"
            if kind == "cascode_mirror":
                expected = entry["ratio"][1] / entry["ratio"][0]
                ratio = figures["ratio_at_0v6"]
                if abs(ratio - expected) > AGREEMENT * expected:
                    found.append(f"{where}: ratio {ratio:.4f} at 0.6 V, expected {expected:.4f} within 1 %")
            else:
                sign = -1 if entry["device"] == "pmos" else 1
                if abs(figures["split_at_0"]) > OFFSET:
                    found.append(f"{where}: split {figures['split_at_0']:.2e} at zero input")
                if not 0.05 < sign * figures["split_at_20m"] < 0.3:
                    found.append(f"{where}: split {figures['split_at_20m']:+.4f} at +20 mV, expected "
                                 f"{'-' if sign < 0 else '+'}0.05 to 0.3 in size")
    if set(VIEWS) <= set(results):
        for corner in results["schematic"]:
            for figure, value in results["schematic"][corner].items():
                if figure == "split_at_0":
                    continue
                other = results["extracted"][corner][figure]
                if abs(other - value) > AGREEMENT * abs(value):
                    found.append(f"{entry['name']} {corner}: {figure} schematic {value:.5g}, "
                                 f"extracted {other:.5g}")
    return found


HEADINGS = {
    "cascode_mirror":    ("output current over input current at OUT = 0.3, 0.6 and 0.9 V "
                          "(bench mirror_ratio.sp)", ("at 0.3 V", "at 0.6 V", "at 0.9 V")),
    "differential_pair": ("current split (IA - IB) / (IA + IB) at zero input and with GA 20 mV "
                          "above GB, and the tail current (bench pair_split.sp)",
                          ("split at 0", "split at +20 mV", "tail (uA)")),
}


def _value(figure, value):
    if figure == "total_at_0":
        return f"{value * 1e6:.3f}"
    if figure == "split_at_0":
        return f"{value:.1e}"
    return f"{value:.4f}"


def table_rst(rows, source):
    """One table for each kind: cell, view, corner and the kind's figures."""
    lines = [f".. generated by {GENERATOR} from {source}; rerun make tables, do not edit", ""]
    for kind, (caption, columns) in HEADINGS.items():
        chosen = [(entry, results) for entry, results in rows if entry["kind"] == kind]
        if not chosen:
            continue
        lines += [f"The table gives the {caption}, by view and corner at 27 C.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - cell", "     - view", "     - corner"] + [f"     - {c}" for c in columns]
        for entry, results in chosen:
            for view, corners in results.items():
                for corner, figures in corners.items():
                    lines += [f"   * - {entry['name']}", f"     - {view}", f"     - {corner}"]
                    lines += [f"     - {_value(f, figures[f])}" for f in FIGURES[kind]]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("design")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--table")
    args = parser.parse_args(argv)
    try:
        design = designmod.load(args.design)
        rows, problems = [], []
        for name in args.cells:
            entry = designmod.test_cell(design, name)
            results = measure(entry, args.build)
            rows.append((entry, results))
            found = failures(entry, results)
            problems += found
            print(f"matched {name}: {'FAIL' if found else 'PASS'}")
            for view, corners in results.items():
                for corner, figures in corners.items():
                    print(f"    {view:9s} {corner}  " + "  ".join(f"{k} {v:.5g}" for k, v in figures.items()))
        for line in problems:
            print(f"    {line}")
        if args.table:
            Path(args.table).write_text(table_rst(rows, args.design))
    except (designmod.DesignError, cells.CellError, MatchedError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
