# ----------------------------------------------------------------------
# test_rules.py  device_under_array and guard_ring_closed
# ----------------------------------------------------------------------

import json
import re
import shutil
import tomllib

import gdstk
import pytest
from conftest import BUILD, CASES, built, cell_names, finish, read_pins, start_module

from sercaplayout import rules, tech
from sercaplayout.layout import GDS_TIMESTAMP

RULE_CASES = CASES / "rules"
PARTS      = RULE_CASES / "parts"
ERRORS     = RULE_CASES / "errors"
CASE_NAMES = sorted(path.stem for path in RULE_CASES.glob("*.toml"))
ORDERS     = {"drawn": False, "reversed": True}

# ----------------------------------------------------------------------
# Cases drawn from their descriptions
# ----------------------------------------------------------------------


def read_case(path):
    """Layers, labels, rings, child cell and expectations of a case, parts first."""
    data = tomllib.loads(path.read_text())
    case = {"layers": {}, "labels": [], "rings": [], "child": data.get("child"),
            "expect": data.get("expect", {})}
    for part in data.get("include", []):
        included = read_case(PARTS / part)
        for layer, boxes in included["layers"].items():
            case["layers"].setdefault(layer, []).extend(boxes)
        case["labels"] += included["labels"]
        case["rings"]  += included["rings"]
    for layer, boxes in data.get("layers", {}).items():
        case["layers"].setdefault(layer, []).extend(boxes)
    case["labels"] += data.get("label", [])
    case["rings"]  += data.get("ring", [])
    return case


def spec(layer):
    return rules.MARKERS.get(layer) or tech.LAYERS[layer]


def add_shapes(cell, layers, reverse):
    shapes = [(layer, box) for layer, boxes in layers.items() for box in boxes]
    for layer, box in reversed(shapes) if reverse else shapes:
        number, datatype = spec(layer)
        cell.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=number, datatype=datatype))


def draw(name, case, build, reverse=False, top=None, pin_list=True):
    """GDS and pin list of a case under build/, in the order given or reversed."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top or name)
    add_shapes(cell, case["layers"], reverse)

    if case["child"]:
        child = library.new_cell(f"{name}_child")
        add_shapes(child, case["child"]["layers"], reverse)
        cell.add(gdstk.Reference(child, tuple(case["child"]["origin"])))

    labels = case["labels"][::-1] if reverse else case["labels"]
    for label in labels:
        number, _ = tech.LAYERS[label["layer"]]
        cell.add(gdstk.Label(label["text"], tuple(label["at"]), layer=number, texttype=tech.TEXT_DATATYPE))

    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "pins").mkdir(parents=True, exist_ok=True)
    library.write_gds(build / "gds" / f"{name}.gds", timestamp=GDS_TIMESTAMP)
    if pin_list:
        rings = case["rings"][::-1] if reverse else case["rings"]
        data = {"cell": name, "generator": "tests", "pins": [], "rings": rings, "arrays": []}
        (build / "pins" / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    return build


def expected_lines(name, case):
    lines = []
    for rule in rules.RULE_NAMES:
        expected = case["expect"][rule]
        if isinstance(expected, str):
            lines.append(f"{name} {rule}: {expected}")
        else:
            lines.append(f"{name} {rule}: {'FAIL' if expected else 'PASS'}")
            lines += [f"    {text}" for text in expected]
    return lines


# ----------------------------------------------------------------------
# Both rules on every case, in both drawing orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(name, order, tmp_path):
    case = read_case(RULE_CASES / f"{name}.toml")
    build = draw(name, case, tmp_path, ORDERS[order])
    outcomes = rules.check_cell(name, build)
    assert [line for outcome in outcomes for line in outcome.lines()] == expected_lines(name, case)

    if "hulls" in case["expect"]:
        flat = rules.load(build / "gds" / f"{name}.gds", name)
        hulls = [[round(v * flat.dbu, 3) for v in rules.box_key(hull)] for hull in rules.array_hulls(flat)]
        assert hulls == case["expect"]["hulls"]


@pytest.mark.parametrize("name", ["two_gates_under_array", "two_rings_open"])
def test_two_violations_same_order_both_ways(name, tmp_path, capsys):
    case = read_case(RULE_CASES / f"{name}.toml")
    printed = {}
    for order, reverse in ORDERS.items():
        build = draw(name, case, tmp_path / order, reverse)
        assert rules.main([name, "--build", str(build)]) == 1
        printed[order] = capsys.readouterr().out
    violations = [line for line in printed["drawn"].splitlines() if line.startswith("    ")]
    assert len(violations) >= 2
    assert printed["drawn"] == printed["reversed"]


def test_fail_and_pass_in_one_run(tmp_path, capsys):
    for name in ("ring_gap_metal1", "ring_closed"):
        draw(name, read_case(RULE_CASES / f"{name}.toml"), tmp_path)
    assert rules.main(["ring_gap_metal1", "ring_closed", "--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "ring_gap_metal1 guard_ring_closed: FAIL" in lines
    assert "    guard ring ring_a is open in Metal1" in lines
    assert "ring_closed guard_ring_closed: PASS" in lines
    assert lines[-1] == "rules: 2 cells, 1 PASS, 2 n/a, 1 FAIL, 0 ERROR"


def test_all_pass_exits_zero(tmp_path, capsys):
    for name in ("ring_closed", "gate_hull_5nm_out"):
        draw(name, read_case(RULE_CASES / f"{name}.toml"), tmp_path)
    assert rules.main(["ring_closed", "gate_hull_5nm_out", "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rules: 2 cells, 2 PASS, 2 n/a, 0 FAIL, 0 ERROR"


# ----------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------

def error_build(folder):
    """One cell per unreadable input, each drawn from the closed ring."""
    case = read_case(RULE_CASES / "ring_closed.toml")
    draw("missing_gds", case, folder)
    (folder / "gds" / "missing_gds.gds").unlink()
    draw("no_top", case, folder, top="other_top")
    draw("missing_pins", case, folder, pin_list=False)
    for name in ("garbled", "ring_no_inner", "other_cell"):
        draw(name, case, folder, pin_list=False)
        shutil.copy(ERRORS / f"{name}.json", folder / "pins" / f"{name}.json")
    draw("unreadable", case, folder)
    (folder / "gds" / "unreadable.gds").write_bytes(b"\x00\x06\x00\x02not a stream file")
    return folder


ERROR_CAUSES = {
    "missing_gds":   "no GDS at",
    "no_top":        "has no top cell no_top",
    "missing_pins":  "no pin list at",
    "garbled":       "not valid JSON",
    "ring_no_inner": "ring record 0 (ring_a) lacks 'inner'",
    "other_cell":    "the pin list is for cell ring_a_cell, not other_cell",
    "unreadable":    "KLayout cannot read it",
}


@pytest.mark.parametrize("name", ERROR_CAUSES)
def test_unreadable_input_is_an_error(name, tmp_path):
    build = error_build(tmp_path)
    with pytest.raises(rules.RulesError, match=re.escape(ERROR_CAUSES[name])):
        rules.check_cell(name, build)


def test_command_refuses_unreadable_inputs(tmp_path):
    build = error_build(tmp_path)
    names = ["missing_gds", "no_top", "missing_pins", "garbled", "ring_no_inner"]
    runs = finish({name: start_module("sercaplayout.rules", name, "--build", build) for name in names})
    for name, result in runs.items():
        assert result.returncode == 1, result.stdout + result.stderr
        assert "Traceback" not in result.stderr, result.stderr
        lines = result.stdout.splitlines()
        assert lines[0].startswith(f"{name}: ERROR: ") and ERROR_CAUSES[name] in lines[0], result.stdout
        assert lines[-1] == "rules: 1 cell, 0 PASS, 0 n/a, 0 FAIL, 1 ERROR"


def test_error_beside_a_pass_still_fails(tmp_path, capsys):
    build = error_build(tmp_path)
    draw("ring_closed", read_case(RULE_CASES / "ring_closed.toml"), build)
    assert rules.main(["ring_closed", "garbled", "--build", str(build)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rules: 2 cells, 1 PASS, 1 n/a, 0 FAIL, 1 ERROR"


# ----------------------------------------------------------------------
# Built test cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", cell_names())
def test_built_cell_passes(name):
    built(BUILD / "gds" / f"{name}.gds")
    pin_list = read_pins(name)
    outcomes = {outcome.rule: outcome for outcome in rules.check_cell(name, BUILD)}
    report = "\n".join(line for outcome in outcomes.values() for line in outcome.lines())

    judged = {"device_under_array": bool(pin_list["arrays"]), "guard_ring_closed": bool(pin_list["rings"])}
    for rule, outcome in outcomes.items():
        assert outcome.status in ("PASS", "n/a"), report
        if judged[rule]:
            assert outcome.status == "PASS", report
