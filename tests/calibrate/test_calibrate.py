# ------------------------------------------------------------------------------
# test_calibrate.py    decks, cell check and model parameters of calibrate
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import calibrate  # noqa: E402
from figures import COLUMN_UNITS, BadRun  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibrate"


# ------------------------------------------------------------------------------
# Cell definitions
# ------------------------------------------------------------------------------

def test_clean_deck_defines_each_cell_once():
    assert calibrate.check_cells(CASES / "deck_clean.sp", CASES / "cells.spice") == ["preamp", "latch"]


def test_leaf_schematic_ahead_of_netlist_fails():
    with pytest.raises(BadRun, match="preamp is defined 2 times"):
        calibrate.check_cells(CASES / "deck_twice.sp", CASES / "cells.spice")


def test_listed_top_from_the_netlist_alone():
    assert calibrate.check_cells(CASES / "deck_flat_clean.sp", CASES / "cells_flat.spice") == ["top", "preamp"]


def test_top_schematic_beside_its_flat_extraction_fails():
    with pytest.raises(BadRun, match="top is defined 2 times"):
        calibrate.check_cells(CASES / "deck_flat_twice.sp", CASES / "cells_flat.spice")


def test_deck_without_netlist_fails():
    with pytest.raises(BadRun, match="does not include"):
        calibrate.check_cells(CASES / "deck_no_netlist.sp", CASES / "cells.spice")


def test_missing_include_fails():
    with pytest.raises(BadRun, match="cannot read"):
        calibrate.check_cells(CASES / "deck_missing.sp", CASES / "cells.spice")


def test_log_redefinition_of_listed_cell_only():
    log = ("Warning: redefinition of .subckt preamp, ignored\n"
           "Warning: redefinition of .subckt helper, ignored\n")
    assert calibrate.log_problems(log, ["preamp", "latch"]) == ["ngspice redefined preamp"]


def test_log_errors_and_failed_loads():
    log = ("Error: RHS \"x\" invalid\n"
           "Cannot open shared library /x.so\n"
           "Instance: aprobe   Message: d_cosim failed to load simulation binary /x.so.\n"
           "vth = 1\n")
    assert len(calibrate.log_problems(log, [])) == 3


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def test_render_fills_markers_and_inlines_bench_files():
    text = calibrate.render(CASES / "template.sp", "/run/header.spice", "/run/cells.spice", vcm="1.15")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "@" not in text and "$ROOT" not in text
    assert f'"{ROOT}/build/cosim/x.so"' in text
    assert "abridge_in" in text and "bench/digital.inc" not in text.split("* digital.inc")[0]
    assert ".param vcm = 1.15" in text and ".param vcm = 0.9" not in text


def test_stair_centre_is_an_even_number_of_units():
    assert calibrate.stair_centre(-0.504e-3) == pytest.approx(-0.5e-3)
    assert calibrate.stair_centre(0.03e-3) == 0
    assert calibrate.stair_centre(0.1e-3) == pytest.approx(0.125e-3)


def test_stair_points_hold_each_level_one_clock():
    numbers = [float(field) for field in calibrate.stair_points().split(",")]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times) and times[0] < 0 < 1 <= times[-1]
    assert len(times) == 2 * len(COLUMN_UNITS) + 1
    assert levels[1] == pytest.approx(COLUMN_UNITS[0] * 31.25e-6)
    assert times[1] == pytest.approx(20e-9) and times[2] == pytest.approx(20.1e-9)
    assert levels[2] == pytest.approx(COLUMN_UNITS[1] * 31.25e-6)
    assert levels[-1] == pytest.approx(COLUMN_UNITS[-1] * 31.25e-6)


def test_render_writes_the_staircase_and_its_centre():
    text = calibrate.render(CASES / "template_stair.sp", "h", "n", code=36, centre="-0.0005")
    assert ".param stair_centre = -0.0005" in text and ".param held_code = 36" in text
    assert f"let levels = {len(COLUMN_UNITS)}" in text and "@" not in text


def test_render_of_a_staircase_without_its_marker_fails():
    with pytest.raises(BadRun, match="@STAIR@"):
        calibrate.render(CASES / "template.sp", "h", "n", centre="0")


def test_render_without_marker_fails():
    with pytest.raises(BadRun, match="@ROOT@"):
        calibrate.render(CASES / "template_no_root.sp", "h", "n")


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def sweep(**changes):
    """A die with a 1 mV step, latch term -1 mV, A'/A 0.1 and code 36 lying
    0.1 mV above the straight line."""
    found = {
        "probe_done": 1.0,
        "vth_dc32": -1.0e-3,
        "vth_clk32": -2.0e-3,
        "end_low": -34.0e-3,
        "end_high": 29.0e-3,
        "aux_low": 0.30,
        "aux_high": -0.33,
        "gain32": 8.0,
        "split_run": 0.010,
        "split_cal": 0.014,
        "window0": 36,
    }
    for point in range(5):
        applied = (0.1 + point) * 1e-3
        found[f"input0{point}"] = applied
        found[f"split0{point}"] = 8.0 * (applied - 2.1e-3)
    found.update(changes)
    return found


def test_parameters_known_die():
    table = calibrate.parameters(sweep())
    assert table["offset"] == pytest.approx(-3.75e-3)
    assert table["gain_ratio"] == pytest.approx(0.1)
    assert table["aux_step"] == pytest.approx(-0.01)
    assert table["cal_shift"] == pytest.approx(0.5)
    assert table["preamp_gain"] == pytest.approx(8.0)
    assert table["deviation_36"] == pytest.approx(-1.0e-3)
    assert -table["gain_ratio"] * table["aux_step"] == pytest.approx(1.0e-3)


def test_parameters_reversed_aux_gives_negative_ratio():
    table = calibrate.parameters(sweep(aux_low=-0.30, aux_high=0.33))
    assert table["gain_ratio"] == pytest.approx(-0.1)


def test_parameters_falling_table_fails():
    with pytest.raises(BadRun, match="does not rise"):
        calibrate.parameters(sweep(end_low=29.0e-3, end_high=-34.0e-3))


def test_parameters_unfinished_probe_fails():
    with pytest.raises(BadRun, match="not finished"):
        calibrate.parameters(sweep(probe_done=0.0))


@pytest.mark.parametrize("name", ["end_high", "aux_low", "gain32", "split_cal", "input03"])
def test_parameters_missing_value_fails(name):
    found = sweep()
    del found[name]
    with pytest.raises(BadRun, match=name):
        calibrate.parameters(found)


def test_parameters_garbled_value_fails():
    with pytest.raises(BadRun, match="finite"):
        calibrate.parameters(sweep(end_low=math.nan))


def test_window_repeated_code_fails():
    found = sweep(window1=36)
    for point in range(5):
        found[f"input1{point}"] = found[f"input0{point}"]
        found[f"split1{point}"] = found[f"split0{point}"]
    with pytest.raises(BadRun, match="holds code 36"):
        calibrate.parameters(found)
