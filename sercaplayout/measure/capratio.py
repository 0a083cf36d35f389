# ----------------------------------------------------------------------
# measure/capratio.py  Capacitor ratio and effective k from extraction
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from sercaplayout import pins
from sercaplayout.measure import ngspice

FREQUENCY = 1e6                                  # Hz, ac analysis
TONES     = np.arange(5, 46, 4) / 100            # f/fs of the response bench tones
SIDES     = ("p", "n")
ROLES     = ("m", "n", "h")
SUBSTRATE = ("sub!", "vsubs", "untied_substrate")  # Magic's substrate names, lower case
RSHUNT    = 1e15                                 # Ohm, every node to ground


class BenchError(RuntimeError):
    """An input the bench cannot use."""


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def read_arrays(path, cell):
    """Arrays of a pin list, checked for the fields the bench uses."""
    try:
        data = pins.read(path)
    except (FileNotFoundError, ValueError) as error:
        raise BenchError(str(error)) from None
    if data["cell"] != cell:
        raise BenchError(f"{path} is the pin list of {data['cell']}, not {cell}")
    arrays = data.get("arrays")
    if not isinstance(arrays, list) or not arrays:
        raise BenchError(f"{path}: no capacitor arrays listed")

    group_keys, array_names = set(), set()
    for array in arrays:
        if not isinstance(array, dict) or not {"name", "dummy", "groups"} <= set(array) \
                or not all(isinstance(array[key], str) for key in ("name", "dummy")):
            raise BenchError(f"{path}: malformed array {array}")
        if array["name"] in array_names:
            raise BenchError(f"{path}: array {array['name']} listed twice")
        array_names.add(array["name"])
        if not isinstance(array["groups"], list) or len(array["groups"]) < 2:
            raise BenchError(f"{path}: array {array['name']} needs at least two groups")
        for group in array["groups"]:
            if not isinstance(group, dict) or set(group) != {"name", "side", "units", "top", "bottom"} \
                    or not all(isinstance(group[key], str) for key in ("name", "side", "top", "bottom")):
                raise BenchError(f"{path}: malformed group {group} in array {array['name']}")
            if group["side"] not in SIDES:
                raise BenchError(f"{path}: group {group['name']} has side {group['side']!r}, not p or n")
            if not isinstance(group["units"], int) or isinstance(group["units"], bool) or group["units"] < 1:
                raise BenchError(f"{path}: group {group['name']}_{group['side']} has {group['units']!r} units")
            key = (group["name"], group["side"])
            if key in group_keys:
                raise BenchError(f"{path}: group {group['name']}_{group['side']} listed twice")
            group_keys.add(key)

    sections = [array for array in arrays if "section" in array]
    if len(sections) > 1:
        raise BenchError(f"{path}: {len(sections)} arrays name the section's groups, expected at most one")
    for array in sections:
        section = array["section"]
        if not isinstance(section, dict) or set(section) != set(ROLES) \
                or not all(isinstance(name, str) for name in section.values()):
            raise BenchError(f"{path}: section must name exactly the m, n and h groups, not {section}")
        names = {(group["name"], group["side"]) for group in array["groups"]}
        for role, name in section.items():
            for side in SIDES:
                if (name, side) not in names:
                    raise BenchError(f"{path}: section group {role} = {name} has no side {side} "
                                     f"in array {array['name']}")

    nets = {pin["name"] for pin in data["pins"]}
    for array in arrays:
        nets.add(array["dummy"])
        for group in array["groups"]:
            nets.update((group["top"], group["bottom"]))
    return arrays, nets


def keyword(line):
    tokens = line.split()
    return tokens[0].lower() if tokens else ""


def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, cell):
    """Ports of the cell's subcircuit, and the netlist with its substrate node grounded."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    try:
        lines = joined_lines(path.read_text())
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text netlist") from None

    start = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if keyword(line) == ".subckt" and len(tokens) >= 2 and tokens[1] == cell:
            if start is not None:
                raise BenchError(f"{path}: subcircuit {cell} defined twice")
            start = number
    if start is None:
        raise BenchError(f"{path}: no subcircuit {cell}")
    end = next((n for n in range(start + 1, len(lines)) if keyword(lines[n]) == ".ends"), None)
    if end is None:
        raise BenchError(f"{path}: subcircuit {cell} has no .ends")
    if any(keyword(line) == ".subckt" for line in lines[start + 1:end]):
        raise BenchError(f"{path}: subcircuit {cell} is not closed before the next .subckt")

    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    if not ports:
        raise BenchError(f"{path}: subcircuit {cell} has no ports")
    if len(set(port.lower() for port in ports)) != len(ports):
        raise BenchError(f"{path}: subcircuit {cell} repeats a port")

    # An internal substrate node is renamed to ground, so that capacitance
    # to the substrate loads each net instead of coupling nets together.
    internal = {port.lower() for port in ports}
    for n in range(start + 1, end):
        lines[n] = " ".join("0" if token.lower() in SUBSTRATE and token.lower() not in internal else token
                            for token in lines[n].split())
    return ports, "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Capacitance matrix
# ----------------------------------------------------------------------

def deck_text(cell, ports):
    lines = [f"* capratio: capacitance matrix of {cell} at {FREQUENCY:g} Hz",
             ".include header.spice",
             ".include cell.spice",
             "",
             "* Every node gets RSHUNT to ground so that nets joined to the rest only by",
             "* capacitors have a dc operating point; at the analysis frequency a 1 fF",
             "* coupling has almost seven decades more admittance, and the shunt is real.",
             f".option rshunt={RSHUNT:g}",
             "",
             f"X1 {' '.join(f'p{i}' for i in range(len(ports)))} {cell}"]
    lines += [f"V{i} p{i} 0 dc 0 ac 0" for i in range(len(ports))]
    lines += ["", ".control", "set numdgt=15"]
    for j in range(len(ports)):
        lines += [f"alter V{j} acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += [f"let i_{j}_{i} = imag(i(V{i}))" for i in range(len(ports))]
        lines += [f"print i_{j}_{i}" for i in range(len(ports))]
        lines += [f"alter V{j} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def complaints(run_dir, word):
    output = Path(run_dir) / "ngspice.out"
    if not output.is_file():
        return []
    return [line.strip() for line in output.read_text().splitlines() if word in line.lower()]


def capacitance_matrix(cell, ports, netlist_text, header, workdir):
    """Mutual capacitance (F) between every pair of ports, by an ac run per driven port."""
    header = Path(header)
    if not header.is_file():
        raise BenchError(f"no corner header at {header}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "capratio.cir"
    deck.write_text(deck_text(cell, ports))
    run_dir = workdir / "capratio"
    names = [f"i_{j}_{i}" for j in range(len(ports)) for i in range(len(ports))]
    files = {"header.spice": header.read_text(), "cell.spice": netlist_text}
    try:
        figures = ngspice.run(deck, run_dir, files, names)
    except ngspice.SimulationError as error:
        first = complaints(run_dir, "error")[:1]
        raise ngspice.SimulationError(f"{error}" + "".join(f" ({line})" for line in first)) from None

    # ngspice drops a malformed element line with only a warning, so any
    # warning fails the run rather than leave a capacitor out of the matrix.
    warnings = complaints(run_dir, "warning")
    if warnings:
        raise ngspice.SimulationError(f"ngspice warned on {cell}: {warnings[0]}")

    # ngspice counts a source's current into its positive node, so the
    # current into a grounded port from a driven neighbour is +j w C.
    matrix = np.array([[figures[f"i_{j}_{i}"] for j in range(len(ports))] for i in range(len(ports))])
    return matrix / (2 * math.pi * FREQUENCY)


class Coupling:
    """Mutual capacitance between named nets."""

    def __init__(self, ports, matrix):
        self.index = {port: i for i, port in enumerate(ports)}
        self.matrix = matrix

    def __call__(self, a, b):
        return self.matrix[self.index[a], self.index[b]]


# ----------------------------------------------------------------------
# Ratio errors
# ----------------------------------------------------------------------

def ratio_figures(arrays, coupling):
    """Worst ratio error (%), the error of every array (%) and every group's unit value (fF)."""
    errors, units = {}, {}
    for array in arrays:
        values = []
        for group in array["groups"]:
            label = f"{group['name']}_{group['side']}"
            capacitance = coupling(group["top"], group["bottom"])
            if not capacitance > 0:
                raise BenchError(f"group {label} has no capacitance between {group['top']} and {group['bottom']}")
            values.append(capacitance / group["units"])
            units[f"unit_fF_{label}"] = values[-1] * 1e15
        errors[f"error_pct_{array['name']}"] = (max(values) / min(values) - 1) * 100
    return {"worst_error_pct": max(errors.values()), **errors, **units}


# ----------------------------------------------------------------------
# Charge equation
# ----------------------------------------------------------------------

def charge_coefficients(section, coupling, side):
    """A_y, A_x, B_x, B_y of A_y y[n] + A_x x[n] = B_x x[n-1] + B_y y[n-1] for one side."""
    summing = (section[("m", side)]["top"], section[("n", side)]["top"])

    def pull(role):
        return sum((1 if other == side else -1) * coupling(net, section[(role, other)]["bottom"])
                   for other in SIDES for net in summing)

    m, n, h = pull("m"), pull("n"), pull("h")
    return {"A_y": m + h, "A_x": n, "B_x": m, "B_y": n + h}


def section_response(coefficients, frequency):
    """H = (B_x z^-1 - A_x) / (A_y - B_y z^-1) at f/fs."""
    delay = np.exp(-2j * math.pi * np.asarray(frequency))
    c = coefficients
    return (c["B_x"] * delay - c["A_x"]) / (c["A_y"] - c["B_y"] * delay)


def allpass(k, frequency):
    delay = np.exp(-2j * math.pi * np.asarray(frequency))
    return (delay - k) / (1 - k * delay)


def fit_allpass(frequency, response):
    """The all-pass k whose phase fits the phase of a response best in least squares."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)

    def residual(k):
        return np.angle(response / allpass(k[0], frequency))

    # Coarse grid first, so the refinement starts in the right valley
    grid = np.linspace(-0.95, 0.95, 39)
    start = grid[np.argmin([np.sum(residual([k]) ** 2) for k in grid])]
    result = least_squares(residual, [start], bounds=(-0.999, 0.999), xtol=1e-15, ftol=1e-15, gtol=1e-15)
    return float(result.x[0])


def k_figures(arrays, coupling):
    """Pole, zero and fitted k of each side and of the differential response; none without a section."""
    array = next((array for array in arrays if "section" in array), None)
    if array is None:
        return {}
    groups = {(group["name"], group["side"]): group for group in array["groups"]}
    section = {(role, side): groups[(name, side)] for role, name in array["section"].items() for side in SIDES}

    figures, responses = {}, []
    for side in SIDES:
        c = charge_coefficients(section, coupling, side)
        if c["A_y"] == 0 or c["B_x"] == 0:
            raise BenchError(f"side {side}: no coupling from the summing node to the Cm bottom plates")
        figures[f"k_pole_{side}"] = c["B_y"] / c["A_y"]
        figures[f"k_zero_{side}"] = c["A_x"] / c["B_x"]
        responses.append(section_response(c, TONES))
        figures[f"k_effective_{side}"] = fit_allpass(TONES, responses[-1])
    figures["k_effective"] = fit_allpass(TONES, (responses[0] + responses[1]) / 2)
    return figures


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def measure(cell, pin_list, netlist, header, workdir):
    """Every figure of the bench, in print order."""
    arrays, nets = read_arrays(pin_list, cell)
    ports, netlist_text = read_netlist(netlist, cell)
    absent = sorted(nets - set(ports))
    if absent:
        raise BenchError(f"nets of the pin list missing from the ports of {cell} in {netlist}: {', '.join(absent)}")

    coupling = Coupling(ports, capacitance_matrix(cell, ports, netlist_text, header, workdir))
    figures = {**ratio_figures(arrays, coupling), **k_figures(arrays, coupling)}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {', '.join(bad)}")
    return figures


def decimals(name):
    """Fixed decimals, so that an exact zero never prints as a stray 1e-14."""
    if name.startswith("k_"):
        return 12
    return 4 if name.startswith("unit_fF") else 6


def from_environment(value, variable, what):
    if value:
        return value
    if os.environ.get(variable):
        return os.environ[variable]
    raise BenchError(f"no {what}: give it as an option or set {variable}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.capratio")
    parser.add_argument("cell")
    parser.add_argument("--pins", help="pin list (default build/pins/CELL.json)")
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.cell,
                          args.pins or Path("build") / "pins" / f"{args.cell}.json",
                          from_environment(args.netlist, "SIGNOFF_NETLIST", "netlist"),
                          from_environment(args.header, "SIGNOFF_HEADER", "corner header"),
                          from_environment(args.workdir, "SIGNOFF_DIR", "run folder"))
    except (BenchError, ngspice.SimulationError, OSError) as error:
        print(f"error: capratio {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{decimals(name)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
