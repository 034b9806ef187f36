# ------------------------------------------------------------------------------
# test_symmetry.py    symmetry bench on hand-written netlists
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "symmetry"
BENCH = ROOT / "bench" / "symmetry.py"
LIMIT_MV = 0.5


def run(netlist, swings=None, environment=None):
    command = [sys.executable, str(BENCH)]
    if swings:
        command += ["--swings", str(swings)]
    if netlist:
        command.append(str(netlist))
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def with_outputs_at_preamp(path):
    """The committed swing table with the latch's out and outb rows also
    given to the preamp, for cases that route them beside the aux pair."""
    lines = (ROOT / "bench" / "symmetry_swings.txt").read_text().splitlines()
    extra = [line.replace("latch ", "preamp", 1) for line in lines if line.split()[:2] in (["latch", "out"], ["latch", "outb"])]
    assert len(extra) == 2
    path.write_text("\n".join(lines + extra) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# xp: 0.2 fF more from clk_buf (1.8 V), 20 fF a node, gain 8.5 -> 2.11765 mV.
# auxp: 0.5 fF to a chain node a quarter of the way from tail (-0.4 V) to
# vss, so -0.3 V, 100 fF a node, gain 8 -> -0.1875 mV; its trim step is
# 0.2 V at tail, 0.15 V at the node -> 0.09375 mV.
def test_known_answer():
    found = figures(run(CASES / "known.spice", CASES / "known_swings.txt"))
    assert found["latch_xp_xn_clock_rise_mv"] == pytest.approx(2.11765, rel=1e-4)
    assert found["latch_xp_xn_clock_fall_mv"] == pytest.approx(-2.11765, rel=1e-4)
    assert found["latch_xp_xn_decision_up_mv"] == 0
    assert found["preamp_auxp_auxn_clock_rise_mv"] == pytest.approx(-0.1875, rel=1e-4)
    assert found["preamp_auxp_auxn_trim_mv"] == pytest.approx(0.09375, rel=1e-4)
    assert found["trim_worst_mv"] == pytest.approx(0.09375, rel=1e-4)
    assert found["worst_mv"] == pytest.approx(2.11765, rel=1e-4)


# The same with the larger charge at the last pair: xp 0.02 fF more,
# 0.211765 mV, auxp 5 fF to the chain node, -1.875 mV.
def test_known_answer_worst_last():
    found = figures(run(CASES / "known_swapped.spice", CASES / "known_swings.txt"))
    assert found["latch_xp_xn_mv"] == pytest.approx(0.211765, rel=1e-4)
    assert found["preamp_auxp_auxn_clock_rise_mv"] == pytest.approx(-1.875, rel=1e-4)
    assert found["worst_mv"] == pytest.approx(1.875, rel=1e-4)


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, sign", [("first_drawing", -1), ("first_drawing_mirrored", 1)])
def test_first_drawing_fails(case, sign):
    found = figures(run(CASES / f"{case}.spice"))
    assert found["worst_mv"] > LIMIT_MV
    assert sign * found["latch_xp_xn_clock_rise_mv"] > LIMIT_MV


def test_balanced_copy_passes():
    found = figures(run(CASES / "balanced.spice"))
    assert found["worst_mv"] < LIMIT_MV / 10


@pytest.mark.parametrize("case, sign", [("out_beside_aux", 1), ("out_beside_aux_swapped", -1)])
def test_outputs_beside_aux_fail(case, sign, tmp_path):
    found = figures(run(CASES / f"{case}.spice", with_outputs_at_preamp(tmp_path / "swings.txt")))
    assert found["worst_mv"] > LIMIT_MV
    assert sign * found["preamp_auxp_auxn_decision_up_mv"] > LIMIT_MV
    assert found["preamp_auxp_auxn_decision_down_mv"] == pytest.approx(-found["preamp_auxp_auxn_decision_up_mv"])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_cell", "no cell preamp"),
    ("missing_net", "no net xn"),
    ("garbled", "not a number"),
    ("short_line", "without two nodes"),
    ("unknown_net", "no swing for net mystery"),
    ("schematic", "not an extraction"),
])
def test_bad_netlist_fails(case, message):
    result = run(CASES / f"{case}.spice")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_no_netlist_given_fails():
    result = run(None, environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_garbled_swing_table_fails(tmp_path):
    table = tmp_path / "swings.txt"
    table.write_text((CASES / "known_swings.txt").read_text().replace("latch   xp       0           0 ",
                                                                       "latch   xp       0           x "))
    result = run(CASES / "known.spice", table)
    assert result.returncode != 0
    assert "not a number" in result.stderr
