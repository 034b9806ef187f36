# ------------------------------------------------------------------------------
# test_noise_parts.py    known answers for the noise breakdown
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "bench"))

import noise_parts  # noqa: E402


def grouped(name="parts.txt"):
    return noise_parts.group(noise_parts.generators((CASES / name).read_text()))


# ------------------------------------------------------------------------------
# Deck rewrite
# ------------------------------------------------------------------------------

def test_deck_gets_one_summary_point_and_a_table():
    deck = noise_parts.summary_deck((CASES / "deck.sp").read_text())
    assert "noise v(xdut.outp, xdut.outn) vdiff dec 20 1k 10G 1\n" in deck
    assert "print all > parts.txt\n" in deck
    assert "print onoise_total" not in deck


def test_deck_without_noise_analysis_fails():
    text = (CASES / "deck.sp").read_text().replace("noise v(", "* noise v(")
    with pytest.raises(noise_parts.BadRun):
        noise_parts.summary_deck(text)


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def test_mosfet_generators_split_into_thermal_and_flicker():
    entry = grouped()["xpreamp.xm1a"]
    assert entry["flicker"] == pytest.approx(9e-8)
    assert entry["thermal"] == pytest.approx(8e-8)


def test_resistor_body_and_head_add_in_power():
    entry = grouped()["xpreamp.xr1"]
    assert entry["thermal"] == pytest.approx(5e-8)
    assert entry["flicker"] == 0


def test_dac_units_and_top_level_resistors_are_grouped():
    groups = grouped()
    assert groups["xtrimdac.xunit*.xsink.xsink"]["thermal"] == pytest.approx(2e-8)
    assert groups["rsupply"]["thermal"] == pytest.approx(9e-10)


def test_table_is_input_referred_largest_first_in_either_order():
    groups = {"small": {"thermal": 1e-8, "flicker": 0.0}, "large": {"thermal": 3e-8, "flicker": 1e-8}}
    for order in (groups, dict(reversed(list(groups.items())))):
        rows, total = noise_parts.table(order, 2.0, 4e-4)
        assert [row[0] for row in rows] == ["large", "small"]
        assert rows[0][3] == pytest.approx(math.sqrt(4e-8) / 2 * 1e6)
        assert rows[0][2] == pytest.approx(50.0)
        assert total == pytest.approx(200.0)


def test_zero_gain_fails():
    with pytest.raises(noise_parts.BadRun):
        noise_parts.table({}, 0.0, 1e-4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(noise_parts.BadRun):
        grouped("parts_garbled.txt")


def test_missing_total_fails():
    with pytest.raises(noise_parts.BadRun):
        grouped("parts_no_total.txt")


def test_missing_run_folder_fails(tmp_path):
    assert noise_parts.main(["noise_parts.py", str(tmp_path)]) == 1
