# ------------------------------------------------------------------------------
# test_judge.py    known answers for worst cases and limits
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sweep"
sys.path.insert(0, str(ROOT / "bench" / "sweep"))

import crossings  # noqa: E402
import judge  # noqa: E402
from runs import SweepError  # noqa: E402


# ------------------------------------------------------------------------------
# Worst seed
# ------------------------------------------------------------------------------

def test_worst_seed_takes_magnitude():
    assert judge.worst_seed({1: 3.1, 2: -6.2, 3: 5.9}) == 2


@pytest.mark.parametrize("offsets, seed", [({1: 7.5, 2: -3.0}, 1), ({1: -3.0, 2: 7.5}, 2),
                                           ({4: -5.0, 9: 2.5}, 4), ({4: 2.5, 9: -5.0}, 9)])
def test_worst_seed_both_orders(offsets, seed):
    assert judge.worst_seed(offsets) == seed


def test_worst_seed_tie_takes_lower_seed():
    assert judge.worst_seed({7: 5.0, 3: -5.0}) == 3


@pytest.mark.parametrize("offsets", [{}, {1: 2.0, 2: math.nan}])
def test_worst_seed_refuses_bad_input(offsets):
    with pytest.raises(SweepError):
        judge.worst_seed(offsets)


def test_scan_reads_every_seed():
    offsets = judge.scanned_offsets(CASES / "scan", "tt", 3)
    assert offsets == {1: pytest.approx(3.1), 2: pytest.approx(-6.2), 3: pytest.approx(5.9)}
    assert judge.worst_seed(offsets) == 2


@pytest.mark.parametrize("corner, samples, reason", [("tt", 4, "tt_sample_4"), ("ss_cold", 2, "untrimmed_mv"),
                                                     ("ff_hot", 1, "vth_clk32")])
def test_scan_fails_on_missing_garbled_or_void_seed(corner, samples, reason):
    with pytest.raises(SweepError, match=reason):
        judge.scanned_offsets(CASES / "scan", corner, samples)


def test_scan_lets_expected_failed_measures_through():
    assert judge.scanned_offsets(CASES / "scan", "sf", 1) == {1: pytest.approx(-4.4)}


# ------------------------------------------------------------------------------
# Worst phase
# ------------------------------------------------------------------------------

def phase(corner, phase_ns, shift):
    return {"corner": corner, "phase_ns": phase_ns, "ripple_shift_mv": shift}


def test_worst_phase_both_orders():
    rows = [phase("tt", 0.0, 0.024), phase("ff_hot", 12.5, 0.096), phase("ss_cold", 5.0, 0.048)]
    assert judge.worst_phase(rows)["phase_ns"] == 12.5
    assert judge.worst_phase(rows[::-1])["phase_ns"] == 12.5
    rows[1]["ripple_shift_mv"] = 0.012
    assert judge.worst_phase(rows)["phase_ns"] == 5.0
    assert judge.worst_phase(rows[::-1])["phase_ns"] == 5.0


def test_worst_phase_tie_takes_earlier_row():
    rows = [phase("tt", 2.5, 0.05), phase("tt", 7.5, 0.05)]
    assert judge.worst_phase(rows)["phase_ns"] == 2.5


@pytest.mark.parametrize("rows", [[], [phase("tt", 0.0, 0.02), phase("tt", 2.5, math.nan)]])
def test_worst_phase_refuses_bad_input(rows):
    with pytest.raises(SweepError):
        judge.worst_phase(rows)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.fixture
def rows():
    return judge.load_rows(CASES / "limits.toml")


def test_rows_split_nominal_and_seeded(rows):
    assert [row["name"] for row in judge.rows_for(rows, "trim.reach_mv", seeded=False)] == ["reach"]
    assert [row["name"] for row in judge.rows_for(rows, "trim.reach_mv", seeded=True)] == ["margin"]
    assert [row["name"] for row in judge.rows_for(rows, "function.errors", seeded=False)] == ["errors_typical", "errors_corners"]


def test_stretch_and_unknown_figures_have_no_row(rows):
    with pytest.raises(SweepError):
        judge.rows_for(rows, "trim.untrimmed_mv", seeded=True)
    with pytest.raises(SweepError):
        judge.rows_for(rows, "calibrate.residual_mv", seeded=False)


@pytest.mark.parametrize("name, value, met", [
    ("residual", 0.75, True), ("residual", 1.5, True), ("residual", 3.0, False),
    ("reach", 50.0, True), ("reach", 25.0, True), ("reach", 12.5, False), ("reach", -30.0, False),
    ("ripple", 0.5, True), ("ripple", -2.0, False), ("ripple", -0.5, True),
    ("errors_corners", 0, True), ("errors_corners", 1, False), ("errors_corners", -1, False),
    ("window", 2.0, True), ("window", 8.0, False), ("window", 0.25, False),
])
def test_meets_known_answers(rows, name, value, met):
    row = next(row for row in rows if row["name"] == name)
    assert judge.meets(value, row) is met


def test_meets_refuses_nan(rows):
    with pytest.raises(SweepError):
        judge.meets(math.nan, rows[0])


def test_bound_text(rows):
    assert [judge.bound_text(row) for row in rows[:3]] == [">= 25", ">= 5", "<= 1.5"]
    assert judge.bound_text(next(row for row in rows if row["name"] == "window")) == ">= 0.5 and <= 4"


@pytest.mark.parametrize("name", ["limits_garbled.toml", "limits_unbounded.toml", "absent.toml"])
def test_bad_limits_fail(name):
    with pytest.raises(SweepError):
        judge.rows_for(judge.load_rows(CASES / name), "trim.reach_mv", seeded=False)


def test_locked_limits_judge_every_crossing_figure():
    rows = judge.load_rows()
    for bench, names in crossings.FIGURES.items():
        for name in names:
            assert judge.rows_for(rows, f"{bench}.{name}", seeded=bench == "calibrate")


# ------------------------------------------------------------------------------
# Crossing lines
# ------------------------------------------------------------------------------

def test_judged_lines_name_each_row(rows):
    lines = crossings.judged("ff_hot_1v7", "function", None, {"errors": 1}, rows)
    assert [(line["row"], line["met"]) for line in lines] == [("errors_typical", False), ("errors_corners", False)]
    lines = crossings.judged("ff_hot_1v7", "calibrate", 4, {"residual_mv": 0.8, "ripple_shift_mv": 2.0}, rows)
    assert [(line["row"], line["run"], line["met"]) for line in lines] == [("residual", "seed 4", True),
                                                                          ("ripple", "seed 4", False)]


def test_crossing_params_reach_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "deck.sp").read_text())
    crossings.check_params(tmp_path, {"vcm": 1.15})
    with pytest.raises(SweepError):
        crossings.check_params(tmp_path, {"vcm": 0.9})
    with pytest.raises(SweepError):
        crossings.check_params(tmp_path, {"ibias": 5e-6})


def test_crossing_corners_are_configured():
    params = crossings.corner_params()
    assert set(crossings.CASES) <= set(params)
    assert params["ss_cold_cm_1v15"] == {"vcm": 1.15}
