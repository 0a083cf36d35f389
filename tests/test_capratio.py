# ----------------------------------------------------------------------
# test_capratio.py  Capacitor ratio bench and charge-equation k
# ----------------------------------------------------------------------

import json
import re
import tomllib

import pytest
from conftest import CASES, ROOT, assert_refused, finish, start_module

from sercaplayout import tech
from sercaplayout.measure import capratio

MODULE  = "sercaplayout.measure.capratio"
INPUTS  = CASES / "capratio"
ARRAYS  = INPUTS / "cap_arrays.json"
IDEAL   = INPUTS / "cap_arrays.spice"
SMALL   = INPUTS / "cap_small.json"
K       = 9 / 14
FEMTO   = 1e-15

# cap_cmim by hand: 1.5 fF/um2 of area (0.9 of it at bcs) plus 0.04 fF/um of edge
UNIT_12     = 1.5e-15 * 144 + 40e-18 * 2 * 24          # 217.92 fF
UNIT_12_BCS = 0.9 * 1.5e-15 * 144 + 40e-18 * 2 * 24    # 196.32 fF
UNIT_10     = 1.5e-15 * 100 + 40e-18 * 2 * 20          # 151.60 fF
CM          = 14 * UNIT_12
CN          = 9 * UNIT_12
UNITS       = {"cm": 14, "cn": 9, "ch": 9, "cc": 4, "cs": 4}
SIZE        = {"cm": UNIT_12, "cn": UNIT_12, "ch": UNIT_12, "cc": UNIT_10, "cs": UNIT_10}


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def header(folder, corner="typ"):
    models = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    path = folder / f"header_{corner}.spice"
    path.write_text(f"* capacitor corner {corner}\n.lib {models / 'cornerCAP.lib'} cap_{corner}\n.temp 27\n")
    return path


def with_wiring(folder, name, lines, source=IDEAL):
    """A copy of a case netlist with extra wiring capacitors before its .ends."""
    text = source.read_text()
    closing = text.rindex(".ends")
    path = folder / f"{name}.spice"
    path.write_text(text[:closing] + "\n".join(lines) + "\n" + text[closing:])
    return path


def offset(net, fraction):
    """A wiring capacitor across a group's plates that raises its unit value by a fraction."""
    group = net.split("_")[0]
    value = fraction * UNITS[group] * SIZE[group]
    return f"Cx_{net} {net}_top {net}_bot {value:.12g}"


def measure(folder, netlist, corner="typ", cell="cap_arrays", pin_list=ARRAYS):
    return capratio.measure(cell, pin_list, netlist, header(folder, corner), folder / "run")


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def run_args(tmp_path, netlist, pin_list=ARRAYS, name="run", corner_header=None):
    return ("cap_arrays", "--pins", pin_list, "--netlist", netlist, "--header", corner_header or header(tmp_path),
            "--workdir", tmp_path / name)


def specified_maximum():
    limits = tomllib.loads((ROOT / "signoff" / "allpass.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["figure"] == "capratio.worst_error_pct")
    return row["max"]


# ----------------------------------------------------------------------
# Ideal arrays
# ----------------------------------------------------------------------

def test_ideal_arrays_from_signoff_environment(tmp_path):
    environment = {"SIGNOFF_NETLIST": str(IDEAL), "SIGNOFF_HEADER": str(header(tmp_path)),
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    result = finish({"ideal": start_module(MODULE, "cap_arrays", "--pins", ARRAYS, env=environment)})["ideal"]
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = printed(result.stdout)
    assert len(figures) == len(result.stdout.splitlines())
    assert figures["worst_error_pct"] == pytest.approx(0, abs=1e-6)
    for name in ("error_pct_main", "error_pct_cmfb"):
        assert figures[name] == pytest.approx(0, abs=1e-6)
    for name in ("k_pole_p", "k_zero_p", "k_effective_p", "k_pole_n", "k_zero_n", "k_effective_n", "k_effective"):
        assert figures[name] == pytest.approx(K, abs=1e-9), name


@pytest.mark.parametrize("corner, unit", [("typ", UNIT_12), ("bcs", UNIT_12_BCS)])
def test_main_array_against_hand_value(tmp_path, corner, unit):
    assert UNIT_12 == pytest.approx(217.92e-15)
    figures = measure(tmp_path, IDEAL, corner)
    for group in ("cm", "cn", "ch"):
        for side in ("p", "n"):
            capacitance = figures[f"unit_fF_{group}_{side}"] * FEMTO * UNITS[group]
            assert capacitance == pytest.approx(UNITS[group] * unit, rel=1e-3), f"{group}_{side}"


def test_arrays_without_section_give_ratio_figures_only(tmp_path):
    data = json.loads(ARRAYS.read_text())
    del data["arrays"][0]["section"]
    pin_list = tmp_path / "no_section.json"
    pin_list.write_text(json.dumps(data))
    netlist = with_wiring(tmp_path, "cmfb_off", [offset("cs_p", 0.004)])
    figures = measure(tmp_path, netlist, pin_list=pin_list)
    assert not any(name.startswith("k_") for name in figures)
    assert figures["worst_error_pct"] == pytest.approx(0.4, rel=1e-6)


# ----------------------------------------------------------------------
# Charge equation with synthetic couplings
# ----------------------------------------------------------------------

def test_summing_node_to_own_output_raises_pole(tmp_path):
    netlist = with_wiring(tmp_path, "to_output", ["Cx cn_p_top ch_p_bot 1e-15"])
    figures = measure(tmp_path, netlist)
    rise = (CN + FEMTO) / (CM + FEMTO) - CN / CM
    assert rise == pytest.approx(1.17e-4, rel=1e-2)
    assert figures["k_pole_p"] - K == pytest.approx(rise, rel=1e-6)
    assert figures["k_zero_p"] == pytest.approx(K, abs=1e-12)
    assert 0 < figures["k_effective_p"] - K < rise
    assert 0 < figures["k_effective"] - K < rise
    for name in ("k_pole_n", "k_zero_n", "k_effective_n"):
        assert figures[name] == pytest.approx(K, abs=1e-12)


def test_cn_top_to_own_bottom_moves_pole_and_zero(tmp_path):
    netlist = with_wiring(tmp_path, "own_plates", ["Cx cn_p_top cn_p_bot 1e-15", "Cy cn_n_top cn_n_bot 1e-15"])
    figures = measure(tmp_path, netlist)
    rise = FEMTO / CM
    assert rise == pytest.approx(3.28e-4, rel=1e-2)
    for name in ("k_pole_p", "k_zero_p", "k_effective_p", "k_pole_n", "k_zero_n", "k_effective_n", "k_effective"):
        assert figures[name] - K == pytest.approx(rise, rel=1e-6), name


# ----------------------------------------------------------------------
# Worst of groups and arrays, and the limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("cm_p", "cc_n"), ("cc_n", "cm_p"), ("cm_p", "cn_n"), ("cn_n", "cm_p")])
def test_worst_error_picked_either_way(tmp_path, first, second):
    netlist = with_wiring(tmp_path, "unequal", [offset(first, 0.006), offset(second, 0.003)])
    figures = measure(tmp_path, netlist)
    arrays = {"cm": "main", "cn": "main", "cc": "cmfb"}
    expected = {"main": 0.0, "cmfb": 0.0}
    for net, error in ((second, 0.3), (first, 0.6)):
        expected[arrays[net[:2]]] = error
    for array, error in expected.items():
        assert figures[f"error_pct_{array}"] == pytest.approx(error, rel=1e-6, abs=1e-9)
    assert figures["worst_error_pct"] == pytest.approx(0.6, rel=1e-6)


def test_limit_edges_printed(tmp_path):
    cases = {"past": 0.0101, "inside": 0.0099}
    runs = {name: start_module(MODULE, *run_args(tmp_path, with_wiring(tmp_path, name, [offset("cm_p", fraction)]),
                                                 name=name))
            for name, fraction in cases.items()}
    results = finish(runs)
    maximum = specified_maximum()
    for name, fraction in cases.items():
        assert results[name].returncode == 0, results[name].stderr
        worst = printed(results[name].stdout)["worst_error_pct"]
        assert worst == pytest.approx(fraction * 100, rel=1e-6)
    assert printed(results["past"].stdout)["worst_error_pct"] > maximum
    assert printed(results["inside"].stdout)["worst_error_pct"] < maximum


# ----------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------

def test_bad_inputs_refused(tmp_path):
    empty_group = tmp_path / "empty_group.spice"
    empty_group.write_text("".join(line for line in IDEAL.read_text().splitlines(keepends=True)
                                   if not line.startswith("X") or "cs_n_top cs_n_bot" not in line))
    data = json.loads(ARRAYS.read_text())
    data["arrays"][1]["section"] = {"m": "cc", "n": "cs", "h": "cs"}
    two_sections = tmp_path / "two_sections.json"
    two_sections.write_text(json.dumps(data))
    no_models = tmp_path / "no_models.spice"
    no_models.write_text("* a header without the capacitor library\n.temp 27\n")
    cases = {
        "garbled netlist": (run_args(tmp_path, INPUTS / "garbled.spice", name="a"), {}, "no .ends"),
        "broken line":     (run_args(tmp_path, INPUTS / "broken_line.spice", name="b"), {}, "cw0"),
        "missing netlist": (run_args(tmp_path, INPUTS / "absent.spice", name="c"), {}, "no netlist"),
        "missing pins":    (run_args(tmp_path, IDEAL, INPUTS / "absent.json", name="d"), {}, "no pin list"),
        "garbled pins":    (run_args(tmp_path, IDEAL, INPUTS / "garbled.json", name="e"), {}, "not valid JSON"),
        "absent net":      (run_args(tmp_path, IDEAL, INPUTS / "absent_net.json", name="f"), {}, "cm_p_bottom"),
        "other cell":      (run_args(tmp_path, IDEAL, SMALL, name="g"), {}, "cap_small"),
        "two sections":    (run_args(tmp_path, IDEAL, two_sections, name="l"), {}, "2 arrays"),
        "empty group":     (run_args(tmp_path, empty_group, name="h"), {}, "cs_n"),
        "no models":       (run_args(tmp_path, IDEAL, name="j", corner_header=no_models), {}, "cap_cmim"),
        "missing header":  (run_args(tmp_path, IDEAL, name="k", corner_header=tmp_path / "absent"), {},
                            "no corner header"),
        "no variable":     (("cap_arrays", "--pins", ARRAYS, "--header", header(tmp_path)),
                            {"SIGNOFF_DIR": str(tmp_path / "i")}, "SIGNOFF_NETLIST"),
    }
    runs = {name: start_module(MODULE, *args, env=env, unset=("SIGNOFF_NETLIST",))
            for name, (args, env, _) in cases.items()}
    results = finish(runs)
    for name, (_, _, word) in cases.items():
        assert_refused(results[name], word)
        assert results[name].stdout == "", f"{name}: figures printed before the failure"


# ----------------------------------------------------------------------
# Second source: the matrix by hand for a small case
# ----------------------------------------------------------------------

def hand_matrix():
    """Mutual capacitance of cap_small.spice: units, wiring, the floating wire1, substrate at ground."""
    return {
        ("cm_p_top", "cm_p_bot"): 2 * UNIT_12 + 0.31e-15,
        ("cm_n_top", "cm_n_bot"): 2 * UNIT_12,
        ("cn_p_top", "cn_p_bot"): UNIT_12 + 0.17e-15,
        ("cn_n_top", "cn_n_bot"): UNIT_12,
        ("ch_p_top", "ch_p_bot"): UNIT_12,
        ("ch_n_top", "ch_n_bot"): UNIT_12,
        ("cn_p_top", "ch_p_bot"): 2e-15 * 1e-15 / 3e-15,
        ("cm_n_top", "cm_p_bot"): 0.4e-15,
        ("cm_n_top", "cn_n_top"): 0.25e-15,
        ("ch_n_top", "main_dummy"): 0.6e-15,
    }


def test_small_matrix_against_hand_sum(tmp_path):
    ports, text = capratio.read_netlist(INPUTS / "cap_small.spice", "cap_small")
    matrix = capratio.capacitance_matrix("cap_small", ports, text, header(tmp_path), tmp_path / "run")
    hand = hand_matrix()
    for i, a in enumerate(ports):
        for j, b in enumerate(ports):
            if i == j:
                continue
            expected = hand.get((a, b), hand.get((b, a), 0.0))
            assert matrix[i, j] == pytest.approx(expected, abs=1e-21, rel=1e-6), f"{a} to {b}"


def test_small_case_k_by_hand(tmp_path):
    figures = measure(tmp_path, INPUTS / "cap_small.spice", cell="cap_small", pin_list=SMALL)
    hand = hand_matrix()
    m_p = hand[("cm_p_top", "cm_p_bot")]
    n_p = hand[("cn_p_top", "cn_p_bot")]
    h_p = hand[("cn_p_top", "ch_p_bot")]
    m_n = hand[("cm_n_top", "cm_n_bot")] - hand[("cm_n_top", "cm_p_bot")]
    n_n = hand[("cn_n_top", "cn_n_bot")]
    assert figures["k_pole_p"] == pytest.approx((n_p + h_p) / (m_p + h_p), rel=1e-9)
    assert figures["k_zero_p"] == pytest.approx(n_p / m_p, rel=1e-9)
    assert figures["k_pole_n"] == pytest.approx(n_n / m_n, rel=1e-9)
    assert figures["k_zero_n"] == pytest.approx(n_n / m_n, rel=1e-9)


# ----------------------------------------------------------------------
# Phase fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("k", [-0.5, 0.3, K, 0.95])
def test_fit_recovers_allpass_k(k):
    assert capratio.fit_allpass(capratio.TONES, capratio.allpass(k, capratio.TONES)) == pytest.approx(k, abs=1e-12)


def test_fit_lies_between_pole_and_zero():
    coefficients = {"A_y": 1.0, "A_x": 0.64, "B_x": 1.0, "B_y": 0.65}
    response = capratio.section_response(coefficients, capratio.TONES)
    fitted = capratio.fit_allpass(capratio.TONES, response)
    assert 0.64 < fitted < 0.65
