# ----------------------------------------------------------------------
# test_mismatch.py  Netlist copies with mismatch in one group only
# ----------------------------------------------------------------------

import pytest
from conftest import BUILD, CASES, built

from sercaplayout import mismatch
from sercaplayout.mismatch import MismatchError

SMALL = (CASES / "mismatch" / "small.spice").read_text()


def switched_off(text):
    """Instance names of the lines that end in mm_ok=0."""
    return sorted(line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0"))


# ----------------------------------------------------------------------
# Kinds and groups
# ----------------------------------------------------------------------

@pytest.mark.parametrize("keep, off", [("mos", ["XCa", "XRa"]), ("cap", ["XMa", "XMn", "XMp", "XRa"])])
def test_kinds(keep, off):
    text = mismatch.limit(SMALL, keep)
    assert switched_off(text) == off
    assert len(text.splitlines()) == len(SMALL.splitlines())


def test_group_keeps_its_devices_only():
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    text = mismatch.limit(netlist, "pair")
    kept = [line.split()[0] for line in text.splitlines()
            if any(model in line.split() for model in mismatch.KIT) and not line.endswith("mm_ok=0")]
    assert kept == ["XMin_p", "XMin_n"]


def test_group_with_a_whole_subcircuit():
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    text = mismatch.limit(netlist, "cmfb")
    kept = {line.split()[0] for line in text.splitlines()
            if any(model in line.split() for model in mismatch.KIT) and not line.endswith("mm_ok=0")}
    assert kept == {"XCc_p", "XCc_n", "XCs_p", "XCs_n", "XMn", "XMp"}


def test_nulling_group_keeps_the_auxiliary_pair_and_its_storage():
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    text = mismatch.limit(netlist, "nulling")
    kept = {line.split()[0] for line in text.splitlines()
            if any(model in line.split() for model in mismatch.KIT) and not line.endswith("mm_ok=0")}
    assert kept == {"XMx_p", "XMx_n", "XMx_t", "XMsx_p", "XMsx_n", "XCx_p", "XCx_n"}


def kept_devices(text):
    return {line.split()[0] for line in text.splitlines()
            if any(model in line.split() for model in mismatch.KIT) and not line.endswith("mm_ok=0")}


CORE   = {"XMc_p1", "XMc_p2", "XMc_n1", "XMc_n2", "XRc"}
MASTER = {"XMm_n", "XMm_p"}


@pytest.mark.parametrize("keep, devices", [("core", CORE), ("master", MASTER)])
def test_bias_groups(keep, devices):
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    assert kept_devices(mismatch.limit(netlist, keep)) == devices


def test_all_but_the_dropped_groups():
    """keep all with drop switches off the dropped groups' devices and no other."""
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    everything = kept_devices(mismatch.limit(netlist, "all"))
    assert CORE | MASTER < everything and len(everything) > 100
    assert kept_devices(mismatch.limit(netlist, "all", ("core", "master"))) == everything - CORE - MASTER
    assert kept_devices(mismatch.limit(netlist, "all", ("master",))) == everything - MASTER
    assert switched_off(mismatch.limit(SMALL, "all")) == []


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, keep, words", [
    (SMALL,                                         "nokind", "no group 'nokind'"),
    (SMALL,                                         "pair",   "no XMin_n, XMin_p in subcircuit ota"),
    (SMALL.replace("ng=1 m=6", "ng=1 mm_ok=1"),     "mos",    "XMa already sets mm_ok"),
    (SMALL.replace(" m=6", "\n+ m=6"),              "mos",    "continuation lines"),
    (SMALL.replace("sg13_lv_pmos", "rppd sg13_lv_pmos"), "mos", "names two kit devices"),
    ("* empty\n",                                   "cap",    "no device of group cap"),
])
def test_refusals(text, keep, words):
    with pytest.raises(MismatchError, match=words):
        mismatch.limit(text, keep)


@pytest.mark.parametrize("keep, drop, words", [
    ("all",  ("nogroup",),        "no device group 'nogroup' to drop"),
    ("all",  ("mos",),            "no device group 'mos' to drop"),
    ("core", ("core",),           "drop goes with keep 'all' only"),
    ("pair", ("core",),           "drop goes with keep 'all' only"),
])
def test_drop_refusals(keep, drop, words):
    netlist = built(BUILD / "spice" / "ota.spice").read_text()
    with pytest.raises(MismatchError, match=words):
        mismatch.limit(netlist, keep, drop)


def test_dropped_group_missing_from_the_netlist_refused():
    with pytest.raises(MismatchError, match="group core: no XMc_n1"):
        mismatch.limit(SMALL, "all", ("core",))


def test_whole_subcircuit_without_kit_devices_refused():
    """A group's whole subcircuit with no kit device is refused, even where its other subcircuit has them."""
    text = ("* cmfb capacitors present, ota_switch holds only a subcircuit call\n"
            ".subckt ota_switch a b on on_b VDD VSS\n"
            "XS1 a b on on_b VDD VSS tgate\n"
            ".ends ota_switch\n"
            ".subckt ota outp outn cmp cmn VSS\n"
            + "".join(f"{name} {net} VSS cap_cmim w=10u l=10u m=1\n"
                      for name, net in (("XCc_p", "outp"), ("XCc_n", "outn"), ("XCs_p", "cmp"), ("XCs_n", "cmn")))
            + ".ends ota\n")
    with pytest.raises(MismatchError, match="subcircuit ota_switch holds no kit device"):
        mismatch.limit(text, "cmfb")


def test_command_rewrites_in_place_or_not_at_all(tmp_path):
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(SMALL)
    bad.write_text(SMALL.replace(" m=6", "\n+ m=6"))
    assert mismatch.main(["--keep", "mos", str(good), str(bad)]) == 1
    assert good.read_text() == SMALL
    assert mismatch.main(["--keep", "mos", str(good)]) == 0
    assert switched_off(good.read_text()) == ["XCa", "XRa"]
    assert mismatch.main(["--keep", "mos", str(tmp_path / "absent.spice")]) == 1


def test_command_drops_groups(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(built(BUILD / "spice" / "ota.spice").read_text())
    assert mismatch.main(["--keep", "all", "--drop", "core,master", str(netlist)]) == 0
    assert not (CORE | MASTER) & kept_devices(netlist.read_text())
    assert "XMin_p" in kept_devices(netlist.read_text())
    assert mismatch.main(["--keep", "pair", "--drop", "core", str(netlist)]) == 1
