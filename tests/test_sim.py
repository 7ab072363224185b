# ==============================================================================
# test_sim.py  CPU accounting of the bench runner
# ==============================================================================
import subprocess
import sys

import pytest

from benches import sim

BURN = "import time\nwhile time.process_time() < 0.4:\n    pass\n"


def test_child_cpu_counts_a_finished_child_once():
    before = sim.child_cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN], check=True)
    middle = sim.child_cpu_seconds()
    assert 0.38 <= middle - before <= 0.75
    subprocess.run([sys.executable, "-c", "pass"], check=True)
    assert sim.child_cpu_seconds() - middle < 0.3


def test_compose_expands_the_start_markers(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title\n$POWER_UP\nevcc vcc 0 power 0 {vcc}\n.control\n$START\ntran 1p 1n\n.endc\n")
    text = sim.compose(template, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert "vpower_in power_in 0 1" in lines and "cpower_b power 0 3e-13" in lines
    assert "optran 0 0 0 20p 15n 0" in lines
    assert "$" not in text


def test_fill_replaces_every_placeholder_and_leaves_ngspice_variables():
    text = "t $NAME\n.include $ROOT/a.sp\ntran 1p $STOP_TIME 0 $STEP\necho \"$&gain {$group}\"\n"
    filled = sim.fill(text, {"NAME": "deck", "STOP_TIME": "2n", "STEP": 4})
    assert filled == "t deck\n.include $ROOT/a.sp\ntran 1p 2n 0 4\necho \"$&gain {$group}\"\n"


def test_fill_refuses_a_missing_or_an_unused_value():
    with pytest.raises(sim.BenchError):
        sim.fill("t $NAME $STOP\n", {"NAME": "deck"})
    with pytest.raises(sim.BenchError):
        sim.fill("t $NAME\n", {"NAME": "deck", "STEP": "2p"})


def test_write_deck_composes_behind_the_header_or_writes_a_whole_deck(tmp_path):
    deck = sim.write_deck(tmp_path, "one", "title $NAME\n.include $ROOT/x.sp\n", tmp_path / "h.spice",
                          tmp_path / "n.spice", {"NAME": "a"})
    assert deck == tmp_path / "one.sp"
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["title a", f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'n.spice'}"]
    assert lines[3] == f".include {sim.ROOT}/x.sp"
    whole = sim.write_deck(tmp_path, "two", "title\n.include $ROOT/x.sp\n").read_text()
    assert whole == f"title\n.include {sim.ROOT}/x.sp\n"
    with pytest.raises(sim.BenchError):
        sim.write_deck(tmp_path, "three", "\n.end\n")
    with pytest.raises(sim.BenchError):
        sim.write_deck(tmp_path, "four", "title\n", tmp_path / "h.spice")


def test_check_log_reads_errors_and_strict_failures():
    sim.check_log("Note: singular matrix, gmin stepping\nfigure: error_max = 1\nrecord: failed 1\n")
    with pytest.raises(sim.BenchError):
        sim.check_log("Note: singular matrix, gmin stepping\n", strict=True)
    with pytest.raises(sim.BenchError):
        sim.check_log("Error: no such vector out\n")
    with pytest.raises(sim.BenchError):
        sim.check_log("meas tran edge failed!\n")
    sim.check_log("meas tran edge failed!\n", may_fail=("edge",))
