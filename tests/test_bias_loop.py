# Loop cut of the bias_loop bench

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches" / "bias_loop.py")
bias_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_loop)

LEAF = """.subckt aitenna_bias en vg_cg vdd vss
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20
XMN2 pg ng ns vss sky130_fd_pr__nfet_01v8 L=0.5 W=160
XRS vss ns vss sky130_fd_pr__res_high_po_2p85 L=14
.ends
"""

# an extracted cell: renumbered fingers on pieces of the nets, and a sink whose source net
# only starts like ns
EXTRACTED = """.subckt aitenna_biasgen en vg_cg vdd vss
X0 xbias_pg__a_1t4 xbias_ng__a_2t1 xbias_ns__a_3t0 vss__l7t0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
X1 xbias_ng__a_2t3 xbias_ng__a_2t2 vss__l7t1 vss__l7t1 sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 xbias_pg__a_1t5 xbias_ng__a_2t4 xbias_ns__a_3t1 vss__l7t2 sky130_fd_pr__nfet_01v8 w=10 l=0.5
X3 xbias_nsk__a_4t0 xbias_ng__a_2t5 xbias_nsk__a_4t1 vss__l7t3 sky130_fd_pr__nfet_01v8 w=2 l=0.5
R0 xbias_ng__a_2t1 xbias_ng__a_2t2 4.5
.ends
"""


def cut(text, cell, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return bias_loop.break_loop(bias_loop.read_cell(str(path), cell), cell)


def test_leaf_is_cut_at_the_degenerated_side(tmp_path):
    print("cutting the leaf")
    broken, drain, source = cut(LEAF, "aitenna_bias", tmp_path)
    assert (drain, source) == ("pg", "ns")
    assert broken[0].split()[-2:] == ["ng", "loop_in"]
    assert "XMN2 pg loop_in ns vss" in broken[3]
    assert broken[2].startswith("XMN1 ng ng vss")


def test_extracted_fingers_are_cut_by_connection(tmp_path):
    print("cutting the extracted cell")
    broken, drain, source = cut(EXTRACTED, "aitenna_biasgen", tmp_path)
    assert broken[1].split()[2] == "loop_in" and broken[3].split()[2] == "loop_in"
    assert broken[2].split()[2] == "xbias_ng__a_2t2"
    assert broken[4].split()[2] == "xbias_ng__a_2t5"
    assert broken[0].split()[-2:] == ["xbias_ng__a_2t1", "loop_in"]
    assert (drain, source) == ("xbias_pg__a_1t4", "xbias_ns__a_3t0")


def test_net_pieces_are_told_apart():
    assert bias_loop.on_net("xbias_ns__a_3t1", "ns")
    assert bias_loop.on_net("ns", "ns")
    assert not bias_loop.on_net("xbias_nsk__a_4t1", "ns")
    assert not bias_loop.on_net("vss__l7t0", "ns")


def test_missing_cut_fails(tmp_path):
    print("cutting a cell without the degenerated side")
    with pytest.raises(SystemExit):
        cut(LEAF.replace("ng ns vss", "ng vss vss"), "aitenna_bias", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        cut(LEAF, "aitenna_biasgen", tmp_path)
