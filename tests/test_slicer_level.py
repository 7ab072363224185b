# ==============================================================================
# test_slicer_level.py  slicer bench level, input tails and summation copy
# ==============================================================================
import re
from pathlib import Path

import pytest

from benches import sim, slicer_level

ROOT = Path(__file__).resolve().parent.parent

TAILS = {"tail_p_mid_ua": 400.0, "tail_p_low_ua": 380.0, "tail_n_mid_ua": 400.0,
         "tail_n_low_ua": 360.0, "drain_p_low_v": 0.25, "drain_n_low_v": 0.24}


# ------------------------------------------------------------------------------
# Lane level
# ------------------------------------------------------------------------------

def test_lane_level_of_the_slow_corner():
    assert slicer_level.lane_level("slow") == pytest.approx(1.1629)


def test_lane_level_refuses_an_unknown_corner():
    with pytest.raises(sim.BenchError):
        slicer_level.lane_level("slow_wet")
    with pytest.raises(sim.BenchError):
        slicer_level.lane_level("")


def test_every_lane_level_lies_between_one_and_two_volts():
    assert all(1.0 < level < 2.0 for level in slicer_level.LANE_CM_V.values())


def test_level_error_is_the_bench_above_the_lane():
    found = slicer_level.with_lane_level({"input_cm_v": 1.3529}, "slow")
    assert found["lane_cm_v"] == pytest.approx(1.1629)
    assert found["level_error_mv"] == pytest.approx(190.0)
    found = slicer_level.with_lane_level({"input_cm_v": 1.1429}, "slow")
    assert found["level_error_mv"] == pytest.approx(-20.0)


def test_level_needs_the_deck_level():
    with pytest.raises(sim.BenchError):
        slicer_level.with_lane_level({"tcq_ps": 20.0}, "slow")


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

def body(text, name):
    """Element lines of subcircuit `name`, comments and blank lines dropped, and its ports."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I))
    end = next(i for i, line in enumerate(lines) if re.match(rf"\.ends\s+{name}\b", line, re.I))
    ports = lines[start].split()[2:]
    elements = [line.split(";")[0].split() for line in lines[start + 1:end]
                if line.strip() and not line.lstrip().startswith("*")]
    return ports, elements


def test_drive_copies_every_element_of_the_summation_node():
    ports, elements = body((ROOT / "spice/sumnode.sp").read_text(), "sumnode")
    copy_ports, copy_elements = body((ROOT / "benches/slicer_drive.sp").read_text(), "sumnode_copy")
    assert copy_elements == elements
    assert copy_ports == ports[:10] + ["sump", "sumn"] + ports[10:]
    assert {"sump", "sumn"} <= {node for element in elements for node in element[1:3]}
