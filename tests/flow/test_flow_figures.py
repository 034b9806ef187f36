# ------------------------------------------------------------------------------
# test_flow_figures.py    known answers for the flow figure code
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_report_read_exactly():
    assert flow_figures.corner_slack(text("slack_slow_setup.txt")) == ("slow", -0.421, 0.8)


@pytest.mark.parametrize("names", [
    ("slack_slow_setup.txt", "slack_fast_calm.txt"),
    ("slack_fast_calm.txt", "slack_slow_setup.txt"),
])
def test_slow_setup_worst(names):
    assert flow_figures.worst_slack([text(name) for name in names]) == pytest.approx(-0.421, abs=1e-9)


@pytest.mark.parametrize("names", [
    ("slack_slow_calm.txt", "slack_fast_hold.txt"),
    ("slack_fast_hold.txt", "slack_slow_calm.txt"),
])
def test_fast_hold_worst(names):
    assert flow_figures.worst_slack([text(name) for name in names]) == pytest.approx(0.062, abs=1e-9)


@pytest.mark.parametrize("names", [
    ("slack_slow_calm.txt", "slack_fast_garbled.txt"),
    ("slack_slow_calm.txt", "slack_fast_untimed.txt"),
    ("slack_slow_calm.txt", "slack_slow_setup.txt"),
    ("slack_slow_calm.txt",),
])
def test_bad_slack_fails(names):
    with pytest.raises(flow_figures.BadReport):
        flow_figures.worst_slack([text(name) for name in names])


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_clean_route_takes_last_counts():
    assert flow_figures.violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_dirty_route_adds_antennas():
    assert flow_figures.violations(text("route_dirty.log"), text("drc_dirty.rpt")) == 5


@pytest.mark.parametrize("log, report", [
    ("route_unfinished.log", "drc_dirty.rpt"),
    ("route_no_antenna.log", "drc_clean.rpt"),
    ("route_dirty.log", "drc_clean.rpt"),
    ("route_clean.log", "drc_dirty.rpt"),
])
def test_bad_route_fails(log, report):
    with pytest.raises(flow_figures.BadReport):
        flow_figures.violations(text(log), text(report))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_two_figures():
    result = run("--slack", str(CASES / "slack_fast_hold.txt"), str(CASES / "slack_slow_calm.txt"),
                 "--route-log", str(CASES / "route_dirty.log"),
                 "--drc-report", str(CASES / "drc_dirty.rpt"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["slack_ns = 0.0620", "violations = 5"]


@pytest.mark.parametrize("slack, log", [
    ("slack_fast_garbled.txt", "route_clean.log"),
    ("slack_fast_hold.txt", "missing.log"),
])
def test_command_fails_without_figures(slack, log):
    result = run("--slack", str(CASES / "slack_slow_calm.txt"), str(CASES / slack),
                 "--route-log", str(CASES / log),
                 "--drc-report", str(CASES / "drc_clean.rpt"))
    assert result.returncode != 0
    assert "=" not in result.stdout
