# ----------------------------------------------------------------------
# test_design.py  Design file reading and its command-line refusals
# ----------------------------------------------------------------------

import pytest
from conftest import CASES, DESIGN, assert_refused, files_under, finish, start_module

from sercaplayout import cells, design as designmod, tech
from sercaplayout.design import DesignError

DESIGNS = CASES / "designs"


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_default_design_loads():
    design = designmod.load(DESIGN)
    assert design["kit"] == tech.KIT
    names = [entry["name"] for entry in design["test_cell"]]
    assert len(names) == len(set(names)) > 0


def test_unknown_test_cell_name():
    with pytest.raises(DesignError, match="no test cell named 'nocell'"):
        designmod.test_cell(designmod.load(DESIGN), "nocell")


BAD_FILES = [
    ("missing file",     "absent.toml",        "no design file"),
    ("garbled",          "garbled.toml",       "not valid TOML"),
    ("unknown key",      "unknown_key.toml",   "voltage"),
    ("wrong kit",        "nokit.toml",         "nokit"),
    ("unnamed cell",     "unnamed_cell.toml",  "needs a name"),
    ("repeated cell",    "repeated_cell.toml", "repeat"),
]


@pytest.mark.parametrize("file, words", [c[1:] for c in BAD_FILES], ids=[c[0] for c in BAD_FILES])
def test_load_refused(file, words):
    with pytest.raises(DesignError, match=words):
        designmod.load(DESIGNS / file)


# ----------------------------------------------------------------------
# Test cell entries
# ----------------------------------------------------------------------

def entry_of(file):
    design = designmod.load(DESIGNS / file)
    return design, design["test_cell"][0]


def test_unknown_kind_refused():
    design, entry = entry_of("unknown_kind.toml")
    with pytest.raises(cells.CellError, match="resistor_ladder"):
        cells.needed_leaves(entry, design)
    with pytest.raises(cells.CellError, match="resistor_ladder"):
        cells.build(entry, design, leaves=None)


def test_unknown_switch_key_refused():
    design, entry = entry_of("unknown_tgate_key.toml")
    with pytest.raises(cells.CellError, match="nmos_width"):
        cells.needed_leaves(entry, design)


def test_unknown_cell_key_refused():
    design, entry = entry_of("unknown_cell_key.toml")
    with pytest.raises(cells.CellError, match="nf"):
        cells.needed_leaves(entry, design)


def test_missing_cell_key_refused():
    design, entry = entry_of("missing_cell_key.toml")
    with pytest.raises(cells.CellError, match=r"\bw\b"):
        cells.needed_leaves(entry, design)


# ----------------------------------------------------------------------
# Command line: message, non-zero exit, nothing written
# ----------------------------------------------------------------------

CLI_CASES = [
    pytest.param("absent.toml",            "nmos_ring",     ["no design file"],  id="missing file"),
    pytest.param("garbled.toml",           "nmos_ring",     ["not valid TOML"],  id="garbled"),
    pytest.param("unknown_key.toml",       "nmos_ring",     ["voltage"],         id="unknown key"),
    pytest.param("nokit.toml",             "nmos_ring",     ["nokit", tech.KIT], id="wrong kit"),
    pytest.param("unknown_kind.toml",      "ladder",        ["resistor_ladder"], id="unknown kind"),
    pytest.param("unknown_tgate_key.toml", "tgate_dummies", ["nmos_width"],      id="unknown switch key"),
    pytest.param("refused_leaf.toml",      "nmos_ring",     ["finger width"],    id="refused leaf"),
    pytest.param("unknown_cell_key.toml",  "nmos_ring",     ["nf"],              id="unknown cell key"),
    pytest.param("missing_cell_key.toml",  "nmos_ring",     ["w"],               id="missing cell key"),
]


@pytest.fixture(scope="module")
def cli_runs(tmp_path_factory):
    """Every command-line case of this file, run side by side: (command, file) to (result, build)."""
    processes, builds = {}, {}
    for case in CLI_CASES:
        file, cell, _ = case.values
        build = tmp_path_factory.mktemp("build")
        processes[("leaves", file)] = start_module("sercaplayout.cli", "leaves", DESIGNS / file)
        processes[("cell", file)] = start_module("sercaplayout.cli", "cell", DESIGNS / file, cell,
                                                 "--build", build)
        builds[("leaves", file)], builds[("cell", file)] = None, build

    # the default design into an empty build folder: an unknown cell, and a cell whose leaves are absent
    first = designmod.load(DESIGN)["test_cell"][0]["name"]
    for key, cell in [("unknown name", "nocell"), ("no leaves", first)]:
        build = tmp_path_factory.mktemp("build")
        processes[("cell", key)] = start_module("sercaplayout.cli", "cell", DESIGN, cell, "--build", build)
        builds[("cell", key)] = build
    processes[("leaves", "default")] = start_module("sercaplayout.cli", "leaves", DESIGN)
    builds[("leaves", "default")] = None
    results = finish(processes)
    return {key: (results[key], builds[key]) for key in processes}


@pytest.mark.parametrize("file, cell, words", CLI_CASES)
def test_cli_leaves_refused(cli_runs, file, cell, words):
    result, _ = cli_runs[("leaves", file)]
    assert_refused(result, *words)
    assert result.stdout == ""


@pytest.mark.parametrize("file, cell, words", CLI_CASES)
def test_cli_cell_refused(cli_runs, file, cell, words):
    result, build = cli_runs[("cell", file)]
    assert_refused(result, *words)
    assert files_under(build) == []


def test_cli_cell_unknown_name(cli_runs):
    result, build = cli_runs[("cell", "unknown name")]
    assert_refused(result, "nocell")
    assert files_under(build) == []


def test_cli_cell_without_leaves(cli_runs):
    result, build = cli_runs[("cell", "no leaves")]
    assert_refused(result, "not built", "run make")
    assert files_under(build) == []


def test_cli_leaves_of_default_design(cli_runs):
    result, _ = cli_runs[("leaves", "default")]
    assert result.returncode == 0, result.stderr
    design = designmod.load(DESIGN)
    expected = sorted({leaf.name for entry in design["test_cell"] for leaf in cells.needed_leaves(entry, design)})
    assert result.stdout.split() == expected
