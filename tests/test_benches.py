# ----------------------------------------------------------------------
# test_benches.py  Every transient of every deck bounds its step
# ----------------------------------------------------------------------

import re

import pytest
from conftest import CASES, ROOT

DECKS = sorted((ROOT / "benches").glob("*.sp"))
TRAN  = re.compile(r"^\s*\.?tran\b(.*)$", re.IGNORECASE | re.MULTILINE)


def unbounded_transients(text):
    """Fields of every tran command or card that gives no maximum step."""
    found = []
    for match in TRAN.finditer(text):
        fields = [field for field in match.group(1).split() if field.lower() != "uic"]
        if len(fields) < 4:
            found.append(" ".join(fields))
    return found


def transients(text):
    return len(TRAN.findall(text))


def test_decks_found():
    names = {deck.name for deck in DECKS}
    assert {"response.sp", "thd.sp", "startup.sp", "pd.sp"} <= names


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_every_transient_bounds_its_step(deck):
    assert unbounded_transients(deck.read_text()) == []


@pytest.mark.parametrize("case, expected", [("no_max_step.sp", ["2n 4u"]), ("dot_tran.sp", ["2n 4u 0"])])
def test_unbounded_transient_found(case, expected):
    text = (CASES / "benches" / case).read_text()
    assert transients(text) >= 1
    assert unbounded_transients(text) == expected


def test_uic_is_not_a_step():
    assert unbounded_transients("tran 2n 4u 0 uic\n") == ["2n 4u 0"]
    assert unbounded_transients("tran 2n 4u 0 5n uic\n") == []
