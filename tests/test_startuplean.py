# ----------------------------------------------------------------------
# test_startuplean.py  Lean start-up record and its extrapolated steady value
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest
from conftest import CASES, assert_refused, finish, start_module

from sercaplayout.measure import startuplean
from sercaplayout.measure.spiceout import MeasureError

LEAN     = "sercaplayout.measure.startuplean"
GARBLED  = CASES / "section_measure" / "startup_garbled.txt"

VDD      = 1.2      # V
CM       = 0.65     # V, output common mode
HELD     = 0.2      # V, differential input
RELEASE  = 2.495    # us
UPDATE   = 3.5      # us, first period in which the outputs move
END      = 10.5     # us
GRID     = 0.01     # us
K        = 9 / 14
BAND     = 0.01
GAIN     = (1 + 2 * K) / (1 - K)    # output offset at the end of phi2 per volt of OTA offset


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def periods(t):
    return np.maximum(np.floor(t - UPDATE), 0)


def write_lean(folder, vos=3e-3, held=HELD, ratio=K, supply_ua=120.0, end=END, input_step=0.0, names=None):
    """Outputs that start at the held input and decay by ratio each period to held + 6.4 or 7.4 vos."""
    time = np.arange(round(end / GRID) + 1) * GRID
    in_phi1 = (time % 1.0) < 0.5
    offset = np.where(in_phi1, GAIN + 1, GAIN) * vos
    differential = held + offset - offset * ratio ** periods(time)
    xd = held + np.where(time >= 6.0, input_step, 0.0)
    vectors = {"v(outp)": CM + differential / 2, "v(outn)": CM - differential / 2,
               "v(inp)": CM + xd / 2, "v(inn)": CM - xd / 2,
               "v(pd)": np.interp(time, [RELEASE - GRID / 2, RELEASE + GRID / 2], [VDD, 0.0]),
               "i(VDD)": np.where(time > RELEASE, -supply_ua * 1e-6, 0.0)}
    names = names or startuplean.VECTORS
    columns = [time * 1e-6] + [vectors[name] for name in names]
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    folder.mkdir(exist_ok=True)
    path = folder / startuplean.RECORD
    path.write_text("\n".join([" ".join(("time",) + tuple(names))] + rows) + "\n")
    return path


def with_vectors(path, vectors):
    """The record with some vectors replaced by functions of time in us, written to full precision."""
    names, *rows = path.read_text().splitlines()
    index = {name: i for i, name in enumerate(names.split())}
    changed = []
    for row in rows:
        fields = row.split()
        t = float(fields[0]) * 1e6
        for name, value in vectors.items():
            fields[index[name]] = repr(float(value(t)))
        changed.append(" ".join(fields))
    path.write_text("\n".join([names] + changed) + "\n")
    return path


def hand_settle(vos, held=HELD):
    """First read from which both outputs stay within the band of their steady values, from the release."""
    reads = [period + fraction for period in range(2, 11) for fraction in (0.48, 0.98) if RELEASE < period + fraction <= END]
    late = None
    for read in reads:
        offset = (GAIN + 1 if read % 1.0 < 0.5 else GAIN) * vos
        error = abs(offset) * K ** periods(np.array(read)) / 2
        steady = min(abs(CM + (held + offset) / 2), abs(CM - (held + offset) / 2))
        if error > BAND * steady:
            late = read
    later = [read for read in reads if late is None or read > late]
    return later[0] - RELEASE


# ----------------------------------------------------------------------
# Steady value and settle
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vos", [3e-3, -3e-3, 0.5e-3])
def test_offset_from_the_record(tmp_path, vos):
    figures, lines = startuplean.measure(write_lean(tmp_path, vos))
    assert figures["offset_phi2_mv"] == pytest.approx(GAIN * vos * 1e3, abs=1e-4)
    assert figures["offset_phi1_mv"] == pytest.approx((GAIN + 1) * vos * 1e3, abs=1e-4)
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(hand_settle(vos))
    assert figures["supply_ua"] == pytest.approx(120.0)
    assert lines[0] == "lean start-up, release at 2.495 us, held input 200.00 mV"


def test_aitken_limit_of_three_reads():
    reads = [0.1 - 0.04 * 0.6 ** n for n in range(5)]
    assert startuplean.steady_differential(reads, 1e-6, K) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("change, settled", [(0.99e-4, True), (1.01e-4, False)])
def test_wander_within_the_settled_change(change, settled):
    """Reads that wander by less than the settled change decay at the section's pole, whatever their ratio."""
    reads = [0.2, 0.2 + change, 0.2]
    limit = startuplean.steady_differential(reads, 1e-4, K)
    assert (limit == pytest.approx(0.2 - change * K / (1 - K))) if settled else (limit is None)


def test_small_decay_at_the_pole_is_exact():
    reads = [0.2 + 1e-5 * K ** n for n in range(3)]
    assert startuplean.steady_differential(reads, 1e-4, K) == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("ratio, converges", [(0.94, True), (0.96, False)])
def test_ratio_edge(ratio, converges):
    reads = [0.1 - 0.01 * ratio ** n for n in range(3)]
    limit = startuplean.steady_differential(reads, 1e-6, K)
    assert (limit == pytest.approx(0.1, abs=1e-12)) if converges else (limit is None)


@pytest.mark.parametrize("step_mv, moves", [(0.9, False), (1.1, True)])
def test_input_held_within_a_millivolt(tmp_path, step_mv, moves):
    path = write_lean(tmp_path, 1e-3, input_step=step_mv * 1e-3)
    if moves:
        with pytest.raises(MeasureError, match="input moves"):
            startuplean.measure(path)
    else:
        startuplean.measure(path)


def test_input_moving_by_exactly_a_millivolt_held(tmp_path):
    """An input that moves by exactly 1e-3 V between the reads still counts as held."""
    assert 0.001 - 0.0 == 1e-3
    path = with_vectors(write_lean(tmp_path, 1e-3), {"v(inp)": lambda t: 0.001 if t >= 6.0 else 0.0,
                                                     "v(inn)": lambda t: 0.0})
    _, lines = startuplean.measure(path)
    assert lines[0].endswith("held input 1.00 mV")


@pytest.mark.parametrize("reads", [[0.1, 0.2, 0.4], [0.1, 0.2, 0.1], [0.1, 0.12, 0.139]])
def test_reads_that_do_not_converge(reads):
    assert startuplean.steady_differential(reads, 1e-6, K) is None


def test_settled_record_with_a_wander(tmp_path):
    """A section settled within a read of the reset, whose reads wander by 0.1 mV from period to period."""
    path = write_lean(tmp_path, 0.0)
    names, *rows = path.read_text().splitlines()
    wandered = []
    for row in rows:
        fields = row.split()
        t = float(fields[0]) * 1e6
        if t > 5.0:
            wander = 0.05e-3 * (1 if int(t) % 3 == 0 else -1)
            fields[1] = f"{float(fields[1]) + wander:.10e}"
            fields[2] = f"{float(fields[2]) - wander:.10e}"
        wandered.append(" ".join(fields))
    path.write_text("\n".join([names] + wandered) + "\n")
    figures, lines = startuplean.measure(path)
    assert figures["settle_us"] < 1.0
    assert "no steady value" not in lines[-1]


@pytest.mark.parametrize("scale, settle", [(0.99, 4.485), (1.01, 5.485)])
def test_band_edge_at_the_fourth_period(tmp_path, scale, settle):
    """vos set so that the worse output lies at scale times the band at n = 3 (reads at 6.98 and 7.48 us)."""
    # error at n = 3 is 7.4 vos k^3 / 2 against the band of the lower output in phi1
    lower = lambda vos: CM - (HELD + (GAIN + 1) * vos) / 2
    vos = 2e-3
    for _ in range(50):
        vos = scale * BAND * lower(vos) * 2 / ((GAIN + 1) * K ** 3)
    figures, _ = startuplean.measure(write_lean(tmp_path, vos))
    assert figures["settle_us"] == pytest.approx(settle)


@pytest.mark.parametrize("held, late", [(0.2, "n"), (-0.2, "p")])
def test_lower_output_settles_last_in_either_order(tmp_path, held, late):
    figures, lines = startuplean.measure(write_lean(tmp_path, 3e-3 * np.sign(held), held=held))
    settles = dict(re.findall(r"(\w) (\d+\.\d+) us", lines[1]))
    assert float(settles[late]) > float(settles["n" if late == "p" else "p"])
    assert figures["settle_us"] == pytest.approx(float(settles[late]))


def test_common_mode_drift_at_the_limit_settles(tmp_path):
    """A common-mode step of exactly DRIFT times the band of the last read still counts as settled."""
    band, step, common = 2 ** -7, 2 ** -10, 0.5
    assert step == startuplean.DRIFT * band * common

    # Step between the reads at 8.98 and 9.98 us, so only the phase at 0.98 sees it
    moved = lambda t: step if t < 9.2 else 0.0
    path = with_vectors(write_lean(tmp_path, 0.0), {"v(outp)": lambda t: common + 0.125 + moved(t),
                                                    "v(outn)": lambda t: common - 0.125 + moved(t)})
    figures, lines = startuplean.measure(path, band=band)
    assert "no steady value" not in lines[-1]
    assert figures["settle_us"] < END - RELEASE


def test_growing_reads_never_settle(tmp_path):
    figures, lines = startuplean.measure(write_lean(tmp_path, 3e-3, ratio=1.2))
    assert figures["settle_us"] == pytest.approx(END - RELEASE)
    assert "no steady value" in lines[-1]


@pytest.mark.parametrize("supply_ua, settled", [(49.0, False), (51.0, True)])
def test_section_that_does_not_run(tmp_path, supply_ua, settled):
    figures, lines = startuplean.measure(write_lean(tmp_path, 1e-3, supply_ua=supply_ua))
    assert bool(figures["settle_us"] < 5) == settled
    assert ("section not running" in lines[-1]) is not settled


# ----------------------------------------------------------------------
# Refusals and the command
# ----------------------------------------------------------------------

def test_refusals(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        startuplean.measure(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="no vector i"):
        startuplean.measure(write_lean(tmp_path / "names", names=startuplean.VECTORS[:-1]))
    with pytest.raises(MeasureError, match="not a number"):
        startuplean.measure(GARBLED)
    with pytest.raises(MeasureError, match="input moves"):
        startuplean.measure(write_lean(tmp_path / "moving", input_step=0.01))
    with pytest.raises(MeasureError, match="reads at"):
        startuplean.measure(write_lean(tmp_path / "short", end=4.6))


def test_command_prints_figures(tmp_path):
    folder = write_lean(tmp_path / "run", 2e-3).parent
    results = finish({"good": start_module(LEAN, env={"SIGNOFF_DIR": str(folder)}),
                      "empty": start_module(LEAN, env={"SIGNOFF_DIR": str(tmp_path)})})
    assert results["good"].returncode == 0, results["good"].stderr
    names = re.findall(r"^(\w+) = \S+$", results["good"].stdout, re.M)
    assert names == ["settle_us", "offset_phi1_mv", "offset_phi2_mv", "vos_mv", "supply_ua"]
    assert_refused(results["empty"], "no wrdata file")
