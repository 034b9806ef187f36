# ------------------------------------------------------------------------------
# test_swings.py    flat names of the top in the swing table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import symmetry  # noqa: E402
import symmetry_swings  # noqa: E402


def table_rows(cell):
    rows = {}
    for line in (ROOT / "bench" / "symmetry_swings.txt").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [cell]:
            rows[fields[1]] = fields[2:]
    return rows


# ------------------------------------------------------------------------------
# Schematic across files
# ------------------------------------------------------------------------------

def test_flatten_labels_drawn_levels_only():
    nets, labelled, transistors = symmetry.flatten(symmetry.read_schematics(), "chukar")
    assert nets["xtrimdac_xunit5_1_drain"] == ("xtrimdac", "xunit5_1", "drain")
    assert {"inp_i", "outp", "xlatch_xp", "xtrimdac_bit5"} <= labelled
    assert "xtrimdac_xunit5_1_drain" not in labelled
    assert any(device[1:] == ("auxp", "xtrimdac_bit5", "xtrimdac_xunit5_1_drain") for device in transistors)


def test_leaf_labels_its_own_level():
    nets, labelled, _ = symmetry.flatten(symmetry.read_schematics(), "trimdac")
    assert "bit5" in labelled
    assert "xunit5_1_drain" in nets and "xunit5_1_drain" not in labelled


def test_twice_defined_subcircuit_fails(tmp_path):
    for name in ("first", "second"):
        (tmp_path / f"{name}.spice").write_text(".subckt unit a b\nr1 a b 1k\n.ends unit\n")
    with pytest.raises(symmetry.BadInput, match="both define unit"):
        symmetry.read_schematics(tmp_path)


def test_undefined_cell_fails():
    with pytest.raises(symmetry.BadInput, match="no schematic defines absent"):
        symmetry.flatten(symmetry.read_schematics(), "absent")


# ------------------------------------------------------------------------------
# Nodes of the schematic run
# ------------------------------------------------------------------------------

def test_top_nodes_are_flat():
    nodes, mirrors = symmetry_swings.top_nodes()
    top = nodes["chukar"]
    assert top["xlatch_xp"] == "xdut.xlatch.xp"
    assert top["outp"] == "xdut.outp"
    assert top["inp"] == "inp"
    assert top["vss"] == "0"
    assert top["xtrimdac_xunit5_1_drain"] == "xdut.xtrimdac.xunit5_1.drain"
    assert nodes["latch"]["inp"] == top["outp"]
    assert nodes["latch"]["xp"] == top["xlatch_xp"]
    assert {"inp_i inn_i", "outp outn", "auxp auxn", "xlatch_xp xlatch_xn", "xlatch_dp xlatch_dn"} \
        <= set(mirrors["chukar"])


def test_committed_table_covers_the_top():
    nodes, _ = symmetry_swings.top_nodes()
    rows = table_rows("chukar")
    assert set(rows) == set(nodes["chukar"])
    latch = table_rows("latch")
    assert rows["xlatch_xp"] == latch["xp"]
    assert rows["outp"] == latch["inp"]
