# ------------------------------------------------------------------------------
# test_power_up.py    waits, seeds and verdict of the power-up sweep
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "sweep"))

import power_up  # noqa: E402
from runs import SweepError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def test_waits_sorted_in_whole_clocks():
    assert power_up.parse_waits("6,0.3,2") == [0.3, 2, 6]
    assert power_up.wait_text(0.3) == "0.3u" and power_up.wait_text(10) == "10u"


@pytest.mark.parametrize("text", ["", "a,2", "0", "-1", "0.31", "nan"])
def test_waits_refuse_garbled(text):
    with pytest.raises(SweepError):
        power_up.parse_waits(text)


def test_seeds_by_corner():
    assert power_up.parse_seeds("tt=16,ss_cold=3,ff_hot=9", CORNERS) == {"tt": 16, "ss_cold": 3, "ff_hot": 9}


@pytest.mark.parametrize("text", ["tt=16,ss_cold=3", "tt=16,ss_cold=3,ff_hot=x", "tt=16,ss_cold=3,nokit=9",
                                  "tt=16,tt=3,ff_hot=9", "tt=0,ss_cold=3,ff_hot=9"])
def test_seeds_refuse_garbled(text):
    with pytest.raises(SweepError):
        power_up.parse_seeds(text, CORNERS)


def rows(verdicts):
    """One row a corner and wait from {wait: (tt, ss_cold, ff_hot)}."""
    return [{"corner": corner, "wait_us": wait, "met": met}
            for wait, each in verdicts.items() for corner, met in zip(CORNERS, each)]


def test_shortest_wait_is_the_start_of_the_last_run_that_holds():
    verdicts = {0.3: (False, False, False), 4: (True, False, True), 5: (True, True, True), 6: (True, True, True)}
    assert power_up.shortest_wait(rows(verdicts), CORNERS) == 5
    assert power_up.shortest_wait(list(reversed(rows(verdicts))), CORNERS) == 5


def test_a_miss_at_a_longer_wait_moves_the_wait_past_it():
    verdicts = {2: (True, True, True), 4: (True, True, False), 6: (True, True, True)}
    assert power_up.shortest_wait(rows(verdicts), CORNERS) == 6
    assert power_up.shortest_wait(list(reversed(rows(verdicts))), CORNERS) == 6


def test_no_wait_when_the_longest_misses():
    verdicts = {4: (True, True, True), 6: (True, False, True)}
    assert power_up.shortest_wait(rows(verdicts), CORNERS) is None


def test_a_wait_without_every_corner_fails():
    found = rows({4: (True, True, True), 6: (True, True, True)})[:-1]
    with pytest.raises(SweepError):
        power_up.shortest_wait(found, CORNERS)
