# ------------------------------------------------------------------------------
# test_supply_table.py    supply table of the calibrated dies
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "supply"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "bench"))

import supply_table  # noqa: E402
from figures import BadRun  # noqa: E402


def test_runs_in_corner_and_seed_order():
    runs = supply_table.read_runs(CASES / "spec")
    assert runs == [("tt", 1, 3, -1.5), ("tt", 2, 40, 0.5), ("ff_hot", 1, 20, 0.25), ("ff_hot", 2, 21, -4.0)]


def test_worst_takes_magnitude_in_both_orders():
    runs = supply_table.read_runs(CASES / "spec")
    assert supply_table.worst(runs)["tt"][1] == 1
    assert supply_table.worst(runs)["ff_hot"][1] == 2
    assert supply_table.worst(runs[::-1])["ff_hot"][1] == 2
    assert supply_table.worst(runs[::-1])["tt"][1] == 1


@pytest.mark.parametrize("spec", ["broken", "absent"])
def test_broken_or_missing_runs_fail(spec):
    with pytest.raises(BadRun):
        supply_table.read_runs(CASES / spec)
