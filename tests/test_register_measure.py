# ----------------------------------------------------------------------
# test_register_measure.py  Register and pd sweep benches: records, corners
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest
from conftest import ROOT, assert_refused, finish, start_module

from sercaplayout.measure import pdsweep, register
from sercaplayout.measure.spiceout import MeasureError

MODULE = "sercaplayout.measure.register"
VDD    = 1.2
GRID   = 0.01      # us, besides every breakpoint
EDGE   = 0.001     # us
LATE   = 0.010     # us, q2 rises this long after its phi2 edge

# Release instant and the phi2 edge at which q2 must rise, counted by hand from the phase timing
# (the second phi2 edge after the first rising edge of phi1 that follows the release):
# phi1 crosses half VDD at 0.0105 and 0.4895 us of each period, phi2 rises through it at 0.5105 us,
# pd crosses it 0.5 ns after the release starts, and segments are four periods long.
HAND = ((1.0005, 2.5105, 2), (5.0055, 6.5105, 2), (9.2505, 11.5105, 3), (13.4705, 15.5105, 3),
        (17.4955, 19.5105, 3), (21.5005, 23.5105, 3), (25.7505, 27.5105, 2), (29.9955, 31.5105, 2),
        (33.0125, 35.5105, 3), (37.0125, 39.5105, 3), (41.2505, 43.5105, 3), (45.2505, 47.5105, 3),
        (49.4885, 51.5105, 3), (53.4885, 55.5105, 3), (57.5000, 59.5105, 3), (61.5000, 63.5105, 3),
        (65.5125, 67.5105, 2), (69.5125, 71.5105, 2), (73.7505, 75.5105, 2), (77.7505, 79.5105, 2),
        (81.9885, 83.5105, 2), (85.9885, 87.5105, 2), (90.0000, 91.5105, 2), (94.0000, 95.5105, 2))

# Decoded sequence of a release whose q2 is due at E, in us: halt rises with m1 at the phi1 edge
# before the nulling, the hold opens with q1 a period before E, aux opens the storage switches at
# the fall of that phi2 and the hold closes with m2 at the next phi1 edge, just before halt falls.
HALT_RISE  = -1.5 + 0.012
HOLD_OPEN  = -1.0 + LATE + 0.020
AUX_OPEN   = -1.0 + 0.479 + 0.005
HOLD_CLOSE = -0.5 + 0.015
HALT_FALL  = -0.5 + 0.020

# by hand from the offsets above, in ns
AUX_TO_HOLD     = 31.0
HALT_LEAD       = 518.0
HALT_LAG        = 36.0
HALT_AFTER_HOLD = 5.0

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def levels(points):
    times = np.array([time for time, _ in points])
    values = np.array([VDD if level == "{vdd}" else 0.0 for _, level in points])
    return times, values


def source(points, time):
    times, values = levels(points)
    return np.interp(time, times, values)


def q2_wave(time, rises, falls):
    """Low, then high from each rise to the fall that follows it."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave = np.maximum(wave, np.interp(time, [rise, rise + EDGE, fall, fall + EDGE], [0, VDD, VDD, 0],
                                          left=0, right=0))
    return wave


def assertions():
    """Instants at which pd rises after each release, and the record's end."""
    return [(index * register.SEGMENT + register.ASSERT_AT) for index in range(1, len(register.RELEASES))] + \
        [register.end_us() + 0.5]


def pulses(time, edges, start_high):
    """A wave that toggles at every edge of the list, each edge 1 ns long."""
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for edge in sorted(edges):
        points += [(edge, VDD if level else 0.0), (edge + EDGE, 0.0 if level else VDD)]
        level = not level
    times, values = zip(*points)
    return np.interp(time, times, values)


def sequence_edges(rises, moved):
    """Edges of hold, halt and aux for every release whose q2 rises; moved holds {(index, name): instant}."""
    edges = {"hold": [], "halt": [], "aux": []}
    releases = [release for release, _, _ in HAND]
    for index, ((release, due, _), rise, asserted) in enumerate(zip(HAND, rises, assertions())):
        def at(name, offset):
            return moved.get((index, name), due + offset)
        edges["halt"].append(release + EDGE)
        if rise is None:
            edges["halt"].append(asserted)
            continue
        for name, offset in (("halt_rise", HALT_RISE), ("halt_fall", HALT_FALL)):
            if at(name, offset) is not None:
                edges["halt"].append(at(name, offset))
        edges["halt"].append(asserted)
        for name, offset in (("hold_open", HOLD_OPEN), ("hold_close", HOLD_CLOSE)):
            if at(name, offset) is not None:
                edges["hold"].append(at(name, offset))
        edges["hold"] += [rise, asserted]
        if at("aux_open", AUX_OPEN) is not None:
            edges["aux"] += [at("aux_open", AUX_OPEN), asserted]
    assert len(releases) == len(register.RELEASES)
    return {name: [edge for edge in found if edge < register.end_us()] for name, found in edges.items()}


def write_record(path, rises=None, falls=None, end=None, names=register.VECTORS + register.SEQUENCE, spoil=None,
                 moved=None):
    end = end or register.end_us()
    rises = [edge + LATE for _, edge, _ in HAND] if rises is None else rises
    falls = assertions() if falls is None else falls
    edges = sequence_edges(rises, moved or {})
    breaks = [time for points in (register.pd_points(), register.phase_points(register.PHI1, False),
                                  register.phase_points(register.PHI2, False)) for time, _ in points]
    breaks += [edge + shift for edge in [*rises, *falls, *sum(edges.values(), [])] if edge is not None
               for shift in (0, EDGE)]
    time = np.unique(np.round(np.concatenate([np.arange(round(end / GRID) + 1) * GRID, breaks]), 7))
    time = time[time <= end]
    vectors = {"v(pd)": source(register.pd_points(), time),
               "v(phi1)": source(register.phase_points(register.PHI1, False), time),
               "v(phi2)": source(register.phase_points(register.PHI2, False), time),
               "v(q2)": q2_wave(time, [rise for rise in rises if rise is not None],
                                [fall for rise, fall in zip(rises, falls) if rise is not None]),
               "v(hold)": pulses(time, edges["hold"], True),
               "v(halt)": pulses(time, edges["halt"], True),
               "v(aux)": pulses(time, edges["aux"], True)}
    if spoil:
        spoil(time, vectors)
    columns = [time * 1e-6] + [vectors[name] for name in names]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(("time",) + tuple(names))] + rows) + "\n")
    return path


@pytest.fixture(scope="module")
def on_time(tmp_path_factory):
    return register.measure_record(write_record(tmp_path_factory.mktemp("register") / "register.txt"))


def with_rise(tmp_path, index, rise, falls=None):
    rises = [edge + LATE for _, edge, _ in HAND]
    rises[index] = rise
    return register.measure_record(write_record(tmp_path / "register.txt", rises, falls))


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

def test_stimulus_breakpoints_increase():
    for points in (register.pd_points(), register.phase_points(register.PHI1, False),
                   register.phase_points(register.PHI2, True)):
        times, _ = levels(points)
        assert (np.diff(times) > 0).all()
        assert times[-1] <= register.end_us()


def test_skew_of_each_segment():
    plain, _ = levels(register.phase_points(register.PHI1, False))
    skewed, _ = levels(register.phase_points(register.PHI1, True))
    edges = 4 * register.SEGMENT
    for index, release in enumerate(register.RELEASES):
        shift = skewed[1 + index * edges:1 + (index + 1) * edges] - plain[1 + index * edges:1 + (index + 1) * edges]
        assert np.allclose(shift, release.skew_ns * 1e-3, atol=1e-9)
    assert {release.skew_ns for release in register.RELEASES} == {-1.0, -0.5, 0.0, 0.5, 1.0}


def test_releases_inside_each_phase_with_both_skews():
    """Inside phi1 and phi2, near each edge and in both gaps, with the complements 1 ns late and early."""
    for fraction in (0.012, 0.25, 0.488, 0.4995, 0.512, 0.75, 0.988, 0.9995):
        assert {release.skew_ns for release in register.RELEASES if release.fraction == fraction} >= {-1.0, 1.0}
    assert len(register.RELEASES) >= 16


def test_skewed_releases_keep_their_instants():
    moved = register.skewed(-3.5)
    assert [release.fraction for release in moved] == [release.fraction for release in register.RELEASES]
    assert {release.skew_ns for release in moved} == {-3.5}


def test_stimulus_names_every_source():
    text = register.stimulus_text()
    for name, node in (("Vp1", "phi1"), ("Vp1b", "phi1_b"), ("Vp2", "phi2"), ("Vp2b", "phi2_b"), ("Vpd", "pd")):
        assert re.search(rf"^{name} {node} 0 pwl\(", text, re.M), name


# ----------------------------------------------------------------------
# Releases
# ----------------------------------------------------------------------

def test_releases_against_hand_count(on_time):
    assert len(on_time) == len(HAND)
    for result, (release, _, delay) in zip(on_time, HAND):
        assert result["release_us"] == pytest.approx(release, abs=1e-4)
        assert result["expected"] == delay
        assert result["delay"] == delay
        assert not result["failed"]


def test_rise_one_period_late_fails(tmp_path):
    results = with_rise(tmp_path, 0, HAND[0][1] + 1 + LATE)
    assert results[0]["failed"] and results[0]["delay"] == 3 and results[0]["expected"] == 2
    assert not any(result["failed"] for result in results[1:])


@pytest.mark.parametrize("late", [0, 1])
def test_late_release_found_in_either_order(tmp_path, late):
    """Of the first two releases, the one whose q2 comes a period late is named, whichever it is."""
    rises = [edge + LATE for _, edge, _ in HAND]
    rises[late] += 1.0
    results = register.measure_record(write_record(tmp_path / "register.txt", rises))
    assert [result["failed"] for result in results[:2]] == [index == late for index in range(2)]
    assert [result["delay"] for result in results[:2]] == [3 if index == late else 2 for index in range(2)]
    figures, lines = register.summarise({"tt_27C": results})
    assert figures["failed_releases"] == 1
    assert lines[1].count("FAILED") == 1 and f"{results[late]['release_us']:.3f}:3(2) FAILED" in lines[1]


def test_rise_that_never_comes_fails(tmp_path):
    results = with_rise(tmp_path, 4, None)
    assert results[4]["failed"] and results[4]["delay"] is None
    assert sum(result["failed"] for result in results) == 1


@pytest.mark.parametrize("offset, failed", [(-register.EARLY_US - 0.001, True), (-register.EARLY_US + 0.0005, False),
                                            (register.RISE_WINDOW - 0.002, False),
                                            (register.RISE_WINDOW + 0.002, True)])
def test_rise_window_edges(tmp_path, offset, failed):
    results = with_rise(tmp_path, 2, HAND[2][1] + offset)
    assert results[2]["failed"] is failed
    assert results[2]["delay"] == HAND[2][2] - (1 if offset < -register.EARLY_US else 0)


def test_rise_led_by_the_complement_counted_at_its_edge(tmp_path):
    """q2 crossing half VDD 62 ps before phi2 does, as it did at ff and 85 C when phi2_b led by 0.5 ns."""
    results = with_rise(tmp_path, 5, HAND[5][1] - EDGE / 2 - 62e-6)
    assert results[5]["rise_us"] < HAND[5][1]
    assert not results[5]["failed"] and results[5]["delay"] == 3


def test_q2_falling_before_the_next_assertion_fails(tmp_path):
    falls = assertions()
    falls[3] = HAND[3][1] + 0.5
    results = register.measure_record(write_record(tmp_path / "register.txt", falls=falls))
    assert results[3]["failed"]
    assert sum(result["failed"] for result in results) == 1


def test_q2_left_high_through_power_down_fails(tmp_path):
    falls = assertions()
    falls[5] = falls[6]
    rises = [edge + LATE for _, edge, _ in HAND]
    rises[6] = None
    results = register.measure_record(write_record(tmp_path / "register.txt", rises, falls))
    assert results[6]["failed"]
    assert not results[5]["failed"]


# ----------------------------------------------------------------------
# Decoded sequence
# ----------------------------------------------------------------------

def with_moved(tmp_path, moved):
    return register.measure_record(write_record(tmp_path / "register.txt", moved=moved))


def test_sequence_against_hand_count(on_time):
    for result in on_time:
        order = result["sequence"]
        assert order["aux_to_hold_ns"] == pytest.approx(AUX_TO_HOLD, abs=0.01)
        assert order["halt_lead_ns"] == pytest.approx(HALT_LEAD, abs=0.01)
        assert order["halt_lag_ns"] == pytest.approx(HALT_LAG, abs=0.01)
        assert order["halt_after_hold_ns"] == pytest.approx(HALT_AFTER_HOLD, abs=0.01)
    figures, lines = register.summarise({"tt_27C": on_time})
    assert figures["aux_to_hold_ns_min"] == pytest.approx(AUX_TO_HOLD, abs=0.01)
    assert figures["halt_uncovered"] == 0


def test_aux_opening_after_the_hold_closes_is_negative(tmp_path):
    due = HAND[5][1]
    results = with_moved(tmp_path, {(5, "aux_open"): due + HOLD_CLOSE + 0.002})
    assert results[5]["sequence"]["aux_to_hold_ns"] == pytest.approx(-2.0, abs=0.01)
    figures, lines = register.summarise({"ss_m40C": results})
    assert figures["aux_to_hold_ns_min"] == pytest.approx(-2.0, abs=0.01)
    assert any(line.split()[:1] == ["aux_to_hold_ns"] and line.split()[2:4] == ["ss_m40C", "21.501"]
               for line in lines)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_sequence_time_in_both_orders(tmp_path, order):
    """Of two runs whose least aux-to-hold times differ, the least is taken and its run named, in either order."""
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    runs = {"a": with_moved(tmp_path / "a", {(1, "aux_open"): HAND[1][1] + HOLD_CLOSE - 0.011}),
            "b": with_moved(tmp_path / "b", {(7, "aux_open"): HAND[7][1] + HOLD_CLOSE - 0.004})}
    figures, lines = register.summarise({name: runs[name] for name in order})
    assert figures["aux_to_hold_ns_min"] == pytest.approx(4.0, abs=0.01)
    assert [line for line in lines if line.split()[:1] == ["aux_to_hold_ns"]][0].split()[2:4] == ["b", "29.995"]


def test_release_without_an_aux_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match=f"release at {HAND[2][0]:.4f} us: aux has no falling edge"):
        with_moved(tmp_path, {(2, "aux_open"): None})


@pytest.mark.parametrize("name, offset, lead, lag", [
    ("halt_fall", AUX_OPEN - 0.003, HALT_LEAD, -3.0),
    ("halt_fall", AUX_OPEN + 0.001, HALT_LEAD, 1.0),
    ("halt_rise", HOLD_OPEN + 0.002, -2.0, HALT_LAG),
    ("halt_rise", HOLD_OPEN - 0.001, 1.0, HALT_LAG),
])
def test_halt_cover_edges(tmp_path, name, offset, lead, lag):
    """halt that falls before the storage switches open, or rises after the hold opens, leaves the nulling uncovered."""
    results = with_moved(tmp_path, {(4, name): HAND[4][1] + offset})
    order = results[4]["sequence"]
    assert order["halt_lead_ns"] == pytest.approx(lead, abs=0.01)
    assert order["halt_lag_ns"] == pytest.approx(lag, abs=0.01)
    figures, _ = register.summarise({"tt_27C": results})
    assert figures["halt_uncovered"] == (1 if min(lead, lag) < 0 else 0)


def test_failed_release_has_no_sequence(tmp_path):
    results = with_rise(tmp_path, 4, None)
    assert results[4]["sequence"] is None
    assert all(result["sequence"] is not None for index, result in enumerate(results) if index != 4)


SEQUENCE_REFUSALS = {
    "hold never opens":  ({(3, "hold_open"): None, (3, "hold_close"): None}, "the hold never opens"),
    "hold never closes": ({(3, "hold_close"): 15.9}, "the hold opens and never closes"),
    "halt never falls":  ({(6, "halt_fall"): None}, "halt rises and never falls"),
    "missing aux":       ("v(aux)", "no vector v(aux)"),
    "missing hold":      ("v(hold)", "no vector v(hold)"),
}


@pytest.mark.parametrize("name", SEQUENCE_REFUSALS)
def test_sequence_refusals(tmp_path, name):
    change, words = SEQUENCE_REFUSALS[name]
    if isinstance(change, str):
        names = tuple(vector for vector in register.VECTORS + register.SEQUENCE if vector != change)
        path = write_record(tmp_path / "register.txt", names=names)
    else:
        path = write_record(tmp_path / "register.txt", moved=change)
    with pytest.raises(MeasureError, match=re.escape(words)):
        register.measure_record(path)


def test_garbled_sequence_column_fails(tmp_path):
    path = write_record(tmp_path / "register.txt")
    head, first, second, *rest = path.read_text().splitlines()
    fields = second.split()
    fields[-1] = "high"
    path.write_text("\n".join([head, first, " ".join(fields), *rest]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        register.measure_record(path)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def result(delay, failed, expected=2):
    return {"release_us": 1.0, "rise_us": None, "delay": delay, "failed": failed, "expected": expected}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_figures_in_both_orders(order):
    runs = {"a": [result(2, False), result(3, True)], "b": [result(None, True), result(4, True, 3)]}
    figures, lines = register.summarise({name: runs[name] for name in order})
    assert figures == {"failed_releases": 3, "releases": 4, "stopped_runs": 0, "delay_periods_min": 2,
                       "delay_periods_max": 4}
    assert [line.split()[0] for line in lines[1:]] == list(order)
    assert sum("FAILED" in line for line in lines) == 2


def test_figures_without_any_rise():
    figures, _ = register.summarise({"tt_27C": [result(None, True)]})
    assert figures == {"failed_releases": 1, "releases": 1, "stopped_runs": 0}


@pytest.mark.parametrize("order", [("fs_85C", "ff_m40C"), ("ff_m40C", "fs_85C")])
def test_stopped_run_fails_all_its_releases(order):
    """A run that stopped counts every release as failed and is named, beside a run that came through."""
    runs = {"fs_85C": [result(2, False), result(3, False, 3)],
            "ff_m40C": register.stopped(register.RELEASES, "ngspice reported: timestep too small")}
    figures, lines = register.summarise({name: runs[name] for name in order})
    assert figures["failed_releases"] == len(register.RELEASES) and figures["stopped_runs"] == 1
    assert figures["releases"] == len(register.RELEASES) + 2
    stopped = [line for line in lines if "STOPPED" in line]
    assert len(stopped) == 1 and stopped[0].split()[0] == "ff_m40C" and "timestep too small" in stopped[0]


def test_run_that_stops_is_counted_not_raised(tmp_path, monkeypatch):
    def stop(*args, **kwargs):
        raise register.ngspice.SimulationError("ngspice reported: timestep too small")
    monkeypatch.setattr(register.ngspice, "run", stop)
    monkeypatch.chdir(ROOT)
    results = register.run_corner(tmp_path, register.DECK, HEADER, "* empty\n", "ff", -40.0, "5n")
    assert len(results) == len(register.RELEASES) and all(item["failed"] for item in results)
    assert {item["stopped"] for item in results} == {"ngspice reported: timestep too small"}


def test_summary_refusals():
    with pytest.raises(MeasureError, match="no corner"):
        register.summarise({})
    with pytest.raises(MeasureError, match="no release"):
        register.summarise({"tt_27C": []})


# ----------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------

def spoiled_pd(level):
    def spoil(time, vectors):
        vectors["v(pd)"] = np.full_like(time, level)
    return spoil


def early_assertion(time, vectors):
    """pd asserted near 6 us, before the rise expected after the release at 5.0055 us."""
    vectors["v(pd)"] = np.where((time >= 6.0) & (time < 8.4), VDD, vectors["v(pd)"])


REFUSALS = {
    "never released":   ({"spoil": spoiled_pd(VDD)}, "never released"),
    "not asserted":     ({"spoil": spoiled_pd(0.0)}, "not asserted"),
    "short record":     ({"end": 95.8}, "record ends"),
    "early assertion":  ({"spoil": early_assertion}, "asserted again at 5.99"),
    "missing vector":   ({"names": ("v(pd)", "v(phi1)", "v(q2)")}, "no vector v(phi2)"),
    "q2 starts high":   ({"spoil": lambda time, vectors: vectors["v(q2)"].__setitem__(0, VDD)}, "q2 starts high"),
    "phi1 starts high": ({"spoil": lambda time, vectors: vectors["v(phi1)"].__setitem__(0, VDD)}, "phi1 starts high"),
}


@pytest.mark.parametrize("name", REFUSALS)
def test_record_refusals(tmp_path, name):
    options, words = REFUSALS[name]
    path = write_record(tmp_path / "register.txt", **options)
    with pytest.raises(MeasureError, match=re.escape(words)):
        register.measure_record(path)


@pytest.mark.parametrize("count", [23, 25])
def test_release_count_held(tmp_path, count):
    with pytest.raises(MeasureError, match=f"released 24 times, expected {count}"):
        register.measure_record(write_record(tmp_path / "register.txt"), count)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        register.measure_record(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(pd) v(phi1) v(phi2) v(q2)\n0 1.2 0 0 0\n1e-9 1.2 zero 0 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        register.measure_record(garbled)


# ----------------------------------------------------------------------
# Corners and deck
# ----------------------------------------------------------------------

def test_corner_header_sections_and_temperature():
    text = register.corner_header(HEADER, "fs", -40)
    assert "cornerMOSlv.lib mos_fs\n" in text and "cornerMOShv.lib mos_fs\n" in text
    assert "cornerDIO.lib dio_tt\n" in text and ".temp -40\n" in text
    assert "res_typ" in text and "cap_typ" in text and "mos_tt" not in text
    text = register.corner_header(HEADER.replace("mos_tt", "mos_tt_mismatch"), "ss", 85)
    assert "mos_ss_mismatch" in text and "dio_ss" in text and ".temp 85\n" in text


def test_corner_header_quoted_paths():
    """A path in quotes, as ngspice allows, is found and kept as written."""
    quoted = re.sub(r"^\.lib (\S+) ", r".lib '\1' ", HEADER, flags=re.M)
    text = register.corner_header(quoted, "sf", 85)
    assert "cornerMOSlv.lib' mos_sf\n" in text and "cornerDIO.lib' dio_tt\n" in text and "mos_tt" not in text
    with pytest.raises(MeasureError, match="no cornerMOSlv.lib"):
        register.corner_header(quoted.replace("cornerMOSlv.lib'", "cornerMOSlv.lib\"").replace(
            "cornerMOShv.lib'", "cornerMOShv.lib\""), "sf", 85)


@pytest.mark.parametrize("header, process, words", [
    (HEADER.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib typical").replace("cornerMOShv.lib mos_tt", "x"),
     "tt", "no cornerMOSlv.lib"),
    (HEADER.replace(".temp 27\n", ""), "tt", "no single .temp"),
    (HEADER + ".temp 85\n", "tt", "no single .temp"),
    (HEADER, "nokit", "unknown process corner"),
])
def test_corner_header_refusals(header, process, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        register.corner_header(header, process, 27)


def test_deck_step_set():
    deck = (ROOT / register.DECK).read_text()
    assert re.search(r"^tran 1n 97u 0 5n$", deck, re.M)
    assert re.search(r"^tran 1n 97u 0 1n$", register.deck_text(deck, "1n"), re.M)
    assert f"{register.end_us():g}u" in re.search(r"^tran .*$", deck, re.M)[0]


@pytest.mark.parametrize("deck, step, words", [
    ("tran 1n 97u 0 5n\n", "5ns", "not a number of ns"),
    ("tran 1n 97u 0 5n\n", "", "not a number of ns"),
    ("* no transient\n", "5n", "no single"),
    ("tran 1n 97u 0 5n\ntran 1n 97u 0 5n\n", "5n", "no single"),
    ("tran 1n 40u 0 5n\n", "5n", "stops at 40u, the stimulus at 97u"),
])
def test_deck_refusals(deck, step, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        register.deck_text(deck, step)


def test_command_refusals(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    runs = {"no header": start_module(MODULE, env={"SIGNOFF_DIR": str(tmp_path)}, unset=("SIGNOFF_HEADER",)),
            "no folder": start_module(MODULE, unset=("SIGNOFF_DIR",)),
            "twice": start_module(MODULE, "--processes", "tt,tt",
                                  env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                       "SIGNOFF_NETLIST": str(header)}),
            "missing netlist": start_module(MODULE, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                                         "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}),
            "no jobs": start_module(MODULE, "--jobs", 0,
                                    env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                         "SIGNOFF_NETLIST": str(header)})}
    results = finish(runs)
    for name, words in (("no header", "SIGNOFF_HEADER"), ("no folder", "SIGNOFF_DIR"), ("twice", "named twice"),
                        ("missing netlist", "absent.spice"), ("no jobs", "--jobs must be 1 or more")):
        assert_refused(results[name], words)
        assert results[name].stdout == "", name


# ----------------------------------------------------------------------
# pd sweep
# ----------------------------------------------------------------------

SWEEP_RELEASES   = [1.0 + 4 * index for index in range(8)]
SWEEP_ASSERTIONS = [3.0, 7.0105, 11.25, 15.4895, 19.5, 23.5105, 27.75, 31.9895]
SWEEP_END        = 33.0
Q2               = "v(xdut.xota.q2)"


def write_sweep(path, rises=None, falls=None, end=SWEEP_END, assertions=SWEEP_ASSERTIONS, names=("v(pd)", Q2)):
    """pd and q2 of a sweep: q2 rises 1.51 us after each release and falls with each assertion."""
    rises = [release + 1.51 for release in SWEEP_RELEASES] if rises is None else rises
    falls = [asserted + 0.001 for asserted in assertions] if falls is None else falls
    pd = [(0.0, "{vdd}")]
    for release, asserted in zip(SWEEP_RELEASES, assertions):
        pd += [(release, "{vdd}"), (release + EDGE, "0"), (asserted, "0"), (asserted + EDGE, "{vdd}")]
    breaks = [time for time, _ in pd] + [edge + shift for edge in [*rises, *falls] if edge is not None
                                         for shift in (0, EDGE)]
    time = np.unique(np.round(np.concatenate([np.arange(round(end / GRID) + 1) * GRID, breaks]), 7))
    time = time[time <= end]
    vectors = {"v(pd)": source(pd, time),
               Q2: q2_wave(time, [rise for rise in rises if rise is not None],
                           [fall for rise, fall in zip(rises, falls) if rise is not None])}
    columns = [time * 1e-6] + [vectors[name] for name in names]
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(("time",) + tuple(names))] + rows) + "\n")
    return path


def test_sweep_of_a_running_register(tmp_path):
    results = pdsweep.measure(write_sweep(tmp_path / "pd_sweep.txt"), 8, SWEEP_END)
    assert [round(result["asserted_us"], 4) for result in results] == [round(a + 0.0005, 4) for a in SWEEP_ASSERTIONS]
    assert [round(result["release_us"], 4) for result in results] == [round(r + 0.0005, 4) for r in SWEEP_RELEASES]
    assert all(result["running"] and result["cleared"] for result in results)


def test_sweep_without_a_restart(tmp_path):
    rises = [release + 1.51 for release in SWEEP_RELEASES]
    rises[3] = None
    results = pdsweep.measure(write_sweep(tmp_path / "pd_sweep.txt", rises), 8, SWEEP_END)
    assert [result["running"] for result in results] == [True, True, True, False, True, True, True, True]
    assert all(result["cleared"] for result in results)


@pytest.mark.parametrize("late, cleared", [(pdsweep.CLEAR_US - 0.005, True), (pdsweep.CLEAR_US + 0.005, False)])
def test_sweep_clear_edge(tmp_path, late, cleared):
    falls = [asserted + 0.001 for asserted in SWEEP_ASSERTIONS]
    falls[6] = SWEEP_ASSERTIONS[6] + late
    results = pdsweep.measure(write_sweep(tmp_path / "pd_sweep.txt", falls=falls), 8, SWEEP_END)
    assert results[6]["cleared"] is cleared
    assert sum(not result["cleared"] for result in results) == (0 if cleared else 1)


def test_sweep_q2_at_half_supply_not_running(tmp_path):
    """q2 held exactly at half the supply through an assertion counts as not running there."""
    path = write_sweep(tmp_path / "pd_sweep.txt")
    names, *rows = path.read_text().splitlines()
    held = []
    for row in rows:
        fields = row.split()
        if 19.0 <= float(fields[0]) * 1e6 <= SWEEP_ASSERTIONS[4] + 0.005:
            fields[2] = f"{VDD / 2:.12e}"
        held.append(" ".join(fields))
    path.write_text("\n".join([names] + held) + "\n")
    results = pdsweep.measure(path, 8, SWEEP_END)
    assert [result["running"] for result in results] == [True, True, True, True, False, True, True, True]
    assert all(result["cleared"] for result in results)


def test_sweep_figures_printed(tmp_path):
    rises = [release + 1.51 for release in SWEEP_RELEASES]
    rises[0] = None
    write_sweep(tmp_path / "pd_sweep.txt", rises)
    result = finish({"run": start_module("sercaplayout.measure.pdsweep", env={"SIGNOFF_DIR": str(tmp_path)})})["run"]
    assert result.returncode == 0, result.stderr
    assert "assertions = 8\n" in result.stdout and "missed_restarts = 1\n" in result.stdout
    assert result.stdout.count("running NO") == 1


SWEEP_REFUSALS = {
    "short record":    ({"end": 32.5}, "ends at 32.5 us"),
    "one assertion less": ({"assertions": SWEEP_ASSERTIONS[:7] + [40.0]}, "asserted 7 times"),
    "missing q2":      ({"names": ("v(pd)",)}, "no vector v(xdut.xota.q2)"),
}


@pytest.mark.parametrize("name", SWEEP_REFUSALS)
def test_sweep_refusals(tmp_path, name):
    options, words = SWEEP_REFUSALS[name]
    path = write_sweep(tmp_path / "pd_sweep.txt", **options)
    with pytest.raises(MeasureError, match=re.escape(words)):
        pdsweep.measure(path, 8, SWEEP_END)


def test_sweep_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        pdsweep.measure(tmp_path / "pd_sweep.txt", 8, SWEEP_END)
    (tmp_path / "pd_sweep.txt").write_text("time v(pd) v(xdut.xota.q2)\n0 1.2 0\n1e-9 1.2\n")
    result = finish({"run": start_module("sercaplayout.measure.pdsweep", env={"SIGNOFF_DIR": str(tmp_path)})})["run"]
    assert_refused(result, "2 fields, expected 3")


def test_sweep_deck_and_its_post_agree():
    """The post's end and count of assertions are those of the deck, as the configuration gives them."""
    deck = (ROOT / "benches" / "pd_sweep.sp").read_text()
    post = re.search(r'post += "(.*measure\.pdsweep.*)"', (ROOT / "signoff" / "allpass.toml").read_text())[1]
    end = float(re.search(r"--end-us (\S+)", post)[1])
    count = int(re.search(r"--assertions (\S+)", post)[1])
    assert re.search(rf"^tran 1n {end:g}u 0 \$&maxstep$", deck, re.M)
    rises = re.findall(r"(\S+)u 0 +\S+u \{vdd\}", deck)
    assert len(rises) == count
