# ----------------------------------------------------------------------
# leaves/__init__.py  Kit PCell leaves: naming, checks, KLayout runs
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from sercaplayout import tech

PCELL_SCRIPT  = Path(__file__).with_name("pcell.py")
PLATES_SCRIPT = Path(__file__).with_name("plates.py")

# parameter order of each device, as it appears in the cell name
DEVICES = {
    "nmos": ("w", "l", "ng"),
    "pmos": ("w", "l", "ng"),
    "cmim": ("w", "l"),
    "rppd": ("w", "l", "b"),
}

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd"}

CMIM_MIN_SIDE = 5.0     # well above the 2.3 um units that break DRC
CMIM_MAX_AREA = 5625.0  # Mim.g
RPPD_MIN_W    = 0.5     # Rppd.a
RPPD_MIN_L    = 0.5     # Rppd.e


class LeafError(ValueError):
    """A leaf that the kit's PCells would draw wrongly, or cannot draw."""


# ----------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------

def _number(value):
    text = f"{value:.4f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "u")


def _parse_number(text):
    if not re.fullmatch(r"\d+u\d+", text):
        raise LeafError(f"malformed size '{text}' in leaf name (expected for example 0u13)")
    return float(text.replace("u", "."))


@dataclass(frozen=True)
class Leaf:
    device: str
    params: tuple   # values in the order of DEVICES[device]

    @property
    def name(self):
        parts = [self.device]
        for key, value in zip(DEVICES[self.device], self.params):
            parts.append(f"{key}{value}" if key in ("ng", "b") else f"{key}{_number(value)}")
        return "_".join(parts)

    @property
    def model(self):
        return MODELS[self.device]

    def param(self, key):
        return self.params[DEVICES[self.device].index(key)]

    @property
    def finger_w(self):
        return self.param("w") / self.param("ng")


def mos(device, w, l, ng=1):
    return make(device, w=w, l=l, ng=ng)


def make(device, **values):
    """Build a leaf from keyword values and refuse what the PCells draw wrongly."""
    if device not in DEVICES:
        raise LeafError(f"unknown device '{device}'; known devices: {', '.join(DEVICES)}")
    keys = DEVICES[device]
    missing = [k for k in keys if k not in values]
    extra = [k for k in values if k not in keys]
    if missing or extra:
        raise LeafError(f"{device} takes {', '.join(keys)}; missing {missing}, unknown {extra}")
    params = []
    for key in keys:
        value = values[key]
        if key in ("ng", "b"):
            if isinstance(value, bool) or int(value) != value:
                raise LeafError(f"{device}: {key} must be a whole number, got {value}")
            params.append(int(value))
        else:
            params.append(round(float(value), 4))
    leaf = Leaf(device, tuple(params))
    check(leaf)
    return leaf


def parse(name):
    """Leaf from its cell name, such as nmos_w2u0_l0u13_ng2."""
    parts = name.split("_")
    device = parts[0]
    if device not in DEVICES:
        raise LeafError(f"unknown device '{device}' in leaf name '{name}'")
    keys = DEVICES[device]
    if len(parts) != len(keys) + 1:
        raise LeafError(f"leaf name '{name}' must hold {', '.join(keys)}")
    values = {}
    for key, part in zip(keys, parts[1:]):
        if not part.startswith(key):
            raise LeafError(f"leaf name '{name}': expected '{key}' where '{part}' stands")
        text = part[len(key):]
        if key in ("ng", "b"):
            if not text.isdigit():
                raise LeafError(f"leaf name '{name}': {key} must be a whole number")
            values[key] = int(text)
        else:
            values[key] = _parse_number(text)
    leaf = make(device, **values)
    if leaf.name != name:
        raise LeafError(f"leaf name '{name}' is not canonical; write '{leaf.name}'")
    return leaf


# ----------------------------------------------------------------------
# Checks before KLayout starts
# ----------------------------------------------------------------------

def _on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check(leaf):
    device = leaf.device
    if device in ("nmos", "pmos"):
        w, l, ng = leaf.params
        if ng < 1:
            raise LeafError(f"{leaf.name}: ng must be at least 1")
        if l < tech.MOS_MIN_L - 1e-9:
            raise LeafError(f"{leaf.name}: l = {l} um is below the {tech.MOS_MIN_L} um minimum")
        if not _on_step(l, tech.GRID):
            raise LeafError(f"{leaf.name}: l = {l} um is off the 5 nm grid")
        finger = w / ng
        if finger < tech.MOS_MIN_FINGER_W - 1e-9:
            raise LeafError(f"{leaf.name}: finger width {finger:.4f} um is under "
                            f"{tech.MOS_MIN_FINGER_W} um, where the PCell draws no contacts")
        if not _on_step(finger, tech.MOS_FINGER_STEP):
            raise LeafError(f"{leaf.name}: finger width {finger:.4f} um is not a multiple of 10 nm; "
                            "the PCell would draw no contacts and LVS would fail")
    elif device == "cmim":
        w, l = leaf.params
        if min(w, l) < CMIM_MIN_SIDE - 1e-9:
            raise LeafError(f"{leaf.name}: cmim side under {CMIM_MIN_SIDE} um breaks DRC")
        if w * l > CMIM_MAX_AREA + 1e-9:
            raise LeafError(f"{leaf.name}: cmim area {w * l:.0f} um2 exceeds Mim.g ({CMIM_MAX_AREA:.0f} um2)")
        if not (_on_step(w, tech.GRID) and _on_step(l, tech.GRID)):
            raise LeafError(f"{leaf.name}: cmim sides must lie on the 5 nm grid")
    elif device == "rppd":
        w, l, b = leaf.params
        if b != 0:
            raise LeafError(f"{leaf.name}: rppd must be one straight body (b = 0); the model's l "
                            "is one segment while extraction reports the total length")
        if w < RPPD_MIN_W - 1e-9 or l < RPPD_MIN_L - 1e-9:
            raise LeafError(f"{leaf.name}: rppd needs w >= {RPPD_MIN_W} um and l >= {RPPD_MIN_L} um")
        if not (_on_step(w, tech.GRID) and _on_step(l, tech.GRID)):
            raise LeafError(f"{leaf.name}: rppd sizes must lie on the 5 nm grid")
    return leaf


# ----------------------------------------------------------------------
# KLayout run
# ----------------------------------------------------------------------

def pcell_values(leaf):
    """Parameters as the PCell wants them: strings with units."""
    values = {}
    for key, value in zip(DEVICES[leaf.device], leaf.params):
        values[key] = str(value) if key in ("ng", "b") else f"{value:g}u"
    return values


def _klayout(klayout):
    klayout = klayout or os.environ.get("KLAYOUT", "klayout")
    binary = shutil.which(klayout)
    if binary is None:
        raise SystemExit(f"error: KLayout ('{klayout}') is not on PATH; it draws the kit's PCells")
    return binary


def _run_pcells(command, what, timeout):
    """One KLayout batch run against the kit's PCell library."""
    # The kit's PCell library writes preprocessed modules as fixed names in
    # the temporary folder, so parallel KLayout runs each get their own.
    scratch = tempfile.mkdtemp(prefix="klayout_")
    env = dict(os.environ, KLAYOUT_PATH=str(tech.pdk_root() / "libs.tech" / "klayout"), TMPDIR=scratch)
    env.setdefault("HOME", scratch)
    try:
        return subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"error: KLayout did not finish {what} within {timeout} s") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def build(leaf, out_path, klayout=None):
    """Draw one leaf into out_path; nothing is written when anything fails."""
    binary = _klayout(klayout)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=f".{leaf.name}.", suffix=".gds", dir=out_path.parent)
    os.close(handle)
    command = [binary, "-zz", "-r", str(PCELL_SCRIPT),
               "-rd", f"device={leaf.device}", "-rd", f"cell={leaf.name}", "-rd", f"out={partial}"]
    for key, value in pcell_values(leaf).items():
        command += ["-rd", f"{key}={value}"]
    try:
        result = _run_pcells(command, leaf.name, 300)
        if result.returncode != 0 or "LEAF OK" not in result.stdout:
            raise SystemExit(f"error: KLayout failed on {leaf.name}:\n{result.stdout}{result.stderr}")
        os.replace(partial, out_path)
    finally:
        if os.path.exists(partial):
            os.unlink(partial)
    return out_path


def cmim_plates(first, last, step, klayout=None):
    """TopMetal1 plate of the kit's cmim for square sides first..last (nm, every step nm).

    Returns {side in um: (x0, y0, x1, y1)} in um from the MIM's lower left
    corner, all sides drawn in one KLayout run.
    """
    command = [_klayout(klayout), "-zz", "-r", str(PLATES_SCRIPT),
               "-rd", f"first={first}", "-rd", f"last={last}", "-rd", f"step={step}"]
    result = _run_pcells(command, "the cmim sides", 600)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "PLATES OK" not in lines or "PLATES DBU 0.001" not in lines:
        raise SystemExit(f"error: KLayout failed to draw the cmim sides:\n{result.stdout}{result.stderr}")

    plates = {}
    for line in lines:
        if line.startswith("PLATES "):
            continue
        fields = line.split()
        if len(fields) != 10 or fields[0] != "PLATE" or not all(re.fullmatch(r"-?\d+", f) for f in fields[1:]):
            raise SystemExit(f"error: unparsed line from the cmim run: {line!r}")
        side, x0, y0, x1, y1, mx0, my0, mx1, my1 = (int(f) for f in fields[1:])
        if (mx0, my0, mx1, my1) != (0, 0, side, side):
            raise SystemExit(f"error: the cmim of side {side} nm has MIM at {mx0} {my0} {mx1} {my1}")
        plates[side / 1000] = (x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)
    expected = [side / 1000 for side in range(first, last + 1, step)]
    if sorted(plates) != expected:
        raise SystemExit(f"error: the cmim run reported {len(plates)} sides of the {len(expected)} asked for")
    return plates


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python -m sercaplayout.leaves LEAF_NAME OUT.gds")
    try:
        leaf = parse(argv[0])
    except LeafError as error:
        raise SystemExit(f"error: {error}")
    build(leaf, argv[1])


if __name__ == "__main__":
    main()
