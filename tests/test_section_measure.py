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

VCM      = 0.6      # V
RELEASE  = 20.0     # us
CHANGE   = 25.5     # us, x changes at the first 0.5 us instant after release + 5 us
END      = 60.0     # us
GRID     = 0.01     # us
STEP     = 0.2      # V
BAND     = 0.01
K        = 9 / 14
BOOSTERS = ("xdut.xota.xba1", "xdut.xota.xba2")

SAMPLE_TEXT = SAMPLE.read_text()
PSP_ROW     = "        ids           1.83234e-06           1.83243e-06           1.83211e-06"


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def held_input(start, step=STEP, change=CHANGE):
    return lambda t: np.where(t >= change, start + step, start)


def decay(amplitude, tau):
    return lambda t: np.where(t > RELEASE, amplitude * np.exp(-(t - RELEASE) / tau), amplitude)


def section_outputs(start, step=STEP, ratio=1.0, residue_p=None, residue_n=None, change=CHANGE):
    """Settled outputs that follow the section's step response, ratio times -k dx at first, plus residues."""
    def side(sign, residue):
        def value(t):
            periods = np.maximum(np.floor(t - change), 0)
            response = np.where(t >= change, 1 - (1 + K * ratio) * K ** periods, 0)
            extra = residue(t) if residue else 0
            return VCM + sign * (start + step * response) / 2 + extra
        return value
    return side(1, residue_p), side(-1, residue_n)


def write_record(path, outp, outn, xd, end=END, names=("v(outp)", "v(outn)", "v(inp)", "v(inn)")):
    time = np.arange(round(end / GRID) + 1) * GRID
    vectors = {"v(outp)": outp(time), "v(outn)": outn(time), "v(inp)": VCM + xd(time) / 2,
               "v(inn)": VCM - xd(time) / 2}
    columns = [time * 1e-6] + [vectors[name] for name in names]
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(("time",) + tuple(names))] + rows) + "\n")
    return path


def write_case(folder, case, size="full", outputs=None, change=CHANGE, **options):
    start = {"vcmo": 0.0, "held": STEP}[case]
    outp, outn = outputs or section_outputs(start)
    return write_record(startup.record_path(folder, case, size), outp, outn, held_input(start, change=change),
                        **options)


def write_settled(folder, sizes=startup.SIZES):
    folder.mkdir(exist_ok=True)
    for size in sizes:
        for case in startup.CASES:
            write_case(folder, case, size)
    return folder


def sequence_outputs(start, change, k=K):
    """y[n] = x[n-1] + k (y[n-1] - x[n]) per side, updated at each 0.5 us instant from a zero state at release."""
    updates = np.arange(RELEASE + 0.5, END, 1.0)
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
            return VCM + sign * np.where(index >= 0, values[np.maximum(index, 0)], 0.0)
        return value
    return side(1), side(-1)


def first_read_at_or_after(crossing):
    """Settle time of a read grid at 0.48 and 0.98 of each period, counted from the release."""
    return math.ceil(round((crossing - 0.48) / 0.5, 9)) * 0.5 + 0.48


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


def gain_log(gains=(52.0, 55.0, 58.0), levels=None):
    """A gain deck's log: per level a gain line and a show section of the boosters and one mirror device."""
    levels = levels or {label: {booster: point(0.5) for booster in BOOSTERS} for label in otagain.LEVELS}
    text = "Circuit: * gain bench\n"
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
    assert names == ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    assert data.shape == (round(END / GRID) + 1, 5)
    assert data[-1, 0] == pytest.approx(END * 1e-6)
    assert data[0, 3] - data[0, 4] == pytest.approx(STEP)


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
# Start-up: settle times against hand counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tau_p, tau_n", [(1.0, 0.6), (0.6, 1.0)])
def test_exponential_settle_against_hand_count(tmp_path, tau_p, tau_n):
    outputs = section_outputs(0.0, residue_p=decay(0.1, tau_p), residue_n=decay(-0.1, tau_n))
    result = startup.measure_case(write_case(tmp_path, "vcmo", outputs=outputs))
    expected = {side: first_read_at_or_after(tau * math.log(0.1 / (BAND * VCM)))
                for side, tau in (("p", tau_p), ("n", tau_n))}
    assert sorted(expected.values()) == pytest.approx([1.98, 2.98])
    assert result["settle_p"] == pytest.approx(expected["p"])
    assert result["settle_n"] == pytest.approx(expected["n"])
    assert result["settle"] == pytest.approx(2.98)
    assert not result["failed"]


def test_section_sequence_against_hand_count(tmp_path):
    late = CHANGE + 5
    path = write_case(tmp_path, "held", outputs=sequence_outputs(STEP, late), change=late)
    result = startup.measure_case(path, startup.Conditions(step_after_us=10))

    # Update n holds from release + n - 0.5 us; the 0.98 read follows 0.48 us later.
    periods = {side: math.ceil(math.log(BAND * steady / 0.1) / math.log(K))
               for side, steady in (("p", 0.7), ("n", 0.5))}
    assert periods == {"p": 7, "n": 7}
    assert result["settle_p"] == pytest.approx(periods["p"] - 0.02)
    assert result["settle_n"] == pytest.approx(periods["n"] - 0.02)
    assert abs(result["ratio"] - 1) < 0.01


def test_sequence_unsettled_at_the_step(tmp_path):
    path = write_case(tmp_path, "held", outputs=sequence_outputs(STEP, CHANGE))
    result = startup.measure_case(path)
    assert 0.1 * K ** 5 > BAND * 0.7
    assert result["settle"] == pytest.approx(25.48 - RELEASE + 1)
    assert not result["failed"]


@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_common_mode_shift_after_the_step(tmp_path, shift):
    """Outputs settled before the step stay settled when the common mode moves with the output level."""
    def moved(t):
        return np.where(t >= CHANGE, shift, 0.0)

    outputs = section_outputs(STEP, residue_p=moved, residue_n=moved)
    result = startup.measure_case(write_case(tmp_path, "held", outputs=outputs))
    assert abs(shift) > BAND * 0.5 / 2
    assert result["settle_p"] == pytest.approx(0.48)
    assert result["settle_n"] == pytest.approx(0.48)


@pytest.mark.parametrize("change, unsettled", [(0.0016, True), (0.0014, False)])
def test_common_mode_drift_edge(tmp_path, change, unsettled):
    """A common mode that moves by more than a quarter of the band over the last period has not settled."""
    def ramp(t):
        return np.where(t > RELEASE, -change * np.minimum(t - RELEASE, 5.5), 0.0)

    outputs = section_outputs(0.0, residue_p=ramp, residue_n=ramp)
    result = startup.measure_case(write_case(tmp_path, "vcmo", outputs=outputs))
    assert (result["settle"] == pytest.approx(25.48 - RELEASE + 1)) == unsettled


@pytest.mark.parametrize("fraction, settle", [(0.0101, 3.98), (0.0099, 0.48), (-0.0101, 3.98), (-0.0099, 0.48)])
def test_band_edges(tmp_path, fraction, settle):
    def bump(t):
        return np.where((t > 23.3) & (t < 23.7), fraction * VCM, 0.0)

    result = startup.measure_case(write_case(tmp_path, "vcmo", outputs=section_outputs(0.0, residue_n=bump)))
    assert result["settle_n"] == pytest.approx(settle)
    assert result["settle_p"] == pytest.approx(0.48)


@pytest.mark.parametrize("ratio, fails", [(0.89, True), (0.91, False), (1.11, True), (1.09, False)])
def test_step_ratio_edges(tmp_path, ratio, fails):
    result = startup.measure_case(write_case(tmp_path, "held", outputs=section_outputs(STEP, ratio=ratio)))
    assert result["ratio"] == pytest.approx(ratio, abs=1e-6)
    assert result["failed"] == fails
    assert result["settle"] == pytest.approx(END - RELEASE if fails else 0.48)


def test_failed_step_check_printed(tmp_path):
    folder = write_settled(tmp_path / "run", sizes=("full",))
    write_case(folder, "held", outputs=section_outputs(STEP, ratio=0.89))
    result = finish({"run": start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})})["run"]
    assert result.returncode == 0, result.stderr
    assert "step check failed in held full: ratio 0.89\n" in result.stdout
    figures = printed(result.stdout)
    assert figures["settle_us"] == pytest.approx(END - RELEASE)
    assert figures["settle_us_held"] == pytest.approx(END - RELEASE)
    assert figures["settle_us_vcmo"] == pytest.approx(0.48)
    assert figures["step_ratio_held"] == pytest.approx(0.89, abs=1e-5)


# ----------------------------------------------------------------------
# Start-up: worst case and printed figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tau_vcmo, tau_held", [(1.0, 0.6), (0.6, 1.0)])
def test_worst_case_picked_either_way(tmp_path, tau_vcmo, tau_held):
    for case, tau in (("vcmo", tau_vcmo), ("held", tau_held)):
        start = {"vcmo": 0.0, "held": STEP}[case]
        write_case(tmp_path, case, outputs=section_outputs(start, residue_p=decay(0.1, tau), residue_n=decay(-0.1, tau)))
    figures, _ = startup.measure(tmp_path, ("full",))
    expected = {case: first_read_at_or_after(tau * math.log(0.1 / (BAND * (VCM - start / 2))))
                for case, tau, start in (("vcmo", tau_vcmo, 0.0), ("held", tau_held, STEP))}
    assert expected["vcmo"] != expected["held"]
    assert figures["settle_us_vcmo"] == pytest.approx(expected["vcmo"])
    assert figures["settle_us_held"] == pytest.approx(expected["held"])
    assert figures["settle_us"] == pytest.approx(max(expected.values()))


def test_all_sizes_printed(tmp_path):
    folder = write_settled(tmp_path / "run")
    write_case(folder, "vcmo", "half", outputs=section_outputs(0.0, residue_p=decay(0.1, 1.0)))
    write_case(folder, "held", "quarter", outputs=section_outputs(STEP, residue_n=decay(0.1, 0.6)))
    runs = {"all": start_module(STARTUP, env={"SIGNOFF_DIR": str(folder)}),
            "full": start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})}
    results = finish(runs)
    for result in results.values():
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        assert only_figures_hold_equals(result.stdout)
    figures = printed(results["all"].stdout)
    assert list(figures) == ["settle_us", "settle_us_half", "settle_us_quarter", "settle_us_vcmo", "settle_us_held",
                             "step_ratio_vcmo", "step_ratio_held"]
    assert figures["settle_us"] == pytest.approx(0.48)
    assert figures["settle_us_half"] == pytest.approx(2.98)
    assert figures["settle_us_quarter"] == pytest.approx(first_read_at_or_after(0.6 * math.log(0.1 / (BAND * 0.5))))
    assert list(printed(results["full"].stdout)) == ["settle_us", "settle_us_vcmo", "settle_us_held",
                                                     "step_ratio_vcmo", "step_ratio_held"]


# ----------------------------------------------------------------------
# Start-up: refusals
# ----------------------------------------------------------------------

def no_step(folder):
    write_record(startup.record_path(folder, "held", "full"), *section_outputs(STEP, step=0),
                 held_input(STEP, step=0))


def large_step(folder):
    write_record(startup.record_path(folder, "held", "full"), *section_outputs(STEP, step=0.35),
                 held_input(STEP, step=0.35))


def with_nan(folder):
    path = startup.record_path(folder, "held", "full")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")


STARTUP_REFUSALS = {
    "missing file":    (lambda f: startup.record_path(f, "held", "full").unlink(), "startup_held_full.txt"),
    "garbled file":    (lambda f: shutil.copy(GARBLED, startup.record_path(f, "held", "full")),
                        "startup_held_full.txt:4: not a number"),
    "missing column":  (lambda f: write_case(f, "held", names=("v(outp)", "v(outn)", "v(inp)")), "v(inn)"),
    "nan":             (with_nan, "NaN"),
    "no step":         (no_step, "no input step"),
    "large step":      (large_step, "input step of 0.35"),
    "short record":    (lambda f: write_case(f, "held", end=26.5), "too short"),
}


def test_startup_refusals(tmp_path):
    runs, folders = {}, {}
    for name, (spoil, _) in STARTUP_REFUSALS.items():
        folder = write_settled(tmp_path / name.replace(" ", "_"), sizes=("full",))
        spoil(folder)
        folders[name] = folder
        runs[name] = start_module(STARTUP, "--sizes", "full", env={"SIGNOFF_DIR": str(folder)})
    runs["absent size"] = start_module(STARTUP, env={"SIGNOFF_DIR": str(write_settled(tmp_path / "full_only",
                                                                                      sizes=("full",)))})
    runs["no run folder"] = start_module(STARTUP, unset=("SIGNOFF_DIR",))
    results = finish(runs)
    for name, (_, words) in STARTUP_REFUSALS.items():
        assert_refused(results[name], words)
        assert results[name].stdout == "", name
        with pytest.raises(MeasureError, match=re.escape(words)):
            startup.measure(folders[name], ("full",))
    assert_refused(results["absent size"], "startup_vcmo_half.txt")
    assert_refused(results["no run folder"], "SIGNOFF_DIR")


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
    assert lines[0].startswith(f"least gain at {otagain.LEVELS[worst]:.2f} V output")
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
    assert list(printed(result.stdout)) == ["gain_min_db", "gain_max_db", "booster_gmgds_min", "booster_margin_mv_min"]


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
    "missing vdss":    (re.sub(r"\n +vdss .*", "", GAIN_TEXT),                   "has no vdss"),
    "negative gds":    (GAIN_TEXT.replace("1e-06", "-1e-06"),                    "not positive"),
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
