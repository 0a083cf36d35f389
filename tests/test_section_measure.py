# ----------------------------------------------------------------------
# test_section_measure.py  Start-up, power-down and OTA gain post scripts
# ----------------------------------------------------------------------

import math
import re
import shutil

import numpy as np
import pytest
from conftest import CASES, assert_refused, finish, start_module

from sercaplayout.measure import otagain, powerdown, spiceout, startup
from sercaplayout.measure.spiceout import MeasureError

INPUTS  = CASES / "section_measure"
SAMPLE  = INPUTS / "show_sample.txt"
GARBLED = INPUTS / "startup_garbled.txt"
STARTUP = "sercaplayout.measure.startup"
PD      = "sercaplayout.measure.powerdown"
GAIN    = "sercaplayout.measure.otagain"

VDD         = 1.2      # V, pd while asserted
VCMO        = 0.6      # V
INPUT_CM    = {"low": 0.55, "held": 0.65}    # V
HELD        = {"low": 0.0, "held": 0.2}      # V, differential input through power-down
RELEASE     = {"low": 2.0, "held": 2.495}    # us, pd falls
REGISTER    = {"low": 2.5, "held": 3.5}      # us, first update after the register lets go
APPLY       = 1.5      # us, the held input is applied
CHANGE      = 10.5     # us, x steps 8.5 and 8.005 us after the two releases
END         = 27.0     # us
GRID        = 0.01     # us
STEP        = 0.2      # V
BAND        = 0.01
K           = 9 / 14
LIMIT       = 5.0      # us, settle_us row
VECTORS     = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(pd)")
BOOSTERS    = ("xdut.xota.xba1", "xdut.xota.xba2")

# Records that probe an edge of the band run to SETTLED_END, because at END the section's step response
# still holds 0.2 % of the step, a few percent of the band, in the steady value read from it.
SETTLED_END = 40.0     # us

SAMPLE_TEXT = SAMPLE.read_text()
PSP_ROW     = "        ids           1.83234e-06           1.83243e-06           1.83211e-06"


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def held_input(case, step=STEP, change=CHANGE):
    """x of the case: its held input from APPLY on, and the step at change."""
    return lambda t: np.where(t >= APPLY, HELD[case], 0.0) + np.where(t >= change, step, 0.0)


def pd_level(release):
    """VDD before the release and 0 after; a sample on the release itself reads half."""
    return lambda t: np.interp(t, [release - GRID / 2, release + GRID / 2], [VDD, 0.0])


def decay(amplitude, tau, release):
    return lambda t: np.where(t > release, amplitude * np.exp(-(t - release) / tau), amplitude)


def section_outputs(start, step=STEP, ratio=1.0, residue_p=None, residue_n=None, change=CHANGE):
    """Settled outputs that follow the section's step response, ratio times -k dx at first, plus residues."""
    def side(sign, residue):
        def value(t):
            periods = np.maximum(np.floor(t - change), 0)
            response = np.where(t >= change, 1 - (1 + K * ratio) * K ** periods, 0)
            extra = residue(t) if residue else 0
            return VCMO + sign * (start + step * response) / 2 + extra
        return value
    return side(1, residue_p), side(-1, residue_n)


def residues(amplitude, tau, release):
    """Residues of equal size and opposite sign, which leave the common mode alone."""
    return {"residue_p": decay(amplitude, tau, release), "residue_n": decay(-amplitude, tau, release)}


def write_record(path, case, outp, outn, xd, pd, end=END, names=VECTORS):
    time = np.arange(round(end / GRID) + 1) * GRID
    vectors = {"v(outp)": outp(time), "v(outn)": outn(time), "v(inp)": INPUT_CM[case] + xd(time) / 2,
               "v(inn)": INPUT_CM[case] - xd(time) / 2, "v(pd)": pd(time)}
    columns = [time * 1e-6] + [vectors[name] for name in names]
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(("time",) + tuple(names))] + rows) + "\n")
    return path


def write_case(folder, case, size="full", outputs=None, step=STEP, change=CHANGE, release=None, pd=None,
               **options):
    outp, outn = outputs or section_outputs(HELD[case], step=step, change=change)
    pd = pd or pd_level(RELEASE[case] if release is None else release)
    return write_record(startup.record_path(folder, case, size), case, outp, outn,
                        held_input(case, step, change), pd, **options)


def write_settled(folder, sizes=startup.SIZES):
    folder.mkdir(exist_ok=True)
    for size in sizes:
        for case in startup.CASES:
            write_case(folder, case, size)
    return folder


def sequence_outputs(start, change, first_update, k=K, end=END):
    """y[n] = x[n-1] + k (y[n-1] - x[n]) per side, updated each period from first_update, from a zero state."""
    updates = np.arange(first_update, end, 1.0)
    held = np.where(updates >= change, start + STEP, start) / 2
    state, previous, values = 0.0, start / 2, []
    for x in held:
        state = previous + k * (state - x)
        previous = x
        values.append(state)
    values = np.array(values)

    def side(sign):
        def value(t):
            index = np.searchsorted(updates, t, side="right") - 1
            return VCMO + sign * np.where(index >= 0, values[np.maximum(index, 0)], 0.0)
        return value
    return side(1), side(-1)


def first_read_at_or_after(crossing, release):
    """Settle time of the first read at or after release + crossing, counted from the release.

    Reads sit at 0.48 and 0.98 us of each period: 0.48 and 0.98 us after a release at 2.0 us, and
    0.485 and 0.985 us after one at 2.495 us.
    """
    instant = math.ceil(round((release + crossing - 0.48) / 0.5, 9)) * 0.5 + 0.48
    return instant - release


def band_entry(amplitude, tau, steady):
    """Time for a residue amplitude exp(-t / tau) to fall to the band of steady."""
    return tau * math.log(amplitude / (BAND * steady))


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def only_figures_hold_equals(stdout):
    lines = stdout.splitlines()
    return len([line for line in lines if " = " in line]) == len(printed(stdout))


# ----------------------------------------------------------------------
# Synthetic show output
# ----------------------------------------------------------------------

def show_block(devices, kind="PSP103VA: A simulator independent device loaded with OSDI"):
    """One block as ngspice prints it: names cut at 21 characters, columns 22 wide."""
    names = [f"n.{path}.nsg13_lv_nmos"[:21] for path in devices]
    models = [f"{path}:sg13g2_lv_nmos"[:21] for path in devices]
    parameters = list(next(iter(devices.values())))
    lines = [f" {kind}", f"{'device':>11}" + "".join(f" {name:>21}" for name in names),
             f"{'model':>11}" + "".join(f" {model:>21}" for model in models)]
    for parameter in parameters:
        lines.append(f"{parameter:>11}" + "".join(f" {values[parameter]:>21.6g}" for values in devices.values()))
    return "\n".join(lines) + "\n\n"


def capacitor_block(parameters):
    lines = [" Capacitor: Fixed capacitor", f"{'device':>11} {'c.xdut.xcm1':>21}", f"{'model':>11} {'C':>21}"]
    return "\n".join(lines + [f"{parameter:>11} {'?????????':>21}" for parameter in parameters]) + "\n\n"


def show_section(label, devices):
    """A marker and the show tables of the devices, three to a block, after a capacitor block."""
    paths = list(devices)
    text = f"---- show {label}\n" + capacitor_block(list(devices[paths[0]]))
    for first in range(0, len(paths), 3):
        text += show_block({path: devices[path] for path in paths[first:first + 3]})
    return text + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def point(vds, vdss=0.3, gm=4e-5, gds=1e-6):
    return {"ids": 2e-6, "gm": gm, "gds": gds, "vds": vds, "vdss": vdss}


def gain_log(gains=(52.0, 55.0, 58.0), levels=None, offsets=(-0.17e-3, 0.0, 0.17e-3)):
    """A gain deck's log: the balancing inputs, and per level a gain line and a show section of the boosters
    and one mirror device."""
    levels = levels or {label: {booster: point(0.5) for booster in BOOSTERS} for label in otagain.LEVELS}
    text = "Circuit: * gain bench\n"
    for label, offset in zip(otagain.LEVELS, offsets):
        text += f"offset_{label}            =  {offset:.6e}\n"
    for (label, devices), gain in zip(levels.items(), gains):
        text += f"No. of Data Rows : 1\ngain_{label} = {gain:.6e}\n"
        text += show_section(label, {**devices, "xdut.xota.xmt": point(0.4)})
    return text


def write_log(folder, text):
    folder.mkdir(exist_ok=True)
    path = folder / "run.log"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_wrdata_read_back(tmp_path):
    path = write_case(tmp_path, "held")
    names, data = spiceout.read_wrdata(path)
    assert names == ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(pd)"]
    assert data.shape == (round(END / GRID) + 1, 6)
    assert data[-1, 0] == pytest.approx(END * 1e-6)
    assert data[-1, 3] - data[-1, 4] == pytest.approx(HELD["held"] + STEP)
    assert (data[0, 5], data[-1, 5]) == (VDD, 0.0)


@pytest.mark.parametrize("text, words", [
    ("time v(outp)\n",                              "no data rows"),
    ("",                                            "no header"),
    ("v(outp) time\n0 1\n",                         "expected time"),
    ("time v(outp)\n0 0.6\n1e-9\n",                 "1 fields"),
    ("time v(outp)\n0 0.6\n1e-9 0.6x\n",            "not a number"),
    ("time v(outp)\n0 0.6\n1e-9 nan\n",             "NaN"),
    ("time v(outp)\n0 0.6\n\n1e-9 0.6\n1e-9 0.6\n", ":5: time does not increase"),
])
def test_wrdata_refusals(tmp_path, text, words):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        spiceout.read_wrdata(path)


def test_wrdata_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        spiceout.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="startup_garbled.txt:4: not a number"):
        spiceout.read_wrdata(GARBLED)


def test_show_sample_read():
    sections = spiceout.read_show_sections(SAMPLE_TEXT)
    assert list(sections) == ["pd"]
    devices = sections["pd"]
    assert sorted(devices) == ["x1.xlb0", "x1.xlb2", "x1.xrb1", "xdut.xlb0", "xdut.xrb1"]
    assert devices["x1.xrb1"] == {"ids": 1.83243e-06, "gm": 4.63291e-06, "gds": 3.63641e-05,
                                  "vds": 0.0469552, "vdss": 0.365378}
    assert devices["xdut.xrb1"]["gm"] == 0.000188


@pytest.mark.parametrize("printed_name, path", [
    ("n.x1.xlb0.nsg13_lv_pm", "x1.xlb0"),
    ("n.xdut.xrb1.nsg13_lv_", "xdut.xrb1"),
    ("n.xdut.xota.xba1.n",    "xdut.xota.xba1"),
    ("n.xdut.xota.xcmfb.xm1", "xdut.xota.xcmfb.xm1"),
    ("n.x1.xlongername_abc.", "x1.xlongername_abc."),
])
def test_instance_path_of_printed_names(printed_name, path):
    assert spiceout.instance_path(printed_name) == path


def test_show_sections_kept_apart():
    text = gain_log()
    sections = spiceout.read_show_sections(text)
    assert list(sections) == list(otagain.LEVELS)
    for devices in sections.values():
        assert sorted(devices) == sorted(BOOSTERS + ("xdut.xota.xmt",))


@pytest.mark.parametrize("text, words", [
    (SAMPLE_TEXT.replace(PSP_ROW, PSP_ROW.rsplit(" ", 1)[0]),                "2 values for 3 devices"),
    (SAMPLE_TEXT.replace("1.83243e-06", "1.8324#e-06"),                      "neither a number"),
    (SAMPLE_TEXT.replace("1.83243e-06", "nan"),                              "not finite"),
    (SAMPLE_TEXT.replace(PSP_ROW + "\n", ""),                                "expected ids gm gds vds vdss"),
    (SAMPLE_TEXT.replace("n.x1.xlb2.nsg13_lv_pm", "n.x1.xlb0.nsg13_lv_pm"),  "printed twice"),
    (SAMPLE_TEXT.replace("---- show pd", "---- show"),                       "not '---- show LABEL'"),
    (SAMPLE_TEXT + SAMPLE_TEXT,                                              "appears twice"),
    (SAMPLE_TEXT.split(" PSP103VA")[0],                                      "holds no device"),
    (SAMPLE_TEXT.replace("     device n.x1.xlb0", "     devices n.x1.xlb0"), "no device line"),
])
def test_show_refusals(text, words):
    with pytest.raises(MeasureError, match=words):
        spiceout.read_show_sections(text)


# ----------------------------------------------------------------------
# Start-up: release of pd
# ----------------------------------------------------------------------

@pytest.mark.parametrize("time, pd, release", [
    pytest.param((2.48, 2.49, 2.50, 2.51), (1.2, 1.2, 0.0, 0.0), 2.495, id="held-between-samples"),
    pytest.param((1.99, 2.00, 2.01), (1.2, 0.6, 0.0), 2.0, id="low-on-a-sample"),
    pytest.param((1.995, 2.0, 2.001, 2.005), (1.2, 1.2, 0.0, 0.0), 2.0005, id="bench-edge-of-1ns"),
    pytest.param((2.99, 3.00, 3.01, 3.02), (1.2, 0.9, 0.3, 0.0), 3.005, id="uneven-fall"),
    pytest.param((2.49, 2.50, 2.51), (1.0, 1.0, 0.0), 2.505, id="half-of-a-lower-start"),
])
def test_release_read_from_pd(time, pd, release):
    """pd passes half its starting level at the hand value, on a straight line between samples."""
    assert startup.release_time(np.array(time), np.array(pd), "record") == pytest.approx(release, abs=1e-12)


@pytest.mark.parametrize("case, release, first_read", [
    ("low",  2.0,   0.48),
    ("held", 2.495, 0.485),
    ("held", 2.0,   0.48),
])
def test_release_of_each_case_from_its_record(tmp_path, case, release, first_read):
    """Each case's release comes from its own pd; a settled record settles at the first read after it."""
    result = startup.measure_case(write_case(tmp_path, case, release=release))
    assert result["release_us"] == pytest.approx(release)
    assert result["step_us"] == pytest.approx(10.98)
    assert result["settle_p"] == pytest.approx(first_read)
    assert result["settle_n"] == pytest.approx(first_read)
    assert not result["failed"]


CYCLE = {"release": 2.0, "asserted": 7.0, "again": 10.0, "change": 18.5, "end": 35.0}     # us, case low


def pd_cycled(first, asserted, again):
    """Released at first, asserted again at asserted, released for good at again."""
    return lambda t: np.where((t >= asserted) & (t < again), VDD, pd_level(first)(t)) * (t < again) \
        + pd_level(again)(t) * (t >= again)


@pytest.mark.parametrize("asserted, again", [(7.0, 10.0), (7.0, 9.5), (3.0, 10.0)])
def test_last_of_two_releases_read(asserted, again):
    """Of two releases, the later is read, whatever the length of the first run or of the second pd."""
    time = np.round(np.arange(0, 20.0 + GRID / 2, GRID), 6)
    pd = pd_cycled(CYCLE["release"], asserted, again)(time)
    assert startup.release_time(time, pd, "record") == pytest.approx(again, abs=1e-9)


@pytest.mark.parametrize("tau, settle", [(None, 0.48), (1.0, 1.48)])
def test_cycled_case_settles_from_the_last_release(tmp_path, tau, settle):
    """Settle time and step of a record of two releases count from the second; the first run is ignored.

    A residue of 20 mV with a time constant of 1 us falls to the band of 6 mV (1 % of 0.6 V) 1.204 us
    after the release at 10 us, so the first read inside is at 11.48 us, 1.48 us after the release.
    """
    extra = residues(0.02, tau, CYCLE["again"]) if tau else {}
    first_run = {"residue_p": decay(0.1, 0.5, 0.0), "residue_n": decay(-0.1, 0.5, 0.0)}

    def mixed(name):
        return lambda t: np.where(t < CYCLE["again"], first_run[name](t), extra[name](t) if extra else 0.0)

    outputs = section_outputs(0.0, change=CYCLE["change"], residue_p=mixed("residue_p"), residue_n=mixed("residue_n"))
    path = write_case(tmp_path, "low", outputs=outputs, change=CYCLE["change"], end=CYCLE["end"],
                      pd=pd_cycled(CYCLE["release"], CYCLE["asserted"], CYCLE["again"]))
    result = startup.measure_case(path)
    assert result["release_us"] == pytest.approx(CYCLE["again"])
    assert result["step_us"] == pytest.approx(CYCLE["change"] + 0.48)
    assert result["settle_p"] == pytest.approx(settle)
    assert result["settle_n"] == pytest.approx(settle)
    assert not result["failed"]


# ----------------------------------------------------------------------
# Start-up: settle times against hand counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, tau_p, tau_n, settle_p, settle_n", [
    ("low",  1.0, 0.6, 2.98,  1.98),
    ("low",  0.6, 1.0, 1.98,  2.98),
    ("held", 1.0, 0.6, 2.985, 1.985),
    ("held", 0.6, 1.0, 1.985, 3.485),
])
def test_exponential_settle_against_hand_count(tmp_path, case, tau_p, tau_n, settle_p, settle_n):
    release = RELEASE[case]
    outputs = section_outputs(HELD[case], residue_p=decay(0.1, tau_p, release),
                              residue_n=decay(-0.1, tau_n, release))
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs, end=SETTLED_END))

    # Hand count
    hand_p = first_read_at_or_after(band_entry(0.1, tau_p, VCMO + HELD[case] / 2), release)
    hand_n = first_read_at_or_after(band_entry(0.1, tau_n, VCMO - HELD[case] / 2), release)
    assert (hand_p, hand_n) == pytest.approx((settle_p, settle_n))

    assert result["settle_p"] == pytest.approx(settle_p)
    assert result["settle_n"] == pytest.approx(settle_n)
    assert result["settle"] == pytest.approx(max(settle_p, settle_n))
    assert not result["failed"]


LIMIT_EDGES = [
    pytest.param("low",  1.7,  4.98,  id="low-inside"),
    pytest.param("low",  1.85, 5.48,  id="low-past"),
    pytest.param("held", 1.6,  4.985, id="held-inside"),
    pytest.param("held", 1.75, 5.485, id="held-past"),
]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("case, tau, settle", LIMIT_EDGES)
def test_settle_either_side_of_the_limit(tmp_path, case, tau, settle, sign):
    """A settle time one read either side of the row's 5 us comes out as measured; the script judges no limit.

    In the held case the outn side, with the smaller steady value, is the later one.
    """
    release = RELEASE[case]
    outputs = section_outputs(HELD[case], **residues(sign * 0.1, tau, release))
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs, end=SETTLED_END))
    hand = first_read_at_or_after(band_entry(0.1, tau, VCMO - HELD[case] / 2), release)
    assert hand == pytest.approx(settle)
    assert abs(settle - LIMIT) < 0.5
    assert result["settle"] == pytest.approx(settle)
    assert result["settle_n"] == pytest.approx(settle)


@pytest.mark.parametrize("timing", [
    pytest.param("held", id="held"),
    pytest.param("low",  id="held-input-low-timing"),
])
def test_section_sequence_against_hand_count(tmp_path, timing):
    """Held input from a zero state, with pd falling as in the named case.

    The held case's pd falls after phi1, so the register lets go one period later than in the low case.
    """
    release, first_update = RELEASE[timing], REGISTER[timing]
    outputs = sequence_outputs(HELD["held"], CHANGE, first_update, end=SETTLED_END)
    path = write_case(tmp_path, "held", outputs=outputs, release=release, end=SETTLED_END)
    result = startup.measure_case(path)

    # Update n holds from first_update + n - 1; the 0.98 read follows 0.48 us later.
    periods = {side: math.ceil(math.log(BAND * steady / 0.1) / math.log(K))
               for side, steady in (("p", 0.7), ("n", 0.5))}
    assert periods == {"p": 7, "n": 7}
    settle = {"held": 7.485, "low": 6.98}[timing]
    assert first_update + 7 - 1 + 0.48 - release == pytest.approx(settle)
    assert result["settle_p"] == pytest.approx(settle)
    assert result["settle_n"] == pytest.approx(settle)

    # The step meets an error of k^n of the held value after n updates, which takes k^(n-1) (1 - k) off.
    updates = round(CHANGE - first_update)
    assert result["ratio"] == pytest.approx(1 - K ** (updates - 1) * (1 - K))


def test_sequence_unsettled_at_the_step(tmp_path):
    """Held case with x moved to 8.5 us: five updates, from 3.5 us, leave 0.1 k^5 beyond the band."""
    change = 8.5
    outputs = sequence_outputs(HELD["held"], change, REGISTER["held"])
    result = startup.measure_case(write_case(tmp_path, "held", outputs=outputs, change=change))
    assert 0.1 * K ** 5 > BAND * 0.7
    assert result["step_us"] == pytest.approx(8.98)
    assert result["settle"] == pytest.approx(8.48 - RELEASE["held"] + 1)
    assert not result["failed"]


@pytest.mark.parametrize("shift", [0.008, -0.008])
@pytest.mark.parametrize("case, first_read", [("low", 0.48), ("held", 0.485)])
def test_common_mode_shift_after_the_step(tmp_path, case, first_read, shift):
    """Outputs settled before the step stay settled when the common mode moves with the output level."""
    def moved(t):
        return np.where(t >= CHANGE, shift, 0.0)

    outputs = section_outputs(HELD[case], residue_p=moved, residue_n=moved)
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs))
    assert abs(shift) > BAND * (VCMO + HELD[case] / 2)
    assert result["settle_p"] == pytest.approx(first_read)
    assert result["settle_n"] == pytest.approx(first_read)


@pytest.mark.parametrize("change, unsettled", [(0.0016, True), (0.0014, False)])
@pytest.mark.parametrize("case", ["low", "held"])
def test_common_mode_drift_edge(tmp_path, case, change, unsettled):
    """A common mode that moves by more than a quarter of the band over the last period has not settled."""
    release = RELEASE[case]

    def ramp(t):
        return np.where(t > release, -change * np.minimum(t - release, CHANGE - release), 0.0)

    outputs = section_outputs(HELD[case], residue_p=ramp, residue_n=ramp)
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs))
    assert (result["settle"] == pytest.approx(10.48 - release + 1)) == unsettled


@pytest.mark.parametrize("above, steady", [(0.0, True), (2.0 ** -52, False)])
def test_common_mode_drift_of_exactly_the_bound(above, steady):
    """A drift of exactly a quarter of the band is steady; the least step above it is not.

    A band of 2^-7 and a common mode of 1 V make the bound 2^-9 V and every value exact in binary.
    """
    band = 2.0 ** -7
    bound = startup.DRIFT * band
    common = np.array([1.0 - bound - above, 1.0, 1.0])
    phases = np.array([0.98, 0.98, 0.98])
    steady_p, steady_n = startup.steady_values(common, common, phases, 2, 0.0, band)
    assert abs(common[1] - common[0]) == bound + above
    assert (steady_p is not None and steady_n is not None) is steady


@pytest.mark.parametrize("fraction", [0.0101, 0.0099, -0.0101, -0.0099])
@pytest.mark.parametrize("case, first_read, after_bump", [("low", 0.48, 3.98), ("held", 0.485, 3.485)])
def test_band_edges(tmp_path, case, first_read, after_bump, fraction):
    """A bump on outn over the read at 5.48 us, just outside or inside 1 % of its steady value."""
    steady = VCMO - HELD[case] / 2

    def bump(t):
        return np.where((t > 5.3) & (t < 5.7), fraction * steady, 0.0)

    outputs = section_outputs(HELD[case], residue_n=bump)
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs, end=SETTLED_END))
    assert result["settle_n"] == pytest.approx(after_bump if abs(fraction) > BAND else first_read)
    assert result["settle_p"] == pytest.approx(first_read)


@pytest.mark.parametrize("ratio, fails", [(0.89, True), (0.91, False), (1.11, True), (1.09, False)])
@pytest.mark.parametrize("case, first_read", [("low", 0.48), ("held", 0.485)])
def test_step_ratio_edges(tmp_path, case, first_read, ratio, fails):
    result = startup.measure_case(write_case(tmp_path, case, outputs=section_outputs(HELD[case], ratio=ratio)))
    assert result["ratio"] == pytest.approx(ratio, abs=1e-6)
    assert result["failed"] == fails
    assert result["settle"] == pytest.approx(END - RELEASE[case] if fails else first_read)


@pytest.mark.parametrize("case, other, first_read", [("low", "held", 0.485), ("held", "low", 0.48)])
def test_failed_step_check_printed(tmp_path, case, other, first_read):
    folder = write_settled(tmp_path / "run", sizes=("full",))
    write_case(folder, case, outputs=section_outputs(HELD[case], ratio=0.89))
    result = finish({"run": start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})})["run"]
    assert result.returncode == 0, result.stderr
    assert f"step check failed in {case} full: ratio 0.89\n" in result.stdout
    assert f"  worst case at full size: {case}\n" in result.stdout
    figures = printed(result.stdout)
    assert figures["settle_us"] == pytest.approx(END - RELEASE[case])
    assert figures[f"settle_us_{case}"] == pytest.approx(END - RELEASE[case])
    assert figures[f"settle_us_{other}"] == pytest.approx(first_read)
    assert figures[f"step_ratio_{case}"] == pytest.approx(0.89, abs=1e-5)


# ----------------------------------------------------------------------
# Start-up: worst case and printed figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("taus, settles, worst", [
    pytest.param({"low": 1.85, "held": 1.6},  {"low": 5.48, "held": 4.985}, "low",  id="low-worse"),
    pytest.param({"low": 1.7,  "held": 1.75}, {"low": 4.98, "held": 5.485}, "held", id="held-worse"),
])
def test_worst_case_picked_either_way(tmp_path, taus, settles, worst):
    """settle_us is the worse of the two cases, which decides the row at 5 us either way."""
    for case, tau in taus.items():
        outputs = section_outputs(HELD[case], **residues(0.1, tau, RELEASE[case]))
        write_case(tmp_path, case, outputs=outputs, end=SETTLED_END)
    figures, lines = startup.measure(tmp_path, ("full",))
    for case in startup.CASES:
        hand = first_read_at_or_after(band_entry(0.1, taus[case], VCMO - HELD[case] / 2), RELEASE[case])
        assert hand == pytest.approx(settles[case])
        assert figures[f"settle_us_{case}"] == pytest.approx(settles[case])
    assert figures["settle_us"] == pytest.approx(settles[worst])
    assert figures["settle_us"] > LIMIT > min(settles.values())
    assert f"  worst case at full size: {worst}" in lines


def test_all_sizes_printed(tmp_path):
    folder = write_settled(tmp_path / "run")
    write_case(folder, "low", "half", end=SETTLED_END,
               outputs=section_outputs(HELD["low"], residue_p=decay(0.1, 1.0, RELEASE["low"])))
    write_case(folder, "held", "quarter", end=SETTLED_END,
               outputs=section_outputs(HELD["held"], residue_n=decay(-0.1, 0.6, RELEASE["held"])))
    runs = {"all": start_module(STARTUP, env={"SIGNOFF_DIR": str(folder)}),
            "full": start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})}
    results = finish(runs)
    for result in results.values():
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        assert only_figures_hold_equals(result.stdout)

    # Figures
    figures = printed(results["all"].stdout)
    assert list(figures) == ["settle_us", "settle_us_half", "settle_us_quarter", "settle_us_low", "settle_us_held",
                             "step_ratio_low", "step_ratio_held"]
    assert figures["settle_us"] == pytest.approx(0.485)
    assert figures["settle_us_half"] == pytest.approx(2.98)
    assert figures["settle_us_quarter"] == pytest.approx(
        first_read_at_or_after(band_entry(0.1, 0.6, VCMO - HELD["held"] / 2), RELEASE["held"]))
    assert list(printed(results["full"].stdout)) == ["settle_us", "settle_us_low", "settle_us_held",
                                                     "step_ratio_low", "step_ratio_held"]

    # Listing
    lines = results["all"].stdout.splitlines()
    for size, worst in (("full", "held"), ("half", "low"), ("quarter", "held")):
        assert any(line.startswith(f"  low   {size:8s} release at 2.000 us") for line in lines), size
        assert any(line.startswith(f"  held  {size:8s} release at 2.495 us") for line in lines), size
        assert f"  worst case at {size} size: {worst}" in lines


# ----------------------------------------------------------------------
# Start-up: steady value at the bench's end
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, tau, sign, settle", [
    pytest.param("low",  1.7,  1,  4.98,  id="low-inside-read-past"),
    pytest.param("low",  1.85, -1, 5.48,  id="low-past-read-inside"),
    pytest.param("held", 1.6,  1,  4.985, id="held-inside-read-past"),
    pytest.param("held", 1.75, -1, 5.485, id="held-past-read-inside"),
])
def test_settle_at_the_limit_at_the_bench_end(tmp_path, case, tau, sign, settle):
    """Records of the limit test that end at 27 us, as the bench's do, 16 periods after the step."""
    outputs = section_outputs(HELD[case], **residues(sign * 0.1, tau, RELEASE[case]))
    result = startup.measure_case(write_case(tmp_path, case, outputs=outputs))
    assert result["settle"] == pytest.approx(settle)


# ----------------------------------------------------------------------
# Start-up: refusals
# ----------------------------------------------------------------------

def with_nan(folder):
    path = startup.record_path(folder, "held", "full")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")


def pd_back_at(instant, release):
    """pd released, then asserted again at instant."""
    return lambda t: np.where(t >= instant, VDD, pd_level(release)(t))


def pd_from_zero(release):
    """pd low at the start, asserted at 0.5 us and released as in the bench."""
    return lambda t: np.where(t < 0.5, 0.0, pd_level(release)(t))


WITHOUT_PD  = VECTORS[:4]
WITHOUT_INN = ("v(outp)", "v(outn)", "v(inp)", "v(pd)")

STARTUP_REFUSALS = {
    "missing low file":  (lambda f: startup.record_path(f, "low", "full").unlink(), "startup_low_full.txt"),
    "missing held file": (lambda f: startup.record_path(f, "held", "full").unlink(), "startup_held_full.txt"),
    "garbled file":      (lambda f: shutil.copy(GARBLED, startup.record_path(f, "held", "full")),
                          "startup_held_full.txt:4: not a number"),
    "missing column":    (lambda f: write_case(f, "held", names=WITHOUT_INN), "no vector v(inn)"),
    "missing pd":        (lambda f: write_case(f, "low", names=WITHOUT_PD), "no vector v(pd)"),
    "pd never falls":    (lambda f: write_case(f, "low", pd=lambda t: np.full_like(t, VDD)),
                          "startup_low_full.txt: pd is never released"),
    "pd rises again":    (lambda f: write_case(f, "held", pd=pd_back_at(15.0, RELEASE["held"])),
                          "startup_held_full.txt: pd rises again at 15 us and is not released"),
    "pd starts at 0 V":  (lambda f: write_case(f, "low", pd=pd_from_zero(RELEASE["low"])),
                          "startup_low_full.txt: pd starts at 0 V"),
    "nan":               (with_nan, "NaN"),
    "no step":           (lambda f: write_case(f, "held", step=0.0), "no input step"),
    "large step":        (lambda f: write_case(f, "held", step=0.35), "input step of 0.35"),
    "short record":      (lambda f: write_case(f, "held", end=26.97), "too short"),
}


def test_startup_refusals(tmp_path):
    runs, folders = {}, {}
    for name, (spoil, _) in STARTUP_REFUSALS.items():
        folder = write_settled(tmp_path / name.replace(" ", "_"), sizes=("full",))
        spoil(folder)
        folders[name] = folder
        runs[name] = start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})
    full_only = write_settled(tmp_path / "full_only", sizes=("full",))
    runs["absent size"] = start_module(STARTUP, env={"SIGNOFF_DIR": str(full_only)})
    runs["release option"] = start_module(STARTUP, "--release-us", 20, env={"SIGNOFF_DIR": str(full_only)})
    runs["no run folder"] = start_module(STARTUP, unset=("SIGNOFF_DIR",))
    results = finish(runs)

    # Command line and measure
    for name, (_, words) in STARTUP_REFUSALS.items():
        assert_refused(results[name], words)
        assert results[name].stdout == "", name
        with pytest.raises(MeasureError, match=re.escape(words)):
            startup.measure(folders[name], ("full",))

    # Absent size, removed option and run folder
    for name, words in (("absent size", "startup_low_half.txt"), ("release option", "--release-us"),
                        ("no run folder", "SIGNOFF_DIR")):
        assert_refused(results[name], words)
        assert results[name].stdout == "", name
    with pytest.raises(MeasureError, match="startup_low_half.txt"):
        startup.measure(full_only)
    with pytest.raises(MeasureError, match="no wrdata file"):
        startup.measure(tmp_path / "absent", ("full",))


# ----------------------------------------------------------------------
# Power-down listing
# ----------------------------------------------------------------------

def test_pd_listing_from_sample():
    result = finish({"pd": start_module(PD, "--log", SAMPLE)})["pd"]
    assert result.returncode == 0, result.stderr
    assert only_figures_hold_equals(result.stdout)
    assert printed(result.stdout) == {"device_max_na": pytest.approx(31157.9)}
    lines = result.stdout.splitlines()
    assert lines[0].endswith("largest xdut.xrb1")
    assert [line.split()[0] for line in lines[1:6]] == ["xdut.xrb1", "xdut.xlb0", "x1.xrb1", "x1.xlb0", "x1.xlb2"]
    assert lines[1].split()[1:] == ["3.116e+04", "nA"]


def test_pd_listing_limited_to_top(tmp_path):
    devices = {f"xdut.xm{number}": {"ids": -number * 1e-9 if number % 2 else number * 1e-9}
               for number in (7, 3, 20, 11, 1, 15, 9, 4, 18, 12, 2, 6, 16, 8, 19, 5, 14, 10, 13, 17)}
    log = write_log(tmp_path / "run", "No. of Data Rows : 1\n" + show_section("pd", devices))
    results = finish({"default": start_module(PD, env={"SIGNOFF_DIR": str(log.parent)}),
                      "three": start_module(PD, "--log", log, "--top", 3)})
    for result in results.values():
        assert result.returncode == 0, result.stderr
        assert printed(result.stdout) == {"device_max_na": pytest.approx(20)}
    assert len(results["default"].stdout.splitlines()) == 1 + 15 + 1
    listed = [line.split()[0] for line in results["three"].stdout.splitlines()[1:4]]
    assert listed == ["xdut.xm20", "xdut.xm19", "xdut.xm18"]


PD_REFUSALS = {
    "other section": (SAMPLE_TEXT.replace("---- show pd", "---- show op"),   "no '---- show pd'"),
    "no mos device": (SAMPLE_TEXT.split(" PSP103VA")[0],                       "holds no device"),
    "garbled line":  (SAMPLE_TEXT.replace(PSP_ROW, PSP_ROW.rsplit(" ", 1)[0]), "values for 3 devices"),
    "garbled value": (SAMPLE_TEXT.replace("3.11579e-05", "3.11579e-0S"),       "neither a number"),
}


def test_pd_refusals(tmp_path):
    runs = {name: start_module(PD, "--log", write_log(tmp_path / name.replace(" ", "_"), text))
            for name, (text, _) in PD_REFUSALS.items()}
    (tmp_path / "empty").mkdir()
    runs["missing log"] = start_module(PD, env={"SIGNOFF_DIR": str(tmp_path / "empty")})
    runs["no run folder"] = start_module(PD, unset=("SIGNOFF_DIR",))
    results = finish(runs)
    for name, (text, words) in PD_REFUSALS.items():
        assert_refused(results[name], words)
        with pytest.raises(MeasureError, match=re.escape(words)):
            powerdown.measure(text)
    assert_refused(results["missing log"], "no run log")
    with pytest.raises(MeasureError, match="no run log"):
        spiceout.read_log(tmp_path / "absent.log")
    assert_refused(results["no run folder"], "SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="no run log"):
        spiceout.read_log(tmp_path / "empty" / "run.log")


# ----------------------------------------------------------------------
# OTA gain and booster regions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gains, worst", [((52.0, 55.0, 58.0), "0v45"), ((58.0, 55.0, 52.0), "0v75")])
@pytest.mark.parametrize("first_gds, second_gds", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_least_gain_level_and_gmgds(gains, worst, first_gds, second_gds):
    levels = {label: {BOOSTERS[0]: point(0.5, gds=first_gds * (2 if label != worst else 1)),
                      BOOSTERS[1]: point(0.5, gds=second_gds * (2 if label != worst else 1))}
              for label in otagain.LEVELS}
    figures, lines = otagain.measure(gain_log(gains, levels), BOOSTERS)
    assert figures["gain_min_db"] == 52.0
    assert figures["gain_max_db"] == 58.0
    assert lines[1].startswith(f"least gain at {otagain.LEVELS[worst]:.2f} V output")
    assert figures["booster_gmgds_min"] == pytest.approx(4e-5 / max(first_gds, second_gds))


@pytest.mark.parametrize("margin_mv, region", [(-1, "triode"), (1, "saturated")])
def test_booster_margin_edges(margin_mv, region):
    levels = {label: {BOOSTERS[0]: point(0.5), BOOSTERS[1]: point(0.3 + margin_mv * 1e-3 if label == "0v75" else 0.5)}
              for label in otagain.LEVELS}
    figures, lines = otagain.measure(gain_log((58.0, 55.0, 52.0), levels), BOOSTERS)
    assert figures["booster_margin_mv_min"] == pytest.approx(margin_mv, abs=1e-9)
    row = next(line for line in lines if line.strip().startswith(BOOSTERS[1]))
    assert row.split()[3] == region
    assert lines[-1] == f"least margin: {BOOSTERS[1]} at 0.75 V output"


@pytest.mark.parametrize("first, second", [(0.31, 0.35), (0.35, 0.31)])
def test_least_margin_over_the_swing(first, second):
    levels = {label: {BOOSTERS[0]: point(0.5), BOOSTERS[1]: point(0.5)} for label in otagain.LEVELS}
    levels["0v60"] = {BOOSTERS[0]: point(first), BOOSTERS[1]: point(second)}
    figures, lines = otagain.measure(gain_log((52.0, 55.0, 58.0), levels), BOOSTERS)
    assert figures["booster_margin_mv_min"] == pytest.approx(10)
    assert lines[-1] == f"least margin: {BOOSTERS[0] if first < second else BOOSTERS[1]} at 0.60 V output"
    assert all("triode" not in line for line in lines)


def test_pmos_booster_vds_taken_as_magnitude():
    levels = {label: {BOOSTERS[0]: point(-0.35, vdss=0.2), BOOSTERS[1]: point(0.5)} for label in otagain.LEVELS}
    figures, _ = otagain.measure(gain_log(levels=levels), BOOSTERS)
    assert figures["booster_margin_mv_min"] == pytest.approx(150)


def test_gain_printed(tmp_path):
    log = write_log(tmp_path / "run", gain_log())
    result = finish({"gain": start_module(GAIN, "--boosters", ",".join(BOOSTERS),
                                          env={"SIGNOFF_DIR": str(log.parent)})})["gain"]
    assert result.returncode == 0, result.stderr
    assert only_figures_hold_equals(result.stdout)
    assert list(printed(result.stdout)) == ["gain_min_db", "gain_max_db", "booster_gmgds_min", "booster_margin_mv_min",
                                            "offset_mv"]


def test_offset_record():
    """An OTA with 3.2 mV of offset: outputs balance at -3.2 mV and lie 0.3 V apart 0.17 mV either side."""
    offsets = (-3.37e-3, -3.2e-3, -3.03e-3)
    figures, lines = otagain.measure(gain_log(offsets=offsets), BOOSTERS)
    assert figures["offset_mv"] == pytest.approx(-3.2)
    assert lines[0] == "offset: -3.2000 mV at balanced outputs"
    assert figures["gain_min_db"] == 52.0


@pytest.mark.parametrize("offsets", [(-0.1e-3, -0.2e-3, 0.1e-3), (-0.1e-3, 0.2e-3, 0.1e-3),
                                     (0.17e-3, 0.0, -0.17e-3), (0.0, 0.0, 0.17e-3)])
def test_balancing_inputs_out_of_order(offsets):
    with pytest.raises(MeasureError, match="not rising with the output"):
        otagain.measure(gain_log(offsets=offsets), BOOSTERS)


def without_booster(label):
    levels = {name: {booster: point(0.5) for booster in BOOSTERS} for name in otagain.LEVELS}
    del levels[label][BOOSTERS[1]]
    return gain_log(levels=levels)


GAIN_TEXT = gain_log()

GAIN_REFUSALS = {
    "missing booster": (without_booster("0v60"),                                 "no device xdut.xota.xba2"),
    "missing section": (GAIN_TEXT.replace("---- show 0v60", "---- show 0v66"),   "no '---- show 0v60'"),
    "missing gain":    (GAIN_TEXT.replace("gain_0v75 = ", "gain_0v57 = "),       "gain_0v75"),
    "garbled gain":    (GAIN_TEXT.replace("gain_0v60 = 5.5", "gain_0v60 = 5x5"), "gain_0v60"),
    "missing offset":  (GAIN_TEXT.replace("offset_0v60 ", "offset_0v66 "),       "offset_0v60"),
    "garbled offset":  (re.sub(r"offset_0v45( +)=  -", r"offset_0v45\1=  --", GAIN_TEXT), "offset_0v45"),
    "missing vdss":    (re.sub(r"\n +vdss .*", "", GAIN_TEXT),                   "has no vdss"),
    "negative gds":    (GAIN_TEXT.replace("1e-06", "-1e-06"),                    "not positive"),
    "zero vdss":       (gain_log(levels={label: {BOOSTERS[0]: point(0.5, vdss=0.0), BOOSTERS[1]: point(0.5)}
                                         for label in otagain.LEVELS}),           "has vdss 0, not positive"),
}


def test_gain_refusals(tmp_path):
    boosters = ",".join(BOOSTERS)
    runs = {name: start_module(GAIN, "--boosters", boosters, "--log",
                               write_log(tmp_path / name.replace(" ", "_"), text))
            for name, (text, _) in GAIN_REFUSALS.items()}
    runs["missing log"] = start_module(GAIN, "--boosters", boosters, "--log", tmp_path / "absent.log")
    results = finish(runs)
    for name, (text, words) in GAIN_REFUSALS.items():
        assert_refused(results[name], words)
        with pytest.raises(MeasureError, match=re.escape(words)):
            otagain.measure(text, BOOSTERS)
    assert_refused(results["missing log"], "no run log")
    with pytest.raises(MeasureError, match="no run log"):
        spiceout.read_log(tmp_path / "absent.log")


def test_stepping_warnings_pass_and_failed_fallback_fails():
    """gmin and source stepping may fail on the way; an operating point that never converged may not."""
    warnings = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    figures, _ = otagain.measure(warnings + GAIN_TEXT, BOOSTERS)
    assert figures["gain_max_db"] == 58.0
    failed = warnings + "Error: The operating point could not be simulated successfully.\n" + GAIN_TEXT
    with pytest.raises(MeasureError, match="operating point"):
        otagain.measure(failed, BOOSTERS)
