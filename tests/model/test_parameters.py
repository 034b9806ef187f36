# ------------------------------------------------------------------------------
# test_parameters.py    fits of the model parameter generator
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench" / "sweep"))

import parameters  # noqa: E402
from runs import SweepError  # noqa: E402


def test_delay_fit_known_answer():
    level, gain, t0, tau = 0.9, 8.0, 0.7, 0.08
    delays = {overdrive: t0 + tau * math.log(level / (gain * overdrive)) for overdrive in (0.25e-3, 1e-3, 4e-3, 16e-3)}
    assert parameters.fit_delay(delays, level, gain) == pytest.approx((t0, tau))


def test_delay_rising_with_overdrive_fails():
    with pytest.raises(SweepError, match="does not fall"):
        parameters.fit_delay({1e-3: 0.8, 4e-3: 0.9, 16e-3: 1.0}, 0.9, 8.0)


def test_delay_single_point_fails():
    with pytest.raises(SweepError, match="two distinct"):
        parameters.fit_delay({1e-3: 0.8}, 0.9, 8.0)


def test_supply_shifts_by_parity():
    shifts = parameters.supply_shifts(first_mv=-0.5, second_mv=0.2)
    assert shifts["supply_even"] == pytest.approx(0.02)
    assert shifts["supply_odd"] == pytest.approx(0.008)


def test_seed_row_of_a_bent_table():
    figures = {f"vth_code{code:02d}_mv": -30.0 + code * 1.0 + (0.2 if code == 40 else 0.0) for code in range(64)}
    row = parameters.seed_row(figures)
    assert row["step"] == pytest.approx(1.0e-3)
    assert row["offset"] == pytest.approx(1.25e-3)
    assert row["deviation_40"] == pytest.approx(0.2e-3)
    assert row["deviation_0"] == pytest.approx(0.0) and row["deviation_63"] == pytest.approx(0.0, abs=1e-12)


def test_seed_row_missing_code_fails():
    figures = {f"vth_code{code:02d}_mv": float(code) for code in range(63)}
    with pytest.raises(KeyError):
        parameters.seed_row(figures)


def test_delay_fit_leaves_out_unresolved_overdrives():
    level, gain, t0, tau = 0.9, 8.0, 0.7, 0.08
    delays = {overdrive: t0 + tau * math.log(level / (gain * overdrive)) for overdrive in (1e-3, 4e-3, 16e-3)}
    delays[0.25e-3] = parameters.WINDOW_NS
    assert parameters.fit_delay(delays, level, gain) == pytest.approx((t0, tau))
