import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench"), str(ROOT / "tools")]

import kit  # noqa: E402
import line  # noqa: E402
import loop  # noqa: E402
import pdrace  # noqa: E402
from model import race  # noqa: E402

TOLERANCES = ("abstol", "reltol", "vntol", "chgtol", "trtol", "method")


def table_deck():
    return line.deck("h.sp", "n.sp", 1.8, line.table_schedule([(0, 0), (15, 127)]))


def fine_deck():
    return line.deck("h.sp", "n.sp", 1.8, line.fine_schedule(3, 1e-9), ceiling=line.FINE_STEP_CEILING)


def rail_deck():
    return line.deck("h.sp", "n.sp", 1.8, line.table_schedule([(0, 0)]), filtered=0)


DECKS = {
    "line table": table_deck,
    "line rail": rail_deck,
    "kawa_top line": lambda: line.top_deck("h.sp", "n.sp", 1.8, (7, 0), 2),
    "detector race": lambda: pdrace.deck("h.sp", "n.sp", 1.8),
    "detector race compared": lambda: pdrace.deck("h.sp", "n.sp", 1.8, compare=True),
    "model race": lambda: race.deck("h.sp", "n.sp", 1.8, (-16.0, 1.36)),
    "loop step": lambda: loop.deck("h.sp", "* n", 1.8, 1.7835),
    "loop rail": lambda: loop.rail_deck("h.sp", "n.sp", 1.8, 3, 49, 15),
}


def check(text, ceiling=kit.STEP_CEILING):
    options = [row for row in text.splitlines() if row.lower().startswith(".options")]
    if options.count(kit.DECK_OPTIONS) != 1:
        raise AssertionError("the shared options line is not in the deck exactly once")
    for row in options:
        if row != kit.DECK_OPTIONS and any(word in row.lower() for word in TOLERANCES):
            raise AssertionError(f"a tolerance is set outside the shared line: {row}")
    trans = re.findall(r"^\s*\.?tran\s+(.*)$", text, re.M)
    if not trans:
        raise AssertionError("no transient in the deck")
    for words in (row.split() for row in trans):
        if len(words) != 4 or float(words[3]) != ceiling:
            raise AssertionError(f"transient without the shared ceiling: tran {' '.join(words)}")


@pytest.mark.parametrize("name", DECKS)
def test_compared_deck_carries_the_shared_options(name):
    check(DECKS[name]())


def test_fine_sweep_carries_the_shared_options_at_its_own_ceiling():
    check(fine_deck(), line.FINE_STEP_CEILING)


def test_shared_options_hold_the_chosen_tolerances():
    assert kit.DECK_OPTIONS.startswith(".options method=trap ")
    assert "abstol=1e-10" in kit.DECK_OPTIONS.split()
    assert "trtol=1" in kit.DECK_OPTIONS.split()


@pytest.mark.parametrize("change", [
    lambda text: text.replace(kit.DECK_OPTIONS, ".options method=trap rshunt=1e12 klu"),
    lambda text: text.replace(kit.DECK_OPTIONS, kit.DECK_OPTIONS + "\n.options chgtol=1e-13"),
    lambda text: re.sub(r"^(\s*\.?tran \S+ \S+) 0 \S+$", r"\1", text, flags=re.M),
    lambda text: re.sub(r"^(\s*\.?tran \S+ \S+ 0) \S+$", r"\1 1e-11", text, flags=re.M),
    lambda text: re.sub(r"^\s*\.?tran .*$", "", text, flags=re.M),
])
def test_deck_off_the_shared_options_fails(change):
    with pytest.raises(AssertionError):
        check(change(table_deck()))


def test_segment_mismatch_runs_at_the_fine_sweep_ceiling():
    import segment_mismatch
    assert segment_mismatch.CEILING == line.FINE_STEP_CEILING
