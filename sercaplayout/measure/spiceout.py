# ----------------------------------------------------------------------
# measure/spiceout.py  Readers of ngspice data files and logs
# ----------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import numpy as np

from sercaplayout.measure import ngspice

UNKNOWN  = "?????????"      # a parameter the device kind lacks
MARKER   = re.compile(r"^---- show(?:\s+(\S+))?\s*(.*)$")
KIND     = re.compile(r"^ \S[^:]*: ")
LOG_NAME = "run.log"


class MeasureError(ValueError):
    """An input from which a figure cannot be measured."""


# ----------------------------------------------------------------------
# Run folder and figures
# ----------------------------------------------------------------------

def run_folder(value=None):
    """The given folder, else $SIGNOFF_DIR; an existing folder either way."""
    folder = value or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{what} {path} cannot be read: {error}") from None


def read_log(log=None):
    """Text of --log, else of run.log in the run folder."""
    return read_text(log or run_folder() / LOG_NAME, "run log")


# ngspice tries gmin and source stepping before its transient fallback and
# warns at each step that fails; a run whose fallback fails too prints an
# error, which still fails the run.
STEPPING = re.compile(r"^\s*warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed\s*$",
                      re.IGNORECASE | re.MULTILINE)


def read_figures(text, names):
    """Figures printed by a deck as 'name = value', each once and finite."""
    try:
        return ngspice.parse_figures(STEPPING.sub("", text), names)
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Vector names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    # Header
    lines = read_text(path, "wrdata file").splitlines()
    names = lines[0].split() if lines else []
    if not names:
        raise MeasureError(f"{path}: no header line of vector names")
    if names[0] != "time":
        raise MeasureError(f"{path}: first vector is {names[0]}, expected time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector is named twice in {' '.join(names)}")

    # Rows
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value in '{line.strip()}'")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # Time order
    data = np.array(rows)
    later = np.diff(data[:, 0]) > 0
    if not later.all():
        raise MeasureError(f"{path}:{numbers[int(np.argmin(later)) + 1]}: time does not increase")
    return names, data


def column(names, data, name, path):
    if name not in names:
        raise MeasureError(f"{path}: no vector {name} among {' '.join(names)}")
    return data[:, names.index(name)]


# ----------------------------------------------------------------------
# show tables
# ----------------------------------------------------------------------

def instance_path(device):
    """x1.xlb0 of n.x1.xlb0.nsg13_lv_pm; a name cut before its .n segment stays as printed less n."""
    name = device[2:] if device.startswith("n.") else device
    cut = name.rfind(".n")
    return name[:cut] if cut > 0 else name


def _value(field, where):
    if field == UNKNOWN:
        return None
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{where}: '{field}' is neither a number nor {UNKNOWN}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {field} is not finite")
    return value


def _block(lines, start, where):
    """One block of a show table from its kind line; its devices and the line after it."""
    kind = lines[start].strip()
    index = start + 1
    fields = lines[index].split() if index < len(lines) else []
    if fields[:1] != ["device"] or len(fields) < 2:
        raise MeasureError(f"{where}: block '{kind}' has no device line")
    names = fields[1:]
    index += 1
    if index < len(lines) and lines[index].split()[:1] == ["model"]:
        if len(lines[index].split()) != len(names) + 1:
            raise MeasureError(f"{where}: block '{kind}' has {len(names)} devices but a model line "
                               f"of another length")
        index += 1

    rows = []
    while index < len(lines) and lines[index].strip():
        fields = lines[index].split()
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{where}: '{lines[index].strip()}' in block '{kind}' has "
                               f"{len(fields) - 1} values for {len(names)} devices")
        rows.append((fields[0], [_value(field, f"{where}, {fields[0]} of '{kind}'") for field in fields[1:]]))
        index += 1
    if not rows:
        raise MeasureError(f"{where}: block '{kind}' has no parameter lines")
    return names, rows, index


def read_show(text, where="show output"):
    """{instance path: {parameter: value}} from the show tables at the start of a text."""
    lines = text.splitlines()
    devices, parameters = {}, None
    index = 0
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue
        if not KIND.match(line):
            break
        names, rows, index = _block(lines, index, where)

        # Every block of one show lists the same parameters; a short block is a cut log.
        listed = [parameter for parameter, _ in rows]
        if len(set(listed)) != len(listed):
            raise MeasureError(f"{where}: a parameter is listed twice in '{line.strip()}'")
        if parameters is None:
            parameters = listed
        elif listed != parameters:
            raise MeasureError(f"{where}: block '{line.strip()}' lists {' '.join(listed)}, "
                               f"expected {' '.join(parameters)}")

        for column_index, device in enumerate(names):
            values = {parameter: values[column_index] for parameter, values in rows
                      if values[column_index] is not None}
            if not values:
                continue
            path = instance_path(device)

            # ngspice cuts device names at 21 characters, so two long paths can print alike.
            if path in devices:
                raise MeasureError(f"{where}: device {device} printed twice; its instance path is "
                                   f"too long for the 21 characters ngspice prints")
            devices[path] = values
    return devices


def read_show_sections(text):
    """{label: {instance path: {parameter: value}}} of every '---- show LABEL' section of a log."""
    lines = text.splitlines()
    starts = []
    for number, line in enumerate(lines):
        found = MARKER.match(line)
        if not found:
            continue
        label, rest = found.groups()
        if not label or rest:
            raise MeasureError(f"log line {number + 1}: marker '{line.strip()}' is not '---- show LABEL'")
        if label in (seen for seen, _ in starts):
            raise MeasureError(f"log line {number + 1}: show section {label} appears twice")
        starts.append((label, number))

    sections = {}
    for position, (label, number) in enumerate(starts):
        end = starts[position + 1][1] if position + 1 < len(starts) else len(lines)
        devices = read_show("\n".join(lines[number + 1:end]), f"show section {label}")
        if not devices:
            raise MeasureError(f"show section {label} holds no device with the asked parameters")
        sections[label] = devices
    return sections


def parameter(devices, device, name, where):
    """One parameter of one device of a show section."""
    if device not in devices:
        raise MeasureError(f"{where}: no device {device} (ngspice prints at most 19 characters of a path)")
    if name not in devices[device]:
        raise MeasureError(f"{where}: device {device} has no {name}")
    return devices[device][name]
