from pathlib import Path

import pytest

from pending_format import PendingError, read_pending

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

REJECTED = {
    "two_word_reason": "at least 3 words",
    "two_word_tool_reason": "at least 3 words",
    "no_reason": "no reason",
    "key_with_space": "not NAME:CHECK",
    "unknown_check": "unknown sign-off check 'timing'",
    "lock": "lock check can't be pending",
    "unknown_name": "unknown name 'uart'",
    "tool_on_library": "must name a sign-off check",
    "duplicate": "duplicate key library:cell:CSP3L_X1, first on line 1",
}


def test_good_list():
    rows = read_pending(CASES / "pending_good.txt")
    assert [row.key for row in rows] == [
        "ppl_sg13g2:drc:CSP3L_X1",
        "ppl_sg13g2:spec:keeper_hold_csp3l_x1",
        "ppl_sg13g2:routed",
        "ppl_sg13g2:lvs:CSP3L_*",
        "library:cell:CSP3L_PG_X1",
        "library:study",
    ]
    assert [row.key for row in rows if row.tool] == ["ppl_sg13g2:lvs:CSP3L_*"]
    assert rows[2].item is None


def test_three_word_reason():
    [row] = read_pending(CASES / "pending_three_word_reason.txt")
    assert row.reason == "deck not written"


@pytest.mark.parametrize("case", sorted(REJECTED))
def test_rejected(case):
    with pytest.raises(PendingError, match=REJECTED[case]):
        read_pending(CASES / f"pending_{case}.txt")


def test_missing_file():
    with pytest.raises(PendingError, match="no such file"):
        read_pending(CASES / "pending_absent.txt")


def test_signoff_pending():
    path = ROOT / "signoff" / "pending"
    assert path.is_file(), "signoff/pending is missing"
    read_pending(path)
