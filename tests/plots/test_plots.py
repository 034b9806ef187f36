# ------------------------------------------------------------------------------
# test_plots.py    known answers for the datasheet plot readers
# ------------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "plots"
SPEC = CASES / "spec"
RECORDS = CASES / "records"

# The module is loaded under its own name, because tests/plots would
# otherwise shadow a plain "import plots".
LOADER = importlib.util.spec_from_file_location("doc_plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(plots)


def fails(path, call, *arguments):
    with pytest.raises(plots.BadInput) as caught:
        call(*arguments)
    assert str(path) in str(caught.value)
    assert "\n" not in str(caught.value)


# ------------------------------------------------------------------------------
# Numbers and parameters
# ------------------------------------------------------------------------------

def test_number_refuses_text_and_non_finite():
    assert plots.number("-2.5e-3", "f", "x") == -2.5e-3
    for text in ("failed", "nan", "inf", "", "1.0x"):
        with pytest.raises(plots.BadInput):
            plots.number(text, "f", "x")


def test_params_skip_comments():
    params = plots.read_params(CASES / "params" / "tt.txt")
    assert params["offset"] == -2e-3
    assert params["preamp_gain"] == 9.0


def test_params_missing_name_fails():
    path = CASES / "params" / "no_tau.txt"
    fails(path, plots.read_params, path)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_reads_every_code_in_order():
    values = plots.read_trim(SPEC, "tt")
    assert len(values) == 64
    assert values[0] == -40.0
    assert values[17] == pytest.approx(-40.0 + 1.25 * 17)
    assert values[63] == 38.75


def test_trim_missing_code_fails():
    fails(SPEC / "trim" / "missing_code" / "post.log", plots.read_trim, SPEC, "missing_code")


def test_trim_garbled_code_fails():
    fails(SPEC / "trim" / "garbled" / "post.log", plots.read_trim, SPEC, "garbled")


def test_trim_missing_run_fails():
    fails(SPEC / "trim" / "absent" / "post.log", plots.read_trim, SPEC, "absent")


def test_threshold_model_line():
    params = plots.read_params(CASES / "params" / "tt.txt")
    line = plots.threshold_model_mv(params, [0, 31.25, 63])
    assert line == pytest.approx([-33.25, -2.0, 29.75])


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_delay_reads_the_decision_line():
    points = dict(plots.read_delay(SPEC, "tt"))
    assert points == {0.25: 20.0, 0.5: 1.5, 1.0: 1.25, 4.0: 1.0, 16.0: 0.8, 64.0: 0.6}


def test_delay_missing_overdrive_fails():
    fails(SPEC / "delay" / "short_overdrive_16m" / "post.log", plots.read_delay, SPEC, "short")


def test_delay_model_line():
    params = plots.read_params(CASES / "params" / "tt.txt")
    near, far = plots.delay_model_ns(params, [1.0, 100.0])
    assert near == pytest.approx(0.7 + 0.1 * math.log(100.0))
    assert far == pytest.approx(0.7)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_reads_spectrum_and_gain():
    frequencies, densities, gain = plots.read_noise(SPEC, "tt")
    assert frequencies == [1e3, 1e6, 1e9, 1e10]
    assert densities == [8e-7, 2e-7, 4e-9, 8e-10]
    assert gain == 8.0
    assert plots.input_referred_nv(densities, gain) == pytest.approx([100.0, 25.0, 0.5, 0.1])


def test_noise_three_columns_fail():
    path = SPEC / "noise" / "three_columns" / "noise_spectrum.txt"
    fails(path, plots.read_noise, SPEC, "three_columns")


def test_noise_without_gain_line_fails():
    fails(SPEC / "noise" / "no_gain" / "run.log", plots.read_noise, SPEC, "no_gain")


# ------------------------------------------------------------------------------
# Ripple phase
# ------------------------------------------------------------------------------

def test_ripple_joins_both_tables():
    shifts = plots.read_ripple(CASES / "ripple_phase.rst")
    assert set(shifts) == {"tt", "ss_cold", "ff_hot"}
    assert shifts["tt"] == [(0.0, 56.0), (2.5, 152.0), (20.0, 48.0), (22.5, 176.0)]
    assert dict(shifts["ff_hot"])[2.5] == 456.0
    assert dict(shifts["ss_cold"])[22.5] == 136.0


@pytest.mark.parametrize("name", ["ripple_no_row.rst", "ripple_garbled.rst", "ripple_short_row.rst",
                                  "absent.rst"])
def test_ripple_broken_table_fails(name):
    path = CASES / name
    fails(path, plots.read_ripple, path)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_yield_keeps_columns_apart():
    table = plots.read_yield(RECORDS, "tt")
    assert table["offset_mv"] == [-7.84593, 0.883288, -2.574669]
    assert table["residual_three_mv"] == [0.521047, -0.551897, 0.128936]
    assert table["residual_one_mv"] == [0.521047, 0.62735, -1.402]


@pytest.mark.parametrize("corner", ["no_column", "blank", "absent"])
def test_yield_broken_record_fails(corner):
    fails(RECORDS / f"yield_{corner}.csv", plots.read_yield, RECORDS, corner)


def test_ramp_reads_codes():
    table = plots.read_ramp(RECORDS, "tt")
    assert table["code"] == [8, 9, 10, 11]
    assert table["dnl_lsb"][3] == 0.25
    assert table["inl_lsb"][3] == 0.21811


def test_ramp_codes_must_rise():
    fails(RECORDS / "ramp_falling.csv", plots.read_ramp, RECORDS, "falling")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_stops_on_a_missing_run_before_drawing(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "plots.py"), "--trim-spec", str(tmp_path / "none"),
         "--params", str(CASES / "params"), "--delay-spec", str(SPEC), "--noise-spec", str(SPEC),
         "--records", str(RECORDS), "--ripple", str(CASES / "ripple_phase.rst"), "--out", str(tmp_path)],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert str(tmp_path / "none" / "trim" / "tt" / "post.log") in lines[0]
    assert not list(tmp_path.glob("*.png"))
