# ==============================================================================
# test_slicer_level.py  slicer bench level, input tails and summation copy
# ==============================================================================
from pathlib import Path

import pytest

from benches import sim, slicer_level

ROOT = Path(__file__).resolve().parent.parent

TAILS = {"tail_p_mid_ua": 400.0, "tail_p_low_ua": 380.0, "tail_n_mid_ua": 400.0,
         "tail_n_low_ua": 360.0, "drain_p_low_v": 0.25, "drain_n_low_v": 0.24}


# ------------------------------------------------------------------------------
# Lane level
# ------------------------------------------------------------------------------

def test_level_error_is_the_bench_above_the_lane():
    found = slicer_level.with_lane_level({"input_cm_v": 1.3529, "lane_cm_v": 1.1629})
    assert found["level_error_mv"] == pytest.approx(190.0)
    found = slicer_level.with_lane_level({"input_cm_v": 1.1629, "lane_cm_v": 1.3529})
    assert found["level_error_mv"] == pytest.approx(-190.0)


def test_level_needs_both_levels():
    with pytest.raises(sim.BenchError):
        slicer_level.with_lane_level({"tcq_ps": 20.0, "lane_cm_v": 1.2})
    with pytest.raises(sim.BenchError):
        slicer_level.with_lane_level({"input_cm_v": 1.2})


# ------------------------------------------------------------------------------
# Input tails
# ------------------------------------------------------------------------------

def test_tail_droop_of_the_worse_side():
    found = slicer_level.with_tail_droop(TAILS)
    assert found["tail_droop_pct"] == pytest.approx(10.0)
    assert found["tail_drain_low_v"] == pytest.approx(0.24)


def test_tail_droop_takes_the_sides_in_either_order():
    swapped = dict(TAILS, tail_p_low_ua=360.0, tail_n_low_ua=380.0,
                   drain_p_low_v=0.24, drain_n_low_v=0.25)
    found = slicer_level.with_tail_droop(swapped)
    assert found["tail_droop_pct"] == pytest.approx(10.0)
    assert found["tail_drain_low_v"] == pytest.approx(0.24)


def test_tail_gain_reads_as_a_negative_droop():
    rising = dict(TAILS, tail_p_low_ua=404.0, tail_n_low_ua=408.0)
    assert slicer_level.with_tail_droop(rising)["tail_droop_pct"] == pytest.approx(-1.0)


def test_deck_without_tail_figures_gets_no_droop():
    assert "tail_droop_pct" not in slicer_level.with_tail_droop({"input_cm_v": 1.2})


def test_tail_droop_refuses_a_missing_or_garbled_figure():
    partial = dict(TAILS)
    del partial["tail_n_low_ua"]
    with pytest.raises(sim.BenchError):
        slicer_level.with_tail_droop(partial)
    with pytest.raises(sim.BenchError):
        slicer_level.with_tail_droop(dict(TAILS, tail_p_mid_ua=0.0))
    with pytest.raises(sim.BenchError):
        slicer_level.with_tail_droop(dict(TAILS, tail_n_low_ua=-1.0))


# ------------------------------------------------------------------------------
# Summation node copy
# ------------------------------------------------------------------------------

CELL = """* cells
.subckt other a b
r1 a b 1k
.ends other
.subckt sumnode vip vin outp outn vbn vcc gnd
xrlp vcc sump gnd rppd w=4u l=2.8u
xrln vcc sumn gnd rppd w=4u l=2.8u
xqop vcc sump outp gnd npn13G2 Nx=2
.ends sumnode
"""


def test_copy_brings_the_loads_out_after_outn():
    copy = slicer_level.copy_of_sumnode(CELL)
    lines = copy.splitlines()
    assert lines[0] == ".subckt sumnode_copy vip vin outp outn sump sumn vbn vcc gnd"
    assert lines[1:4] == CELL.splitlines()[5:8]
    assert lines[-1] == ".ends sumnode_copy"


def test_copy_of_the_summation_node_of_this_tree():
    copy = slicer_level.copy_of_sumnode((ROOT / "spice/sumnode.sp").read_text())
    header = copy.splitlines()[0].split()
    ports = header[2:]
    assert ports[ports.index("outn") + 1:ports.index("outn") + 3] == ["sump", "sumn"]
    assert len(ports) == 16


def test_copy_refuses_a_missing_doubled_or_unfit_cell():
    with pytest.raises(sim.BenchError):
        slicer_level.copy_of_sumnode(CELL.replace("sumnode", "sumnodes"))
    with pytest.raises(sim.BenchError):
        slicer_level.copy_of_sumnode(CELL + CELL)
    with pytest.raises(sim.BenchError):
        slicer_level.copy_of_sumnode(CELL.replace("outp outn vbn", "outp outn sump vbn"))
    with pytest.raises(sim.BenchError):
        slicer_level.copy_of_sumnode(CELL.replace("sumn ", "sumx "))


def test_netlist_with_copy_keeps_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    path = slicer_level.netlist_with_copy(tmp_path, netlist)
    text = path.read_text()
    assert text.startswith(CELL.rstrip("\n"))
    assert text.count(".subckt sumnode_copy ") == 1
