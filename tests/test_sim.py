# ==============================================================================
# test_sim.py  CPU accounting of the bench runner
# ==============================================================================
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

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
