# ------------------------------------------------------------------------------
# test_figures.py    known answers for the bench figure code
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "figures"
sys.path.insert(0, str(ROOT / "bench"))

import figures  # noqa: E402

VDD = 1.8


def read(name):
    text = (CASES / name).read_text()
    return figures.values(text), text


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_values_keep_last_and_mark_garbled():
    found = figures.values("a = 1\nb = 2e-3 from= 1\na = 3\nc = 1.0x\nd =   failed\n")
    assert found["a"] == 3
    assert found["b"] == 2e-3
    assert math.isnan(found["c"]) and math.isnan(found["d"])


def test_need_refuses_missing_and_garbled():
    with pytest.raises(figures.BadRun):
        figures.need({}, "absent")
    with pytest.raises(figures.BadRun):
        figures.need({"x": math.nan}, "x")


# ------------------------------------------------------------------------------
# Calibrate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, first, second", [("calibrate_first_worse.log", -0.64, 0.24),
                                                 ("calibrate_second_worse.log", 0.24, -0.64)])
def test_calibrate_known_answer_both_orders(case, first, second):
    result = figures.calibrate(*read(case), VDD)
    assert result["residual_mv"] == pytest.approx(0.28)
    assert result["vth_mv"] == pytest.approx(-0.28)
    assert result["code"] == 45
    assert result["done_ns"] == pytest.approx(1670.25)
    assert result["ripple_shift_mv"] == pytest.approx(0.64)
    assert (result["shift_first_mv"], result["shift_second_mv"]) == pytest.approx((first, second))
    assert result["cpu_s"] == pytest.approx(41.617)


@pytest.mark.parametrize("case", ["calibrate_no_probe.log", "calibrate_garbled.log", "calibrate_no_cpu.log", "calibrate_no_ripple.log"])
def test_calibrate_refuses_broken_logs(case):
    with pytest.raises(figures.BadRun):
        figures.calibrate(*read(case), VDD)


def test_power_up_known_answer():
    result = figures.power_up(*read("power_up_late.log"), VDD)
    assert result["wait_us"] == pytest.approx(6.00007)
    assert result["residual_mv"] == pytest.approx(0.568)
    assert result["code"] == 34
    assert result["done_ns"] == pytest.approx(1670.3)


@pytest.mark.parametrize("case", ["power_up_before_ramp.log", "power_up_no_ramp.log"])
def test_power_up_refuses_broken_logs(case):
    with pytest.raises(figures.BadRun):
        figures.power_up(*read(case), VDD)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_log(offset, step=1.1e-3, latch=0.2e-3, gain=8.0, codes=range(64)):
    """A trim bench log whose code table is offset + step * (code - 31.25),
    the latch term included, swept five points a code about a line 0.5 mV
    off the thresholds, as the deck sweeps about the line between its ends.
    Entries are numbered as in the full table, whichever codes are swept."""
    lines = []
    for code in codes:
        threshold = offset + step * (code - 31.25) - latch
        centre = offset + step * (code - 31.25) + 0.0005
        for point in range(5):
            entry = code * 5 + point
            applied = centre + (point - 2) * 0.002
            lines += [f"split{entry} = {gain * (applied - threshold):.9g}", f"input{entry} = {applied:.9g}"]
    dc32 = offset + step * 0.75 - latch
    lines += [f"vth_dc32 = {dc32:.9g}", f"vth_clk32 = {dc32 + latch:.9g}",
              f"split_run = {-gain * dc32:.9g}", f"split_cal = {-gain * (dc32 - 0.5 * step):.9g}", "probe_done = 1"]
    text = "\n".join(lines) + "\n"
    return figures.values(text), text


@pytest.mark.parametrize("offset, reach, code", [(3e-3, 31.375, 29), (-3e-3, 31.925, 34)])
def test_trim_known_table_both_ends(offset, reach, code):
    result = figures.trim(*trim_log(offset), VDD)
    assert result["reach_mv"] == pytest.approx(reach, abs=1e-4)
    assert result["untrimmed_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert result["step_mv"] == pytest.approx(1.1, abs=1e-5)
    assert result["latch_mv"] == pytest.approx(0.2, abs=1e-6)
    assert result["cal_shift_steps"] == pytest.approx(0.5, abs=1e-5)
    assert result["search_code"] == code
    assert result["vth_code00_mv"] == pytest.approx(offset * 1e3 - 1.1 * 31.25, abs=1e-4)


@pytest.mark.parametrize("offset, reach", [(3e-3, 31.375), (-3e-3, 31.925)])
def test_trim_seeded_subset_gives_the_same_figures(offset, reach):
    full = figures.trim(*trim_log(offset), VDD)
    subset = figures.trim(*trim_log(offset, codes=(0, 31, 32, 63)), VDD)
    assert subset["reach_mv"] == pytest.approx(reach, abs=1e-4)
    assert subset["untrimmed_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    for name in ("reach_mv", "vth0_mv", "vth63_mv", "step_mv", "untrimmed_mv", "cal_shift_steps", "latch_mv"):
        assert subset[name] == full[name]
    assert "search_code" not in subset
    assert not any(name.startswith("vth_code") for name in subset)
    assert len([name for name in full if name.startswith("vth_code")]) == 64


@pytest.mark.parametrize("codes", [(0, 31, 32), (0, 31, 32, 33, 63), (0, 30, 32, 63), range(63), range(1, 64)])
def test_trim_refuses_other_shapes(codes):
    with pytest.raises(figures.BadRun):
        figures.trim(*trim_log(0, codes=codes), VDD)


@pytest.mark.parametrize("change", ["split157 = 0.0x", "input318 = failed", "input320 = 0.001"])
def test_trim_refuses_garbled_subset(change):
    found, text = trim_log(0, codes=(0, 31, 32, 63))
    text += change + "\n"
    with pytest.raises(figures.BadRun):
        figures.trim(figures.values(text), text, VDD)


def test_trim_refuses_subset_with_a_missing_point():
    found, text = trim_log(0, codes=(0, 31, 32, 63))
    del found["input158"]
    with pytest.raises(figures.BadRun):
        figures.trim(found, text, VDD)


def test_trim_refuses_short_sweep_and_falling_table():
    found, text = trim_log(0)
    del found["split7"]
    with pytest.raises(figures.BadRun):
        figures.trim(found, text, VDD)
    with pytest.raises(figures.BadRun):
        figures.trim(*trim_log(0, step=-1.1e-3), VDD)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

UNIT = 31.25e-6


def ramp_units(span=639, near=63):
    """Staircase levels in units, as the ramp bench's staircase engine takes
    them: up from -span to +span, then back down."""
    levels = [-span]
    while levels[-1] < span:
        levels.append(levels[-1] + (2 if -near <= levels[-1] < near else 8))
    while levels[-1] > -span:
        levels.append(levels[-1] - (2 if -near < levels[-1] <= near else 8))
    return levels


def ramp_log(up, down, vth=-0.35e-3, vdd=VDD, decide=None, digits=9):
    """A ramp bench log whose comparator decides high above vth + up on the
    way up and above vth + down on the way down."""
    units = ramp_units()
    peak = units.index(max(units))
    lines = [f"vth = {vth:.9g}", "t_ramp = 2.040335e-06", f"t_ramp_end = {2.040335e-06 + len(units) * 20e-9:.9g}",
             "Total analysis time (seconds) = 212.5"]
    for index, unit in enumerate(units):
        level = vth + unit * UNIT
        if decide is None:
            high = level > vth + (up if index <= peak else down)
        else:
            high = decide(index, unit)
        lines += [f"level{index} = {level:.{digits}g}", f"decision{index} = {vdd if high else 0.0:.6g}"]
    text = "\n".join(lines) + "\n"
    return figures.values(text), text


def test_ramp_units_match_the_engine():
    units = ramp_units()
    assert len(units) == 415 and units[0] == units[-1] == -639 and max(units) == 639
    assert units[72:75] == [-63, -61, -59]


@pytest.mark.parametrize("up, down, up_mv, down_mv", [(0.1e-3, -0.05e-3, 0.125, -0.0625),
                                                      (-0.05e-3, 0.1e-3, -0.0625, 0.125),
                                                      (0.0, 0.0, 0.0, 0.0)])
def test_ramp_known_flips_both_orders(up, down, up_mv, down_mv):
    result = figures.ramp(*ramp_log(up, down), VDD)
    assert result["up_mv"] == pytest.approx(up_mv, abs=1e-6)
    assert result["down_mv"] == pytest.approx(down_mv, abs=1e-6)
    assert result["memory_mv"] == pytest.approx(max(abs(up_mv), abs(down_mv)), abs=1e-6)
    assert result["vth_mv"] == pytest.approx(-0.35)
    assert result["levels"] == 415
    assert result["cpu_s"] == pytest.approx(212.5)


@pytest.mark.parametrize("vth", [-0.376e-3, -0.28e-3, 0.312e-3, -1.234567e-3])
def test_ramp_flip_at_the_threshold_is_zero_at_six_digits(vth):
    result = figures.ramp(*ramp_log(0, 0, vth=vth, digits=6), VDD)
    assert result["memory_mv"] == 0 and result["up_mv"] == 0 and result["down_mv"] == 0


def test_ramp_far_flip_on_coarse_steps():
    result = figures.ramp(*ramp_log(5e-3, -3e-3), VDD)
    assert result["up_mv"] == pytest.approx((4.96875 + 5.21875) / 2, abs=1e-6)
    assert result["down_mv"] == pytest.approx((-2.96875 - 3.21875) / 2, abs=1e-6)
    assert result["memory_mv"] == pytest.approx(5.09375, abs=1e-6)


def test_ramp_chatter_counts_at_the_last_change():
    # up: high at -1 and +1 units, low again at +3, high from +5
    def decide(index, unit):
        if index <= 207:
            return unit in (-1, 1) or unit >= 5
        return unit > 0
    result = figures.ramp(*ramp_log(0, 0, decide=decide), VDD)
    assert result["up_mv"] == pytest.approx(4 * UNIT * 1e3, abs=1e-6)
    assert result["down_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("decide", [lambda index, unit: False,
                                    lambda index, unit: True,
                                    lambda index, unit: unit > 0 or index > 207])
def test_ramp_refuses_a_staircase_that_does_not_flip(decide):
    with pytest.raises(figures.BadRun):
        figures.ramp(*ramp_log(0, 0, decide=decide), VDD)


@pytest.mark.parametrize("change", ["level40 = 1.0x", "decision40 = 0.9", "t_ramp_end = 9.9e-06", "t_ramp = failed",
                                    "vth = nan", "level41 = 0.05", "level415 = 0.001", "level100 = -0.00035",
                                    "level120 = 0.00001"])
def test_ramp_refuses_garbled_values(change):
    found, text = ramp_log(0.1e-3, -0.05e-3)
    text += change + "\n"
    with pytest.raises(figures.BadRun):
        figures.ramp(figures.values(text), text, VDD)


@pytest.mark.parametrize("name", ["level300", "decision12", "vth", "t_ramp", "t_ramp_end"])
def test_ramp_refuses_missing_values(name):
    found, text = ramp_log(0.1e-3, -0.05e-3)
    del found[name]
    with pytest.raises(figures.BadRun):
        figures.ramp(found, text, VDD)


def test_ramp_refuses_missing_cpu_time():
    found, text = ramp_log(0.1e-3, -0.05e-3)
    text = text.replace("Total analysis time (seconds) = 212.5\n", "")
    with pytest.raises(figures.BadRun):
        figures.ramp(found, text, VDD)


# ------------------------------------------------------------------------------
# Supply sensitivity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, slope", [("supply_rising.log", 2.0), ("supply_falling.log", -2.0)])
def test_supply_known_answer_both_signs(case, slope):
    result = figures.supply(read(case)[0])
    assert result["supply_mv_per_v"] == pytest.approx(2.0)
    assert result["supply_slope_mv_per_v"] == pytest.approx(slope)


@pytest.mark.parametrize("case", ["supply_unfinished.log", "supply_garbled.log"])
def test_supply_refuses_broken_logs(case):
    with pytest.raises(figures.BadRun):
        figures.supply(read(case)[0])


def test_supply_refuses_missing_end():
    found = read("supply_rising.log")[0]
    del found["vth_supply_low"]
    with pytest.raises(figures.BadRun):
        figures.supply(found)


# ------------------------------------------------------------------------------
# Column use
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, up, down, vth", [("column_above.log", 0.3125, 0.0625, 0.3125),
                                                 ("column_below.log", -0.0625, -0.3125, -0.3125)])
def test_column_known_answer_both_sides(case, up, down, vth):
    result = figures.column(read(case)[0], -0.15)
    assert result["column_up_mv"] == pytest.approx(up, abs=1e-9)
    assert result["column_down_mv"] == pytest.approx(down, abs=1e-9)
    assert result["column_residual_mv"] == pytest.approx(0.3125, abs=1e-9)
    assert result["column_vth_mv"] == pytest.approx(vth, abs=1e-9)
    assert result["column_hysteresis_mv"] == pytest.approx(0.25, abs=1e-9)
    assert result["column_shift_mv"] == pytest.approx((up + down) / 2 + 0.15, abs=1e-9)
    assert result["column_kick_mv"] == pytest.approx(8.1, abs=1e-9)
    assert result["column_line_kohm"] == pytest.approx(64.0, abs=1e-9)


def test_column_flip_counts_at_the_last_change():
    assert figures.column(read("column_chatter.log")[0])["column_up_mv"] == pytest.approx(0.4375, abs=1e-9)


def test_column_without_reference_leaves_shift_out():
    assert "column_shift_mv" not in figures.column(read("column_above.log")[0])


def test_column_without_a_flip_fails_as_such():
    with pytest.raises(figures.NoFlip):
        figures.column(read("column_no_flip.log")[0], -0.15)


@pytest.mark.parametrize("case", ["column_garbled.log", "column_no_line.log", "column_off_stair.log",
                                  "column_short.log"])
def test_column_refuses_broken_logs(case):
    with pytest.raises(figures.BadRun):
        figures.column(read(case)[0], -0.15)


@pytest.mark.parametrize("name", ["column_supply_v", "column_levels", "column_kick_pp", "column_ramp_line",
                                  "column_level20", "column_decision20"])
def test_column_refuses_missing_value(name):
    found = read("column_above.log")[0]
    del found[name]
    with pytest.raises(figures.BadRun):
        figures.column(found)


def test_column_refuses_a_level_out_of_order():
    found = read("column_above.log")[0]
    found["column_level3"], found["column_level4"] = found["column_level4"], found["column_level3"]
    with pytest.raises(figures.BadRun):
        figures.column(found)


def test_column_refuses_garbled_reference():
    with pytest.raises(figures.BadRun):
        figures.column(read("column_above.log")[0], math.nan)


def test_column_command_reads_a_rerun_log():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "figures.py"), "column", str(CASES / "column_below.log")],
                            env=dict(os.environ, SIGNOFF_VDD="1.8"), capture_output=True, text=True)
    assert result.returncode == 0
    printed = figures.values(result.stdout)
    assert printed["column_residual_mv"] == pytest.approx(0.3125) and printed["column_vth_mv"] == pytest.approx(-0.3125)
    broken = subprocess.run([sys.executable, str(ROOT / "bench" / "figures.py"), "column", str(CASES / "column_no_flip.log")],
                            env=dict(os.environ, SIGNOFF_VDD="1.8"), capture_output=True, text=True)
    assert broken.returncode == 1


def test_crossing_interpolates_and_clamps():
    rising = [(-0.004, -0.0432), (-0.002, -0.0272), (0.0, -0.0112), (0.002, 0.0048), (0.004, 0.0208)]
    assert figures.crossing(rising) == pytest.approx(1.4e-3)
    assert figures.crossing(list(reversed(rising))) == pytest.approx(1.4e-3)
    above = [(x, y + 1) for x, y in rising]
    below = [(x, y - 1) for x, y in rising]
    assert figures.crossing(above) == -0.004
    assert figures.crossing(below) == 0.004


def test_search_code_keeps_bits_below_zero():
    assert figures.search_code([code - 40.5 for code in range(64)]) == 40
    assert figures.search_code([code + 0.5 for code in range(64)]) == 0
    assert figures.search_code([code - 70 for code in range(64)]) == 63


# ------------------------------------------------------------------------------
# Function, delay, noise, drift
# ------------------------------------------------------------------------------

def test_function_counts_wrong_sign():
    result = figures.function(*read("function_one_error.log"), VDD)
    assert result["errors"] == 1
    assert result["decisions"] == 4
    assert result["power_uw"] == pytest.approx(58.87323 * 1.8)


def test_function_refuses_unpaired_decisions():
    with pytest.raises(figures.BadRun):
        figures.function(*read("function_unpaired.log"), VDD)


@pytest.mark.parametrize("case, rise, fall", [("delay_fall_worse.log", 0.66, 1.2), ("delay_rise_worse.log", 1.2, 0.59)])
def test_delay_takes_the_larger_edge(case, rise, fall):
    result = figures.delay(*read(case), VDD)
    assert result["delay_rise_ns"] == pytest.approx(rise)
    assert result["delay_fall_ns"] == pytest.approx(fall)
    assert result["delay_ns"] == pytest.approx(1.2)


def test_delay_without_output_edge_prints_the_window():
    result = figures.delay(*read("delay_no_output.log"), VDD)
    assert result["delay_ns"] == pytest.approx(20)


def test_noise_divides_by_gain():
    assert figures.noise(*read("noise.log"), VDD)["noise_uv"] == pytest.approx(250)


def test_drift_over_the_range():
    assert figures.drift(*read("drift.log"), VDD)["drift_uv_per_c"] == pytest.approx(10)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(*words, vdd="1.8"):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "bench" / "figures.py"), *words],
                          capture_output=True, text=True, env=environment)


def test_command_prints_figures():
    done = run("noise", str(CASES / "noise.log"))
    assert done.returncode == 0
    assert "noise_uv = 250" in done.stdout


@pytest.mark.parametrize("words, vdd", [
    (("noise", str(CASES / "absent.log")), "1.8"),
    (("calibrate", str(CASES / "calibrate_garbled.log")), "1.8"),
    (("noise", str(CASES / "noise.log")), None),
    (("unknown", str(CASES / "noise.log")), "1.8"),
])
def test_command_fails_on_bad_input(words, vdd):
    assert run(*words, vdd=vdd).returncode != 0
