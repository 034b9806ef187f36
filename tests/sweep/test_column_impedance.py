# ------------------------------------------------------------------------------
# test_column_impedance.py    steps and verdict of the ramp-line sweep
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "sweep"))

import column_impedance  # noqa: E402
from runs import SweepError  # noqa: E402


def test_lines_step_by_four_from_64k():
    assert column_impedance.lines(4) == [64e3, 256e3, 1024e3, 4096e3]
    assert len(column_impedance.lines(8)) == 8


@pytest.mark.parametrize("count", [0, 9])
def test_lines_bounded_by_count(count):
    with pytest.raises(SweepError):
        column_impedance.lines(count)


def test_wait_grows_with_the_line():
    assert column_impedance.wait_periods(64e3) == 0
    assert column_impedance.wait_periods(1024e3) == 19
    assert column_impedance.wait_periods(4096e3) == 80


def rows(*verdicts):
    return [{"line_ohm": 64e3 * 4 ** step, "met": met} for step, met in enumerate(verdicts)]


def test_largest_held_is_the_step_before_the_first_miss():
    assert column_impedance.largest_held(rows(True, True, False)) == 256e3
    assert column_impedance.largest_held(rows(True, False, True)) == 64e3
    assert column_impedance.largest_held(rows(False)) is None
    assert column_impedance.largest_held(rows(True, True)) == 256e3


def figures_row(line, flipped, met):
    row = {"line_ohm": line, "wait": 0, "flipped": flipped, "met": met}
    if flipped:
        row |= {"column_up_mv": 0.3, "column_down_mv": -0.1, "column_residual_mv": 0.3, "column_shift_mv": 0.05,
                "column_kick_mv": 7.4}
    return row


def test_table_marks_a_staircase_without_a_flip():
    printed = column_impedance.table([figures_row(64e3, True, True), figures_row(256e3, False, False)])
    assert printed[1].split()[3:6] == ["0.3000", "-0.1000", "0.3000"] and printed[1].endswith("yes")
    assert "no flip" in printed[2] and printed[2].endswith("no")
