# ----------------------------------------------------------------------
# test_make.py  Design switches, rebuilds and the ratio check under make
# ----------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time

import pytest
from conftest import CASES, DESIGN, ROOT

from sercaplayout import design as designmod

MAKE_TIMEOUT = 600      # s, a cold make -j of the default design takes about 32 s on 8 cores
CELL_RECIPE  = re.compile(r"-m sercaplayout\.cli cell \S+ (\S+) --build")


def run_make(build, *arguments):
    """make -j8 in the checkout with its own build folder."""
    # A make above pytest would hand its job server down through these.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-C", str(ROOT), "-j8", f"BUILD={build}", *arguments],
                          env=env, capture_output=True, text=True, timeout=MAKE_TIMEOUT)


def make(build, *arguments):
    """A make run that must pass; the cells that it built."""
    result = run_make(build, *arguments)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return sorted(CELL_RECIPE.findall(result.stdout))


def spice_width(build, cell):
    text = (build / "spice" / f"{cell}.spice").read_text()
    return re.search(r" w=(\S+)", text).group(1)


def aged(path, seconds):
    """Set a file's modification time that many seconds into the past."""
    stamp = time.time() - seconds
    os.utime(path, (stamp, stamp))


# ----------------------------------------------------------------------
# Another design file, older than the build
# ----------------------------------------------------------------------

def test_design_switch_both_ways(tmp_path):
    design_a, design_b = tmp_path / "switch_a.toml", tmp_path / "switch_b.toml"
    shutil.copy(CASES / "make" / "switch_a.toml", design_a)
    shutil.copy(CASES / "make" / "switch_b.toml", design_b)
    build = tmp_path / "build"

    aged(design_a, 100)
    assert make(build, f"DESIGN={design_a}", "cells") == ["only_a", "shared"]
    assert spice_width(build, "shared") == "1u"

    # b is older than every file that the first run wrote
    aged(design_b, 1000)
    assert make(build, f"DESIGN={design_b}", "cells") == ["only_b", "shared"]
    assert spice_width(build, "shared") == "2u"

    aged(design_a, 2000)
    assert make(build, f"DESIGN={design_a}", "cells") == ["only_a", "shared"]
    assert spice_width(build, "shared") == "1u"
    assert make(build, f"DESIGN={design_a}", "cells") == []


def test_missing_design_fails(tmp_path):
    result = run_make(tmp_path, f"DESIGN={tmp_path}/none.toml", "cells")
    assert result.returncode != 0
    assert "none.toml" in result.stderr


# ----------------------------------------------------------------------
# Two cold builds of the default design
# ----------------------------------------------------------------------

def view_hashes(build):
    hashes = {}
    for folder in ("leaves", "gds", "spice", "pins"):
        for path in sorted((build / folder).iterdir()):
            hashes[f"{folder}/{path.name}"] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def test_rebuild_is_byte_equal(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    make(first, "cells")
    make(second, "cells")
    hashes = view_hashes(first)
    assert any(name.startswith("leaves/") for name in hashes) and any(name.startswith("gds/") for name in hashes)
    assert hashes.keys() == view_hashes(second).keys()
    differ = sorted(name for name, digest in view_hashes(second).items() if hashes[name] != digest)
    assert differ == [], f"views that differ between two cold builds: {differ}"


# ----------------------------------------------------------------------
# Section ratio against the coefficient step's window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("target", ["coefficients", "cells"])
def test_ratio_one_unit_off_stops_make(tmp_path, target):
    result = run_make(tmp_path, f"DESIGN={CASES / 'coefficients' / 'article_cn10.toml'}", target)
    assert result.returncode != 0, result.stdout[-2000:]
    for words in ("[capacitor_array.main] has n/m = cn/cm = 10/14 = 0.714286",
                  "outside the k window 0.641517 to 0.642857", "chose n/m = 9/14 = 0.642857"):
        assert words in result.stderr, result.stderr[-2000:]
    assert not (tmp_path / "coefficients.json").exists()


def test_ratio_18_28_passes_make(tmp_path):
    make(tmp_path, f"DESIGN={CASES / 'coefficients' / 'article_18_28.toml'}", "cells")
    written = json.loads((tmp_path / "coefficients.json").read_text())
    assert (written["n"], written["m"]) == (9, 14)
    assert (written["sections"][0]["n"], written["sections"][0]["m"]) == (18, 28)


def test_arrays_wait_for_the_ratio_check(tmp_path):
    """Every array cell's rule has the coefficient step before it; no other cell waits for it."""
    rules = tmp_path / "design.mk"
    result = subprocess.run([sys.executable, "-m", "sercaplayout.cli", "makefile", str(DESIGN), "--out", str(rules)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    kinds = {entry["name"]: entry["kind"] for entry in designmod.load(DESIGN)["test_cell"]}
    heads = dict(re.findall(r"^\$\(BUILD\)/gds/(\w+)\.gds: (.*)$", rules.read_text(), re.M))
    assert sorted(heads) == sorted(kinds)
    for name, kind in kinds.items():
        waits = heads[name].split("|", 1)[1].split()
        assert ("$(BUILD)/coefficients.json" in waits) == (kind == "capacitor_arrays"), name
