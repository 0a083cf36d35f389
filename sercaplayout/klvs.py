# ----------------------------------------------------------------------
# klvs.py  Second LVS with the kit's KLayout deck
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from sercaplayout import tech

DECK          = Path("libs.tech") / "klayout" / "tech" / "lvs" / "run_lvs.py"
RUN_MODES     = ("flat", "deep")
TIMEOUT       = 600
MATCH_LINE    = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
END_LINE      = "LVS Total Run time"
LVSDB_HEADER  = "#%lvsdb-klayout"

# Kit devices written as CDL elements, by their letter. The deck's reader
# takes an X call to sg13_lv_nmos as an empty subcircuit that simplify then
# purges, so an X-form schematic reaches the compare empty.
CDL_PREFIX = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "cap_cmim":     "C",
}

# lvsdb pair kinds and status words, long and short form
KINDS = {
    "N": "nets",        "net":     "nets",
    "P": "pins",        "pin":     "pins",
    "D": "devices",     "device":  "devices",
    "X": "subcircuits", "circuit": "subcircuits",
}

STATUS = {
    "1": "match",    "match":    "match",
    "0": "mismatch", "mismatch": "mismatch",
    "X": "nomatch",  "nomatch":  "nomatch",
    "W": "warning",  "warning":  "warning",
    "S": "skipped",  "skipped":  "skipped",
}


class KlvsError(Exception):
    """An input, tool or report that keeps the deck from a verdict."""


@dataclass
class Verdict:
    cell: str
    match: bool
    reason: str = ""

    def line(self):
        if self.match:
            return f"klvs {self.cell}: match"
        return f"klvs {self.cell}: FAIL {self.reason}"


# ----------------------------------------------------------------------
# SPICE to CDL
# ----------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cdl_text(spice_text, top):
    """The netlist with kit devices as CDL elements instead of X calls."""
    lines = _logical_lines(spice_text)
    subcircuits = {line.split()[1].lower() for line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if top.lower() not in subcircuits:
        raise KlvsError(f"the netlist has no .subckt {top}")

    out = [f"* {top}: CDL form for the kit's KLayout LVS, written by sercaplayout.klvs"]
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            out.append(line)
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1]
        if model.lower() in subcircuits:
            out.append(line)
        elif model.lower() in CDL_PREFIX and len(positional) >= 4 and len(set(positional[1:-1])) == 1:
            # The deck's extractor never reports a device with every terminal
            # on one net (an array's dummy unit, a tied-off dummy finger), so
            # the schematic drops it too.
            out.append(f"* {words[0]} dropped: every terminal on {positional[1]}")
        elif model.lower() in CDL_PREFIX:
            out.append(" ".join([CDL_PREFIX[model.lower()] + words[0][1:]] + words[1:]))
        else:
            raise KlvsError(f"{words[0]} calls {model}, which is neither a subcircuit "
                            f"of the netlist nor a kit device with a known CDL form")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------
# Deck log
# ----------------------------------------------------------------------

def log_verdict(log_text):
    """'match' or 'mismatch' from the deck's own log, else KlvsError."""
    if log_text is None:
        raise KlvsError("the deck wrote no log")
    matches    = log_text.count(MATCH_LINE)
    mismatches = log_text.count(MISMATCH_LINE)
    if END_LINE not in log_text:
        raise KlvsError(f"the deck log is incomplete (no '{END_LINE}' line)")
    if matches and mismatches:
        raise KlvsError("the deck log holds both a match and a mismatch line")
    if matches == 1:
        return "match"
    if mismatches == 1:
        return "mismatch"
    if matches or mismatches:
        raise KlvsError("the deck log holds its verdict more than once")
    raise KlvsError("the deck log holds no verdict")


# ----------------------------------------------------------------------
# Report database (lvsdb)
# ----------------------------------------------------------------------

_TOKEN = re.compile(r"""\s+|,|\#[^\n]*|[^\s,()'"#]*\(|\)|'(?:\\.|[^'\\])*'|"(?:\\.|[^"\\])*"|[^\s,()'"#]+""")


def _tokens(text):
    position = 0
    while position < len(text):
        found = _TOKEN.match(text, position)
        if found is None:
            raise KlvsError(f"the report has an unreadable character at offset {position}")
        token = found.group()
        position = found.end()
        if token.strip() and token != "," and not token.startswith("#"):
            yield token


def _unquote(token):
    if token[0] in "'\"":
        return re.sub(r"\\(.)", r"\1", token[1:-1])
    return token


def parse_lvsdb(text):
    """Nested (key, children) tuples of an lvsdb file; a bare group has key None."""
    if not text.startswith(LVSDB_HEADER):
        raise KlvsError(f"the report does not start with '{LVSDB_HEADER}'")
    root = (None, [])
    stack = [root]
    for token in _tokens(text):
        if token.endswith("("):
            node = (token[:-1] or None, [])
            stack[-1][1].append(node)
            stack.append(node)
        elif token == ")":
            if len(stack) == 1:
                raise KlvsError("the report closes a bracket it never opened")
            stack.pop()
        else:
            stack[-1][1].append(_unquote(token))
    if len(stack) != 1:
        raise KlvsError("the report ends inside an open bracket (truncated)")
    return root[1]


def _nodes(children, *keys):
    return [child for child in children if isinstance(child, tuple) and child[0] in keys]


def _name(item):
    if isinstance(item, tuple):
        if item[0] is None and not item[1]:
            return None
        raise KlvsError(f"the report has a malformed name {item}")
    return item


def circuit_pairs(text):
    """Circuit pairs of the cross-reference: layout, schematic, status, notes."""
    xrefs = _nodes(parse_lvsdb(text), "Z", "xref")
    if len(xrefs) != 1:
        raise KlvsError(f"the report has {len(xrefs)} cross-reference sections, not one")
    pairs = []
    for circuit in _nodes(xrefs[0][1], "X", "circuit"):
        children = circuit[1]
        if len(children) < 3 or not isinstance(children[2], str) or children[2] not in STATUS:
            raise KlvsError(f"the report has a circuit pair without a status: {children[:3]}")
        layout, schematic, status = _name(children[0]), _name(children[1]), STATUS[children[2]]

        notes = []
        for log in _nodes(children, "L", "log"):
            for entry in _nodes(log[1], "M", "entry"):
                for description in _nodes(entry[1], "B", "description"):
                    notes.extend(word for word in description[1] if isinstance(word, str))

        faults = {}
        for items in _nodes(children, "Z", "xref"):
            for item in items[1]:
                if not isinstance(item, tuple) or item[0] not in KINDS:
                    continue
                fields = item[1]
                if len(fields) < 2:
                    raise KlvsError(f"the report has a malformed {KINDS[item[0]]} pair {fields}")
                word = fields[2] if len(fields) > 2 and isinstance(fields[2], str) else ""
                if _name(fields[0]) is None or _name(fields[1]) is None:
                    state = "unpaired"
                else:
                    state = STATUS.get(word, "without status")
                if state != "match":
                    key = f"{KINDS[item[0]]} {state}"
                    faults[key] = faults.get(key, 0) + 1
        pairs.append((layout, schematic, status, notes, faults))
    if not pairs:
        raise KlvsError("the report holds no circuit pair")
    return pairs


def _pair_text(layout, schematic, status, notes, faults):
    text = f"{layout or '()'} against {schematic or '()'}: {status}"
    if faults:
        text += ", " + ", ".join(f"{count} {key}" for key, count in sorted(faults.items()))
    if notes:
        text += ", '" + "', '".join(notes[:2]) + "'"
    return text


# ----------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------

def decide(cell, returncode, log_text, report_text, output_text=""):
    """Match only when exit code, deck log and report all agree on it."""
    # The deck exits 0 on a mismatch too, so its exit code alone decides nothing.
    if returncode != 0:
        messages = [line.strip() for line in output_text.splitlines() if "ERROR" in line]
        last = messages[-1] if messages else (output_text.strip().splitlines() or ["no output"])[-1]
        return Verdict(cell, False, f"the deck exited with {returncode}: {last}")
    try:
        said = log_verdict(log_text)
        if report_text is None:
            raise KlvsError("the deck wrote no report database (.lvsdb)")
        pairs = circuit_pairs(report_text)
    except KlvsError as error:
        return Verdict(cell, False, str(error))

    # A pair matched with a warning (an ambiguous net group that KLayout
    # resolved by choice) fails as well; only a clear match passes.
    failed = [pair for pair in pairs if pair[2] != "match" or pair[4] or None in pair[:2]]
    top = [pair for pair in pairs if pair[0] == cell and pair[1] is not None]
    details = "; ".join(_pair_text(*pair) for pair in failed)
    if said == "mismatch":
        return Verdict(cell, False, MISMATCH_LINE + (f"; {details}" if details else ""))
    if failed:
        return Verdict(cell, False, f"the deck log says match but the report says {details}")
    if not top:
        return Verdict(cell, False, f"the report pairs no layout cell {cell} with a schematic circuit")
    return Verdict(cell, True)


def read_run(run_dir, cell):
    """Deck log and report database texts of a run folder; None when absent."""
    texts = []
    for suffix in (".log", ".lvsdb"):
        path = Path(run_dir) / f"{cell}{suffix}"
        texts.append(path.read_text(errors="replace") if path.is_file() else None)
    return texts


# ----------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------

def deck_python():
    """PYTHON_EXE where set; else this interpreter, whose environment holds klayout."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def run(cell, build, run_mode="flat", timeout=TIMEOUT):
    build = Path(build)
    layout = build / "gds" / f"{cell}.gds"
    spice = build / "spice" / f"{cell}.spice"
    run_dir = build / "klvs" / cell

    # Inputs and tools
    for path in (layout, spice):
        if not path.is_file():
            return Verdict(cell, False, f"no {path}; run make first")
    python = deck_python()
    if shutil.which(python) is None:
        return Verdict(cell, False, f"{python} is no executable; the kit's deck runs under it")
    if shutil.which("klayout") is None:
        return Verdict(cell, False, "klayout is not on PATH; the kit's deck runs it")
    try:
        deck = tech.pdk_root() / DECK
    except SystemExit as error:
        return Verdict(cell, False, str(error))
    if not deck.is_file():
        return Verdict(cell, False, f"no kit LVS deck at {deck}")

    # Fresh run folder
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    netlist = run_dir / f"{cell}.cdl"
    try:
        netlist.write_text(cdl_text(spice.read_text(), cell))
    except KlvsError as error:
        return Verdict(cell, False, f"{spice}: {error}")

    # Deck
    command = [python, str(deck),
               f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", f"--run_mode={run_mode}"]
    env = dict(os.environ, NO_COLOR="1")
    env.setdefault("HOME", tempfile.gettempdir())
    output_path = run_dir / "deck.out"
    with open(output_path, "w") as output:
        process = subprocess.Popen(command, cwd=run_dir, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # The deck starts klayout as its own child; end the whole group.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return Verdict(cell, False, f"the deck did not finish within {timeout} s")
    output_text = output_path.read_text(errors="replace")
    return decide(cell, returncode, *read_run(run_dir, cell), output_text)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.klvs",
                                     description="LVS of built cells with the kit's KLayout deck")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run-mode", choices=RUN_MODES, default="flat")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="guard against a hung deck (s)")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cells:
        verdict = run(cell, args.build, args.run_mode, args.timeout)
        print(verdict.line(), flush=True)
        if not verdict.match:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
