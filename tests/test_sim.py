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
