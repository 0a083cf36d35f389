# ----------------------------------------------------------------------
# mismatch.py  Netlist copies with mismatch in some devices only
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOS       = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = ("cap_cmim",)
RESISTOR  = ("rppd",)
KIT       = MOS + CAPACITOR + RESISTOR

# Device groups of the OTA, by instance name in subcircuit ota; a group may
# also hold every device of a subcircuit
GROUPS = {
    "pair":     {"ota": ("XMin_p", "XMin_n")},
    "sinks":    {"ota": ("XMsk_p", "XMsk_n")},
    "sources":  {"ota": ("XMsr_p", "XMsr_n")},
    "cascodes": {"ota": ("XMcn_p", "XMcn_n", "XMcp_p", "XMcp_n")},
    "boosters": {"ota": ("XMsw_a1", "XMsw_a2", "XMba_p", "XMba_n", "XMla_p", "XMla_n",
                         "XMsw_a0", "XMra", "XMla_0",
                         "XMbb_p", "XMbb_n", "XRbb", "XMsw_b", "XMlb_p", "XMlb_n",
                         "XMrb", "XRrb", "XMlb_0")},
    # the constant-gm core and the master mirror of the bias, for its spread
    "core":     {"ota": ("XMc_p1", "XMc_p2", "XMc_n1", "XMc_n2", "XRc")},
    "master":   {"ota": ("XMm_n", "XMm_p")},
    "bias":     {"ota": ("XMsw_a", "XMc_p1", "XMc_p2", "XMc_n1", "XMc_n2", "XRc", "XMc_s1", "XMc_s2",
                         "XMst_p", "XMst_n", "XMst_k", "XMst_pd", "XMm_n", "XMm_s", "XMm_p",
                         "XMt_f", "XRt_f", "XMsw_t", "XRt_s", "XMt_s", "XMt_sw",
                         "XMb_p", "XMb_n", "XMtail")},
    "cmfb":     {"ota": ("XCc_p", "XCc_n", "XCs_p", "XCs_n"), "ota_switch": "all"},
    "nulling":  {"ota": ("XMx_p", "XMx_n", "XMx_t", "XMsx_p", "XMsx_n", "XCx_p", "XCx_n")},
}
KINDS = ("mos", "cap")

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS   = re.compile(r"(?i)^\s*\.ends\b")


class MismatchError(Exception):
    pass


def device_model(fields):
    """Kit device of an instance line, or None for a subcircuit of the project."""
    models = [field for field in fields[1:] if field.lower() in KIT]
    if len(models) > 1:
        raise MismatchError(f"names two kit devices: {' '.join(fields)}")
    return models[0].lower() if models else None


def kept(keep, subckt, name, model):
    if keep == "mos":
        return model in MOS
    if keep == "cap":
        return model in CAPACITOR
    chosen = GROUPS[keep].get(subckt, ())
    return chosen == "all" or name in chosen


def limit(text, keep, drop=()):
    """The netlist with mm_ok=0 on every kit device that the kept group does not hold.

    keep may be "all", every kit device; drop names groups whose devices are
    then switched off as well, so that keep="all" with drop draws the rest.
    """
    if keep != "all" and keep not in KINDS and keep not in GROUPS:
        raise MismatchError(f"no group {keep!r}; the groups are {', '.join(KINDS + tuple(GROUPS))}")
    for name in drop:
        if name not in GROUPS:
            raise MismatchError(f"no device group {name!r} to drop; the groups are {', '.join(GROUPS)}")
    if keep != "all" and drop:
        raise MismatchError("drop goes with keep 'all' only")

    # Instance lines
    lines, subckt, found = [], None, set()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if match := SUBCKT.match(line):
            subckt = match.group(1)
        elif ENDS.match(line):
            subckt = None
        elif fields and fields[0].startswith("+"):
            raise MismatchError(f"line {number}: continuation lines are not read")
        elif fields and fields[0][0] in "Xx" and (model := device_model(fields)):
            if any(field.lower().startswith("mm_ok=") for field in fields):
                raise MismatchError(f"line {number}: {fields[0]} already sets mm_ok")
            dropped = [name for name in drop if kept(name, subckt, fields[0], model)]
            for name in dropped:
                found.add((name, subckt, fields[0]))
            if (keep == "all" or kept(keep, subckt, fields[0], model)) and not dropped:
                found.add((keep, subckt, fields[0]))
            else:
                line = f"{line} mm_ok=0"
        lines.append(line)

    # Every named device of a group exactly where the group says
    for group in [keep, *drop]:
        if group not in GROUPS:
            continue
        seen = {(where, device) for name, where, device in found if name == group}
        for name, chosen in GROUPS[group].items():
            wanted = set() if chosen == "all" else {(name, device) for device in chosen}
            if missing := sorted(device for _, device in wanted - seen):
                raise MismatchError(f"group {group}: no {', '.join(missing)} in subcircuit {name}")
            if chosen == "all" and not any(where == name for where, _ in seen):
                raise MismatchError(f"group {group}: subcircuit {name} holds no kit device")
    if not any(name == keep for name, _, _ in found):
        raise MismatchError(f"no device of group {keep} in the netlist" + (" outside the dropped groups" if drop else ""))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.mismatch",
                                     description="Rewrite netlists in place so that only one group of devices "
                                                 "draws mismatch; for study copies, never for build/ of the checkout.")
    parser.add_argument("--keep", required=True, help=f"all, or one of {', '.join(KINDS + tuple(GROUPS))}")
    parser.add_argument("--drop", default="", help="with --keep all, comma-separated device groups that draw none")
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)
    drop = tuple(name for name in args.drop.split(",") if name) if args.drop else ()
    try:
        texts = {path: limit(path.read_text(), args.keep, drop) for path in args.netlists}
    except (MismatchError, OSError) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
