# ------------------------------------------------------------------------------
# test_records.py    yield and ramp figures of the model records
# ------------------------------------------------------------------------------

import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ------------------------------------------------------------------------------
# Seeds and draws
# ------------------------------------------------------------------------------

def test_seeds_and_their_spread():
    seeds = records.read_seeds(CASES / "seeds.csv")
    assert len(seeds) == 3
    assert records.spread([seed["offset"] for seed in seeds]) == pytest.approx((0.0, 2e-3))
    assert records.spread([seed["step"] for seed in seeds]) == pytest.approx((1.1e-3, 0.1e-3))


@pytest.mark.parametrize("case", ["seeds_short.csv", "seeds_garbled.csv", "absent.csv"])
def test_bad_seeds_fail(case):
    with pytest.raises(records.RecordError):
        records.read_seeds(CASES / case)


def test_draws_follow_the_seeds():
    seeds = records.read_seeds(CASES / "seeds.csv")
    rows = list(records.draws(seeds, 4000, random.Random(1)))
    offsets = [row[0] for row in rows]
    steps = [row[1] for row in rows]
    assert records.spread(offsets)[0] == pytest.approx(0.0, abs=0.1e-3)
    assert records.spread(offsets)[1] == pytest.approx(2e-3, rel=0.05)
    assert records.spread(steps)[0] == pytest.approx(1.1e-3, rel=0.01)
    assert sorted({row[3][0] for row in rows}) == pytest.approx([-1e-5, 0.0, 1e-5])


# ------------------------------------------------------------------------------
# Yield
# ------------------------------------------------------------------------------

def test_yield_known_fractions():
    _, figures = records.yield_figures((CASES / "yield_good.log").read_text(), 4)
    assert figures["residual_fraction"] == pytest.approx(0.75)
    assert figures["reach_fraction"] == pytest.approx(0.5)
    assert figures["one_vote_residual_fraction"] == pytest.approx(0.25)
    assert figures["worst_residual_mv"] == pytest.approx(1.6)
    assert figures["worst_one_vote_residual_mv"] == pytest.approx(2.0)
    assert figures["ideal_code_fraction"] == pytest.approx(0.75)
    assert figures["one_vote_ideal_code_fraction"] == pytest.approx(0.25)


@pytest.mark.parametrize("case", ["yield_short.log", "yield_garbled.log"])
def test_yield_broken_logs_fail(case):
    with pytest.raises(records.RecordError):
        records.yield_figures((CASES / case).read_text(), 4)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ramp_log(density, repeats, finished=True):
    lines = [f"density {code}" for code, count in enumerate(density) for _ in range(count)]
    lines += [f"repeat {level} {code}" for level, codes in repeats.items() for code in codes]
    return "\n".join(lines + (["ramp finished"] if finished else [])) + "\n"


def test_ramp_known_dnl_inl_and_noise():
    density = [4] * records.FULL_SCALE
    density[100], density[101] = 8, 0
    _, inl, figures = records.ramp_figures(ramp_log(density, {8: [10, 12], 24: [30, 30]}))
    assert figures["dnl_max_lsb"] == pytest.approx(1.0)
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0)
    assert figures["inl_max_lsb"] == pytest.approx(1.0)
    first = records.EDGE_CODES
    assert inl[100 - first] == pytest.approx(1.0) and inl[101 - first] == pytest.approx(0.0)
    assert figures["missing_codes"] == 1
    assert figures["transition_noise_lsb"] == pytest.approx(math.sqrt(2.0 / 2))


def test_ramp_end_codes_do_not_count():
    density = [4] * records.FULL_SCALE
    density[0], density[-1] = 0, 40
    density[records.EDGE_CODES - 1] = 0
    _, _, figures = records.ramp_figures(ramp_log(density, {8: [1, 2]}))
    assert figures["missing_codes"] == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0.0)


def test_ramp_unfinished_fails():
    with pytest.raises(records.RecordError, match="did not finish"):
        records.ramp_figures(ramp_log([4] * records.FULL_SCALE, {8: [1, 2]}, finished=False))


def test_ramp_garbled_fails():
    text = ramp_log([4] * records.FULL_SCALE, {8: [1, 2]}).replace("density 7\n", "density 7x\n", 1)
    with pytest.raises(records.RecordError, match="unreadable"):
        records.ramp_figures(text)


# ------------------------------------------------------------------------------
# Noise seed per instance
# ------------------------------------------------------------------------------

def model_bench(name, folder):
    """The 'name = value' lines that a testbench around the model prints."""
    sources = [ROOT / "model" / "chukar_model.sv", CASES / f"{name}.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(folder / "tb.vvp"), *map(str, sources)], check=True)
    text = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True, capture_output=True, text=True).stdout
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_each_model_instance_draws_its_own_noise(tmp_path):
    found = model_bench("noise_seed_tb", tmp_path)
    assert int(found["draws_differ"]) == 20
    assert int(found["draws_same"]) == 20



# ------------------------------------------------------------------------------
# Pins of the cell
# ------------------------------------------------------------------------------

def subckt_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"{path} defines no {name}")


def model_ports(path):
    text = Path(path).read_text()
    header = text[text.index("module chukar_model"):text.index(");")]
    return [line.split()[-1].rstrip(",") for line in header.splitlines()
            if line.split()[:1] in (["input"], ["output"])]


def test_model_ports_are_the_cells():
    assert model_ports(ROOT / "model" / "chukar_model.sv") == subckt_ports(ROOT / "spice" / "chukar.spice", "chukar")


def test_model_in_the_cells_place(tmp_path):
    assert model_bench("pins_tb", tmp_path) == {"above": "10", "below": "01", "code1": "10", "code32": "01", "lifted": "10",
                     "low_supply": "xx", "no_bias": "xx", "calibrating": "01", "unknown_trim": "xx"}
