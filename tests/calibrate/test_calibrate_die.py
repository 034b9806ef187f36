# ------------------------------------------------------------------------------
# test_calibrate_die.py    summary and checks of the main calibration job
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "calibrate_die"
sys.path.insert(0, str(ROOT / "bench"))

import calibrate_die  # noqa: E402
from figures import BadRun, values  # noqa: E402


def found(name):
    return values((CASES / name).read_text())


def test_summary_reads_each_figure():
    lines = calibrate_die.summary(found("command.log"), 1.5)
    assert lines[0].split() == ["trim", "code", "34"]
    assert "0.504 mV (limit 1.5 mV, met)" in lines[1]
    assert "1670 ns" in lines[2]
    assert "5.10 mV/V" in lines[3]
    assert lines[4].endswith("33 (1 from the transistors')")


def test_summary_says_when_the_residual_misses():
    assert "NOT met" in calibrate_die.summary(found("command.log"), 0.5)[1]


def test_summary_refuses_a_missing_figure():
    with pytest.raises(BadRun):
        calibrate_die.summary(found("no_model.log"), 1.5)


def test_corners_and_limit_from_the_lock():
    corners, residual = calibrate_die.limits()
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert residual == 1.5


@pytest.mark.parametrize("corner, seed", [("ss_hot", "7"), ("tt", "x"), ("tt", "-1")])
def test_request_refuses_unknown_corner_or_seed(corner, seed):
    with pytest.raises(BadRun):
        calibrate_die.check_request(corner, seed, ["tt", "ss_cold", "ff_hot"])


def test_request_takes_seed_zero_as_nominal():
    assert calibrate_die.check_request("ff_hot", "0", ["tt", "ff_hot"]) == 0


@pytest.mark.parametrize("environment", [{}, {"PDK_ROOT": ""}, {"PDK_ROOT": "/nonexistent/nokit"}])
def test_kit_check_refuses_a_missing_kit(environment):
    with pytest.raises(BadRun, match="PDK_ROOT"):
        calibrate_die.check_kit(environment)


def test_run_folder_follows_signoff_sample_names():
    assert calibrate_die.run_folder("out", "ff_hot", 7) == Path("out/spec/calibrate/ff_hot_sample_7")
    assert calibrate_die.run_folder("out", "tt", 0) == Path("out/spec/calibrate/tt")
