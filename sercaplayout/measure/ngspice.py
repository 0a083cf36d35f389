# ----------------------------------------------------------------------
# measure/ngspice.py  Batch ngspice runs and their printed figures
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sercaplayout import tech

TIMEOUT = 300
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=\s*([-+0-9.eE]+))?\s*$")
FAILURES = ("error", "failed", "aborted", "timestep too small", "singular matrix", "no such vector",
            "not a valid")


class SimulationError(RuntimeError):
    """A run that did not give every figure it should."""


def spiceinit_text():
    osdi = tech.pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by sercaplayout.measure.ngspice for one run folder"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise SimulationError(f"no OSDI model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def corner_text(process):
    models = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"unknown process corner '{process}'")
    return f".lib '{models / 'cornerMOSlv.lib'}' mos_{process}\n"


def parse_figures(text, expected):
    """Figures printed as 'name = value [at= x]'; every expected one, once, finite."""
    lowered = text.lower()
    for word in FAILURES:
        for line in lowered.splitlines():
            if word in line and not line.strip().startswith("*"):
                raise SimulationError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value, at = found.groups()
        if name not in expected:
            continue
        if name in figures:
            raise SimulationError(f"figure {name} printed twice")
        value = float(value)
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite")
        figures[name] = value
        if at is not None:
            figures[name + "_at"] = float(at)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def run(deck, run_dir, files, expected, timeout=TIMEOUT):
    """Run one deck in its own folder with extra files; return its figures."""
    return parse_figures(execute(deck, run_dir, files, timeout), expected)


def execute(deck, run_dir, files, timeout=TIMEOUT):
    """Run one deck in its own folder with extra files; return its output, unread."""
    binary = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(deck, run_dir / Path(deck).name)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    for name, text in files.items():
        (run_dir / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([binary, "-b", Path(deck).name], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck} within {timeout} s") from None
    output = result.stdout + result.stderr
    (run_dir / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {run_dir / 'ngspice.out'}")
    return output
