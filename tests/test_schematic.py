# ----------------------------------------------------------------------
# test_schematic.py  Sizes substituted into the OTA and section netlists
# ----------------------------------------------------------------------

import re
import shutil

import pytest
from conftest import BUILD, DESIGN, ROOT, assert_refused, built, finish, start_module

from sercaplayout import design as designmod, schematic

MODULE  = "sercaplayout.schematic"
KIT     = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
SOURCES = ROOT / "schematics"


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.S | re.M):
        lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
        found[name] = (ports.split(), lines)
    return found


def instances(lines):
    """(name, model, nets, parameters) of each element line."""
    result = []
    for line in lines:
        if line.startswith("."):
            continue
        fields = re.sub(r"\{[^}]*\}", lambda found: found.group(0).replace(" ", ""), line).split()
        nets = [field for field in fields[1:] if "=" not in field and not field.startswith("{")]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        result.append((fields[0], nets[-1], nets[:-1], parameters))
    return result


def copied_design(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Built netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["ota", "allpass_section"])
def test_only_kit_devices(cell):
    """Every element is a subcircuit call of a kit device or of the netlist's own subcircuits."""
    text = built(BUILD / "spice" / f"{cell}.spice").read_text()
    own = subcircuits(text)
    assert cell in own
    for name, (ports, lines) in own.items():
        for element, model, nets, _ in instances(lines):
            assert element[0] in "Xx", f"{name}: {element} is not a subcircuit call"
            assert model in KIT or model in own, f"{name}: {element} calls {model}"
            if model in own:
                assert len(nets) == len(own[model][0]), f"{name}: {element} gives {model} {len(nets)} nets"


def test_section_network_of_the_design():
    """Each side has its ten switches and its capacitor groups at the design's unit."""
    design = designmod.load(DESIGN)
    main = design["capacitor_array"]["main"]
    side = main["unit_side"]
    units = {role: main["groups"][group] for role, group in main["section"].items()}
    text = built(BUILD / "spice" / "allpass_section.spice").read_text()
    ports, lines = subcircuits(text)["allpass_section"]
    assert ports == ["VDD", "VSS", "inp", "inn", "outp", "outn", "VCMI", "VCMO",
                     "phi1", "phi1_b", "phi2", "phi2_b", "pd"]
    elements = {element: (model, nets, parameters) for element, model, nets, parameters in instances(lines)}
    for suffix in ("p", "n"):
        switches = [e for e in elements if re.fullmatch(rf"XS{suffix}\d+", e)]
        assert len(switches) == 10
        for role, group in (("m", "Cm"), ("n", "Cn"), ("h", "Ch")):
            model, _, parameters = elements[f"X{group}_{suffix}"]
            assert model == "cap_cmim"
            assert parameters["w"] == parameters["l"] == f"{side:g}u"
            assert parameters["m"] == str(units[role])


def test_section_switch_is_the_primitive():
    """The section's switch has the devices of the signed-off transmission gate cell."""
    section = subcircuits(built(BUILD / "spice" / "allpass_section.spice").read_text())
    cell = subcircuits(built(BUILD / "spice" / "tgate_dummies.spice").read_text())
    assert section[schematic.SWITCH][1] == cell["tgate_dummies_tg"][1]


def test_boosters_have_their_own_source_switch():
    """Each pmos booster and replica sits on a switch of its own, opened by pd."""
    _, lines = subcircuits(built(BUILD / "spice" / "ota.spice").read_text())["ota"]
    elements = {element: (model, nets) for element, model, nets, _ in instances(lines)}
    sources = []
    for name in ("XMba_p", "XMba_n", "XMra"):
        model, (drain, gate, source, bulk) = elements[name]
        assert model == "sg13_lv_pmos"
        switch = [e for e, (m, nets) in elements.items() if nets[0] == source and nets[1] == "pd"]
        assert len(switch) == 1, f"{name}: source {source} has no switch of its own"
        assert elements[switch[0]][1][2] == "VDD"
        sources.append(source)
    assert len(set(sources)) == 3


# ----------------------------------------------------------------------
# Substitution
# ----------------------------------------------------------------------

def test_size_change_is_one_edit(tmp_path):
    design = copied_design(tmp_path, "[ota.tail]\nm = 8", "[ota.tail]\nm = 10")
    written = schematic.write(design, tmp_path / "out")
    text = (tmp_path / "out" / "ota.spice").read_text()
    assert len(written) == 2
    assert re.search(r"^XMtail .* m=10$", text, re.M)


def _refused(tmp_path, design=DESIGN, sources=SOURCES):
    return start_module(MODULE, design, "--out", tmp_path / "out", "--sources", sources)


def test_refusals(tmp_path):
    folders = {}
    for name in ("unknown", "unused", "negative", "missing"):
        folder = tmp_path / name
        shutil.copytree(SOURCES, folder / "schematics")
        folders[name] = folder
    ota = folders["unknown"] / "schematics" / "ota.spice"
    ota.write_text(ota.read_text().replace("{{ota.tail.m}}", "{{ota.tail.count}}"))
    ota = folders["unused"] / "schematics" / "ota.spice"
    ota.write_text(ota.read_text().replace("m={{ota.tail.m}}", "m=8"))
    negative = copied_design(folders["negative"], "[ota.pair]\nw  = 16.0", "[ota.pair]\nw  = -16.0")
    no_ota = folders["missing"] / "design.toml"
    no_ota.write_text(re.sub(r"^\[ota\.[^\n]*\n(?:[^\[\n][^\n]*\n|\n)*", "", DESIGN.read_text(), flags=re.M))
    results = finish({
        "unknown":  _refused(tmp_path / "a", sources=folders["unknown"] / "schematics"),
        "unused":   _refused(tmp_path / "b", sources=folders["unused"] / "schematics"),
        "negative": _refused(tmp_path / "c", design=negative),
        "missing":  _refused(tmp_path / "d", design=no_ota),
        "garbled":  _refused(tmp_path / "e", sources=tmp_path / "nowhere"),
    })
    assert_refused(results["unknown"], "ota.tail.count")
    assert_refused(results["unused"], "ota.tail.m")
    assert_refused(results["negative"], "[ota.pair] w")
    assert_refused(results["missing"], "[ota.*]")
    assert_refused(results["garbled"], "no schematic")


def test_unsubstituted_brace_refused():
    with pytest.raises(schematic.SchematicError, match="double brace"):
        schematic.substitute("w={{ota.tail.m}u", {"ota.tail.m": "8"}, "case", set())
