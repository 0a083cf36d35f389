# ----------------------------------------------------------------------
# test_ota.py  OTA operating point by hand, and runs that must finish
# ----------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from conftest import BUILD, CASES, ROOT, built

from sercaplayout import tech
from sercaplayout.measure import ngspice, register, spiceout

DECK = CASES / "ota" / "ota_op.sp"
GAIN_AGREEMENT_DB = 3.0     # a factor of 2 in gain is 6 dB
SUPPLY_AGREEMENT  = 0.01


def corner_include(process, cap):
    models = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    return (ngspice.corner_text(process) +
            f".lib '{models / 'cornerCAP.lib'}' cap_{cap}\n"
            f".lib '{models / 'cornerRES.lib'}' res_typ\n")


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    folder = tmp_path_factory.mktemp("ota_op")
    files = {"corner.inc": corner_include("ss", "wcs"), "dut.spice": netlist}
    figures = ngspice.run(DECK, folder, files, ["supply", "gain_db"])
    log = (folder / "ngspice.out").read_text()
    devices = spiceout.read_show_sections(log)["op"]
    return figures, devices, netlist


def vdd_devices(netlist):
    """Instance paths, as ngspice shows them, of devices with a drain or source on VDD, at any depth."""
    blocks = dict(re.findall(r"^\.subckt (\S+) [^\n]*\n(.*?)^\.ends", netlist, re.S | re.M))

    def inside(block, prefix):
        paths = []
        for line in blocks[block].splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            model = [f for f in fields[1:] if "=" not in f][-1]
            path = f"{prefix}.{fields[0].lower()}"
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if "VDD" in (fields[1], fields[3]):
                    paths.append(path)
            elif model in blocks:
                paths += inside(model, path)
        return paths

    return inside("ota", "xdut")


def test_supply_is_the_sum_of_device_currents(operating_point):
    figures, devices, netlist = operating_point
    paths = vdd_devices(netlist)
    assert "xdut.xmsw_a" in paths and len(paths) > 20
    total = sum(abs(devices[path]["ids"]) for path in paths)
    assert figures["supply"] == pytest.approx(total, rel=SUPPLY_AGREEMENT)


def test_gain_against_gm_times_output_resistance(operating_point):
    """Regulated cascodes: gm r_o (1 + A_booster) over the source's resistance, on each side."""
    figures, devices, _ = operating_point

    def gm(name):
        return devices[f"xdut.{name}"]["gm"]

    def gds(name):
        return devices[f"xdut.{name}"]["gds"]

    boost_a = gm("xmba_p") / (gds("xmba_p") + gds("xmla_p"))
    boost_b = gm("xmbb_p") / (gds("xmbb_p") + gds("xmlb_p"))
    down = gm("xmcn_p") / gds("xmcn_p") * (1 + boost_a) / (gds("xmsk_p") + gds("xmin_n"))
    up = gm("xmcp_p") / gds("xmcp_p") * (1 + boost_b) / gds("xmsr_p")
    hand = gm("xmin_n") * down * up / (down + up)
    assert abs(20 * math.log10(hand) - figures["gain_db"]) < GAIN_AGREEMENT_DB


# ----------------------------------------------------------------------
# pd asserted at a period boundary
# ----------------------------------------------------------------------

def test_pd_at_a_period_boundary_runs_through(tmp_path):
    """The run that the review saw abort at ss finishes, and pd_b and the register follow pd."""
    files = {"corner.inc": corner_include("ss", "wcs"),
             "dut.spice": built(BUILD / "spice" / "allpass_section.spice").read_text()}
    output = ngspice.execute(CASES / "startup_abort" / "pd_at_period_boundary.sp", tmp_path, files)

    # The operating point with pd asserted needs source stepping; that warning alone is no failure.
    spiceout.read_figures(output, [])
    names, data = spiceout.read_wrdata(tmp_path / "pd_boundary.txt")
    time = data[:, 0] * 1e6
    pd_b, q2 = (spiceout.column(names, data, name, "record") for name in ("v(xdut.xota.pd_b)", "v(xdut.xota.q2)"))
    assert time[-1] == pytest.approx(9.0)
    assert np.interp(6.99, time, q2) > 1.1 and np.interp(6.99, time, pd_b) > 1.1
    assert (q2[time > 7.1] < 0.1).all() and (pd_b[time > 7.1] < 0.1).all()


# ----------------------------------------------------------------------
# Register stimulus of the skew review
# ----------------------------------------------------------------------

REVIEW_SKEWS    = (-1.0, 0.0, 1.0)
REVIEW_RELEASES = tuple(register.Release(0.01 + index / 16, REVIEW_SKEWS[index % 3]) for index in range(16))
REVIEW_SEGMENT  = 5
REVIEW_RUNS     = (("tt", 27.0, "5n"), ("tt", -40.0, "5n"), ("tt", 27.0, "1n"), ("tt", -40.0, "1n"))


def review_header():
    models = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib '{models / name}' {section}" for name, section in
             (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
              ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt"))]
    return "\n".join(lines + [".temp 27", ".param vdd=1.2"]) + "\n"


def review_run(folder, process, temperature, step):
    deck = CASES / "register_stops" / "review.sp"
    files = {deck.name: register.deck_text(deck.read_text(), step, REVIEW_RELEASES, REVIEW_SEGMENT),
             "header.spice": register.corner_header(review_header(), process, temperature),
             "cells.spice": built(BUILD / "spice" / "ota.spice").read_text(),
             "stimulus.spice": register.stimulus_text(REVIEW_RELEASES, REVIEW_SEGMENT),
             "register_dut.inc": (ROOT / register.DUT).read_text()}
    run_dir = folder / f"{register.label(process, temperature)}_{step}"
    spiceout.read_figures(ngspice.execute(deck, run_dir, files, timeout=900), [])
    return register.measure_record(run_dir / register.RECORD, len(REVIEW_RELEASES))


def test_review_stimulus_matches_the_stops():
    """The two stops of the review fall in the tenth segment, whose complements are 1 ns early."""
    instants = register.release_instants(REVIEW_RELEASES, REVIEW_SEGMENT)
    assert instants[9] == pytest.approx(46.5725) and REVIEW_RELEASES[9].skew_ns == -1.0
    assert 9 * REVIEW_SEGMENT <= 47.509 < 10 * REVIEW_SEGMENT


def test_review_register_stimulus_runs_through(tmp_path):
    """Both stops of the review finish at a 5 and a 1 ns step, with every release at its edge."""
    with ThreadPoolExecutor(max_workers=len(REVIEW_RUNS)) as pool:
        runs = list(pool.map(lambda run: review_run(tmp_path, *run), REVIEW_RUNS))
    for (process, temperature, step), results in zip(REVIEW_RUNS, runs):
        assert [result["failed"] for result in results] == [False] * len(REVIEW_RELEASES), (temperature, step)


# ----------------------------------------------------------------------
# Register bench with every complement 4 ns late
# ----------------------------------------------------------------------

SKEW_STOP_MISS = pytest.mark.xfail(strict=True, reason="listed miss: with every complement 4 ns late the register "
                                   "bench stops at ff and -40 C at the assertion of pd at 8.3003 us (1 ns step) "
                                   "on ck1_b (doc/ota.rst section 3.10, signoff/pending)")


@SKEW_STOP_MISS
def test_register_bench_runs_through_with_complements_4_ns_late(tmp_path, monkeypatch):
    """The register bench's releases with a skew of +4 ns run through at ff and -40 C at a 1 ns step."""
    monkeypatch.chdir(ROOT)     # the bench's deck and circuit are named from the project's root, as signoff runs it
    releases = register.skewed(4.0)
    results = register.run_corner(tmp_path, register.DECK, review_header(),
                                  built(BUILD / "spice" / "ota.spice").read_text(), "ff", -40.0, "1n", releases)
    assert [result["failed"] for result in results] == [False] * len(releases)
