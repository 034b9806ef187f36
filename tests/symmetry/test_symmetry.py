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


def run(netlist, swings=None, environment=None, cells=None):
    command = [sys.executable, str(BENCH)]
    if swings:
        command += ["--swings", str(swings)]
    if cells is not None:
        command += ["--cells", cells]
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


def with_latch_rows(path, cell, nets):
    """The committed swing table with some of the latch's rows also given to
    another cell, for cases that route latch nets beside its pair."""
    lines = (ROOT / "bench" / "symmetry_swings.txt").read_text().splitlines()
    extra = [line.replace("latch", cell, 1) for line in lines if line.split()[:1] == ["latch"]
             and line.split()[1] in nets]
    assert len(extra) == len(nets)
    path.write_text("\n".join(lines + extra) + "\n")
    return path


def with_outputs_at_preamp(path):
    return with_latch_rows(path, "preamp", ["out", "outb"])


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
# Trim DAC
# ------------------------------------------------------------------------------

# auxp: bit5 0.6 fF, bit5_bar 0.2 fF, a bit5 unit drain 0.1 fF (-0.04 V by
# its schematic twins) and a divider node 0.5 fF a quarter of the way from
# auxp (8 mV) to vss, so 6 mV. auxn: bit5_bar 0.6 fF, bit5 0.2 fF. At the
# trim step bit5 falls 1.2 V and bit5_bar rises 1.2 V, giving -0.481 fC
# less 0.48 fC on 100 fF a node at gain 8, -1.20125 mV. No net moves in
# operation.
def test_trimdac_known_answer():
    found = figures(run(CASES / "trimdac_known.spice", CASES / "known_swings.txt"))
    assert found["trimdac_auxp_auxn_trim_mv"] == pytest.approx(-1.20125, rel=1e-4)
    assert found["trim_worst_mv"] == pytest.approx(1.20125, rel=1e-4)
    assert found["trimdac_auxp_auxn_mv"] == 0
    assert found["worst_mv"] == 0


# The same with 0.5 fF of clk_buf (1.8 V) beside one side: 1.125 mV.
@pytest.mark.parametrize("case, sign", [("trimdac_clock_auxp", 1), ("trimdac_clock_auxn", -1)])
def test_trimdac_clock_beside_one_side_fails(case, sign):
    found = figures(run(CASES / f"{case}.spice", CASES / "known_swings.txt"))
    assert found["trimdac_auxp_auxn_clock_rise_mv"] == pytest.approx(sign * 1.125, rel=1e-4)
    assert found["trimdac_auxp_auxn_clock_fall_mv"] == pytest.approx(-sign * 1.125, rel=1e-4)
    assert found["trimdac_auxp_auxn_trim_mv"] == pytest.approx(-1.20125, rel=1e-4)
    assert found["worst_mv"] == pytest.approx(1.125, rel=1e-4)


# Each bit beside its own side of the pair carries a large charge at the
# code step, from 32 to 31, and none in operation.
def test_trimdac_mirrored_passes():
    found = figures(run(CASES / "trimdac_mirrored.spice"))
    assert found["trimdac_auxp_auxn_mv"] < LIMIT_MV / 100
    assert found["worst_mv"] < LIMIT_MV / 10
    assert found["trimdac_auxp_auxn_trim_mv"] < -LIMIT_MV
    assert found["trim_worst_mv"] == pytest.approx(-found["trimdac_auxp_auxn_trim_mv"])


# The mirrored case with 1 fF of the latch's out (1.8 V at a decision) beside
# one side only.
@pytest.mark.parametrize("side, sign", [("auxp", 1), ("auxn", -1)])
def test_trimdac_logic_beside_one_side_fails(side, sign, tmp_path):
    netlist = tmp_path / "case.spice"
    text = (CASES / "trimdac_mirrored.spice").read_text()
    netlist.write_text(text.replace(".ends trimdac", f"C99  {side}  out  1.0f\n.ends trimdac"))
    found = figures(run(netlist, with_latch_rows(tmp_path / "swings.txt", "trimdac", ["out"])))
    assert found["worst_mv"] > LIMIT_MV
    assert sign * found["trimdac_auxp_auxn_decision_up_mv"] > LIMIT_MV
    assert found["trimdac_auxp_auxn_decision_down_mv"] == pytest.approx(-found["trimdac_auxp_auxn_decision_up_mv"],
                                                                        rel=1e-3)


def test_trimdac_unmatched_node_fails():
    result = run(CASES / "trimdac_stray.spice")
    assert result.returncode != 0
    assert "no swing for net net_stray" in result.stderr


def test_trimdac_twins_that_disagree_fail(tmp_path):
    lines = (CASES / "known_swings.txt").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.split()[:2] == ["trimdac", "xunit5_1_drain"])
    lines[row] = lines[row].replace("-0.04", "-0.10")
    table = tmp_path / "swings.txt"
    table.write_text("\n".join(lines) + "\n")
    result = run(CASES / "trimdac_known.spice", table)
    assert result.returncode != 0
    assert "differ by 60 mV at trim_step" in result.stderr


# ------------------------------------------------------------------------------
# Flat top
# ------------------------------------------------------------------------------

# inp_i: 0.1 fF to the midpoint of a chain from xpreamp_tail (-0.4 V) to vss,
# 20 fF a node, gain 1 -> -1 mV, trim step 0.5 mV. outn: 0.2 fF more from
# xlatch_clk_buf (1.8 V), gain 8.5 -> -2.11765 mV. auxn: 0.4 fF to xlatch_q
# (1.8 V at decision_up), 100 fF a node, gain 8 -> -0.9 mV, and auxp: 0.1 fF
# to a bit5 unit drain that only the trim DAC's schematic names (-0.04 V)
# -> -0.005 mV at the trim step. xlatch_xp: 0.1 fF more clock -> 1.05882 mV.
# xlatch_dp beside xtrimdac_bit5 and xlatch_dn beside its complement, 0.3 fF
# each -> -4.23529 mV at the trim step.
def test_flat_known_answer():
    found = figures(run(CASES / "flat_known.spice", CASES / "known_swings.txt"))
    assert found["chukar_inp_i_inn_i_clock_rise_mv"] == pytest.approx(-1.0, rel=1e-4)
    assert found["chukar_inp_i_inn_i_clock_fall_mv"] == pytest.approx(1.0, rel=1e-4)
    assert found["chukar_inp_i_inn_i_trim_mv"] == pytest.approx(0.5, rel=1e-4)
    assert found["chukar_outp_outn_clock_rise_mv"] == pytest.approx(-2.11765, rel=1e-4)
    assert found["chukar_auxp_auxn_decision_up_mv"] == pytest.approx(-0.9, rel=1e-4)
    assert found["chukar_auxp_auxn_decision_down_mv"] == pytest.approx(0.9, rel=1e-4)
    assert found["chukar_auxp_auxn_clock_rise_mv"] == 0
    assert found["chukar_auxp_auxn_trim_mv"] == pytest.approx(-0.005, rel=1e-4)
    assert found["chukar_xlatch_xp_xlatch_xn_clock_rise_mv"] == pytest.approx(1.05882, rel=1e-4)
    assert found["chukar_xlatch_dp_xlatch_dn_trim_mv"] == pytest.approx(-4.23529, rel=1e-4)
    assert found["chukar_xlatch_dp_xlatch_dn_mv"] == 0
    assert found["latch_xp_xn_mv"] == 0
    assert found["trim_worst_mv"] == pytest.approx(4.23529, rel=1e-4)
    assert found["worst_mv"] == pytest.approx(2.11765, rel=1e-4)


# The same with the larger operation charge at a later pair and the larger
# trim charge at the first: inp_i 0.2 fF to the chain node (-2 mV, trim
# 1 mV), outn 0.05 fF more clock (-0.529412 mV), xlatch_xp 0.3 fF more clock
# (3.17647 mV), 0.05 fF of each bit at the latch (-0.705882 mV).
def test_flat_known_answer_swapped():
    found = figures(run(CASES / "flat_known_swapped.spice", CASES / "known_swings.txt"))
    assert found["chukar_inp_i_inn_i_clock_rise_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert found["chukar_outp_outn_mv"] == pytest.approx(0.529412, rel=1e-4)
    assert found["chukar_xlatch_xp_xlatch_xn_mv"] == pytest.approx(3.17647, rel=1e-4)
    assert found["chukar_xlatch_dp_xlatch_dn_trim_mv"] == pytest.approx(-0.705882, rel=1e-4)
    assert found["trim_worst_mv"] == pytest.approx(1.0, rel=1e-4)
    assert found["worst_mv"] == pytest.approx(3.17647, rel=1e-4)


def test_top_alone_reads_only_its_pairs():
    found = figures(run(CASES / "flat_known.spice", CASES / "known_swings.txt", cells="chukar"))
    assert found["worst_mv"] == pytest.approx(2.11765, rel=1e-4)
    assert not any(name.startswith("latch_") for name in found)


def test_leaves_alone_leave_out_the_top():
    found = figures(run(CASES / "flat_known_swapped.spice", CASES / "known_swings.txt",
                        cells="latch,preamp,trimdac"))
    assert found["worst_mv"] < 3.17647 * 0.5
    assert not any(name.startswith("chukar_") for name in found)


@pytest.mark.parametrize("cells", ["", "chukar,bandgap"])
def test_unknown_or_empty_cell_list_fails(cells):
    result = run(CASES / "flat_known.spice", CASES / "known_swings.txt", cells=cells)
    assert result.returncode != 0
    assert "no pairs are known" in result.stderr


def test_chosen_cell_missing_from_netlist_fails():
    result = run(CASES / "missing_top.spice", CASES / "known_swings.txt", cells="chukar")
    assert result.returncode != 0 and "no cell chukar" in result.stderr


def test_missing_top_fails():
    result = run(CASES / "missing_top.spice", CASES / "known_swings.txt")
    assert result.returncode != 0
    assert "no cell chukar" in result.stderr


# A leaf's row does not stand in for the top's: the latch's q has a row,
# xlatch_qb has none. A net that couples to no pair needs a row as well.
@pytest.mark.parametrize("line, net", [
    ("C99 auxp xlatch_qb 0.1f", "xlatch_qb"),
    ("C99 xbias_vbp xtrimdac_cal_bar 0.1f", "xbias_vbp"),
    ("C99 vdd xinswitch_cal_b 0.1f", "xinswitch_cal_b"),
])
def test_flat_net_without_swing_fails(line, net, tmp_path):
    netlist = tmp_path / "case.spice"
    text = (CASES / "flat_known.spice").read_text()
    netlist.write_text(text.replace(".ends chukar", f"{line}\n.ends chukar"))
    result = run(netlist, CASES / "known_swings.txt")
    assert result.returncode != 0
    assert f"chukar: no swing for net {net}" in result.stderr


# vdd has no row for the top and reads as still: 0.1 fF of it at xlatch_xp
# only adds load, 0.18 fC on 20.05 fF at gain 8.5.
def test_flat_supply_without_row_is_still(tmp_path):
    netlist = tmp_path / "case.spice"
    text = (CASES / "flat_known.spice").read_text()
    netlist.write_text(text.replace(".ends chukar", "C99 xlatch_xp vdd 0.1f\n.ends chukar"))
    found = figures(run(netlist, CASES / "known_swings.txt"))
    assert found["chukar_xlatch_xp_xlatch_xn_clock_rise_mv"] == pytest.approx(0.18 / 20.05 / 8.5 * 1e3, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("C4  outp          xlatch_clk_buf     0.3f", "C4  outp          xlatch_clk_buf     f0.3", "not a number"),
    ("C4  outp          xlatch_clk_buf     0.3f", "C4  outp  0.3f", "without two nodes"),
    ("X1  xpreamp_tail", "Q1  xpreamp_tail", "cannot read 'Q1'"),
])
def test_flat_garbled_line_fails(old, new, message, tmp_path):
    netlist = tmp_path / "case.spice"
    text = (CASES / "flat_known.spice").read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    result = run(netlist, CASES / "known_swings.txt")
    assert result.returncode != 0
    assert message in result.stderr


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_cell", "no cell preamp"),
    ("missing_trimdac", "no cell trimdac"),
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
    lines = (CASES / "known_swings.txt").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.split()[:2] == ["latch", "xp"])
    fields = lines[row].split()
    lines[row] = " ".join(fields[:3] + ["x"] + fields[4:])
    table.write_text("\n".join(lines) + "\n")
    result = run(CASES / "known.spice", table)
    assert result.returncode != 0
    assert "not a number" in result.stderr
