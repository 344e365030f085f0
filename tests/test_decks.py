# ------------------------------------------------------------------------------
# test_decks.py: transient lengths of the whole-circuit decks
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from pjmeas import words

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 20
TRAN = re.compile(r"^tran\s+10p\s+(\d+)n\s", re.MULTILINE)

# the record runs 12 ns into the period after the last word's, so that period's SYNC is seen
TAIL_NS = 12

# the model bench's ramp run ends 15 ns into the period after the sweep's trailing one
RAMP_RUN_NS = (words.SETTLING + 2 * len(words.TRANSFER_PATTERNS) + 1) * PERIOD_NS + 15


def stop_ns(path):
    """The stop time in ns of the one transient in a deck."""
    found = TRAN.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} transients of the form 'tran 10p STOPn ...'")
    return int(found[0])


@pytest.mark.parametrize("deck, bench", [
    ("benches/transfer.sp", "transfer"),
    ("benches/sine.sp", "sine"),
    ("benches/mc.sp", "mc"),
    ("benches/model/pj_model_whole.sp", "model"),
])
def test_deck_covers_its_words(deck, bench):
    assert stop_ns(ROOT / deck) == len(words.words(bench)) * PERIOD_NS + TAIL_NS


def test_ramp_run_covers_the_sweep():
    assert stop_ns(ROOT / "benches/model/pj_model_ramp.sp") == RAMP_RUN_NS


def test_deck_without_a_transient_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError):
        stop_ns(deck)


def test_deck_with_two_transients_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("title\n.control\ntran 10p 100n 0 20p\ntran 10p 200n 0 20p\n.endc\n.end\n")
    with pytest.raises(ValueError):
        stop_ns(deck)
