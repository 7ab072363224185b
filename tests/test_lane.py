# ==============================================================================
# test_lane.py  known answers for the lane bench's codes and accounting
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import sim  # noqa: E402

CODES = {
    "ctle": {"peak": 2},
    "canceller": {"delay": 5, "taps": [-3, 0, 16]},
    "summation": {"victim": 18, "canceller": 17},
    "dfe": {"h1": 7, "trim": [1, -1, 0, -32]},
    "monitor": {"threshold": -128, "trim": 31, "delay": 64},
}

RUSAGE = """No. of Data Rows : 4001
Total elapsed time (seconds) = 612.5
Transient timepoints = 12345
Accepted timepoints = 12000
Total analysis time (seconds) = 598.25
"""


# code levels

def test_threshold_bits_and_their_complements():
    levels = lane.code_levels(CODES)
    # +7 and -7 in eight-bit two's complement, MSB first
    assert [levels[f"evp_thr{k}"] for k in range(7, -1, -1)] == [0, 0, 0, 0, 0, 1, 1, 1]
    assert [levels[f"evn_thr{k}"] for k in range(7, -1, -1)] == [1, 1, 1, 1, 1, 0, 0, 1]
    for unit in ("evp", "evn", "odp", "odn", "mnt"):
        for k in range(8):
            assert levels[f"{unit}_thr{k}_b"] == 1 - levels[f"{unit}_thr{k}"]
        for k in range(6):
            assert levels[f"{unit}_trim{k}_b"] == 1 - levels[f"{unit}_trim{k}"]


def test_trim_ends_and_monitor_threshold():
    levels = lane.code_levels(CODES)
    assert [levels[f"odn_trim{k}"] for k in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]
    assert [levels[f"mnt_trim{k}"] for k in range(5, -1, -1)] == [0, 1, 1, 1, 1, 1]
    assert [levels[f"mnt_thr{k}"] for k in range(7, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert [levels[f"mnt_thr{k}_b"] for k in range(7, -1, -1)] == [0, 1, 1, 1, 1, 1, 1, 1]


def test_codes_out_of_range_are_refused():
    wide = dict(CODES, dfe={"h1": 7, "trim": [32, 0, 0, 0]})
    with pytest.raises(ValueError):
        lane.code_levels(wide)
    heavy = dict(CODES, canceller={"delay": 5, "taps": [0, 32, 0]})
    with pytest.raises(ValueError):
        lane.code_levels(heavy)


# ngspice accounting

def test_accounting_reads_time_points_and_analysis_time():
    found = lane.accounting(RUSAGE)
    assert found == {"timepoints": 12345.0, "analysis_s": 598.25}


def test_accounting_refuses_a_log_without_rusage():
    with pytest.raises(sim.BenchError):
        lane.accounting("No. of Data Rows : 4001\nTotal elapsed time (seconds) = 612.5\n")
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient timepoints = 12345", "Transient timepoints = many"))


# waveform table

def write_table(tmp_path, text):
    path = tmp_path / "lane.txt"
    path.write_text(text)
    return path


def test_read_table_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = write_table(tmp_path, "time v(a)\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n")
    table = lane.read_table(path)
    assert table["time"].tolist() == [0, 1e-12, 2e-12]
    assert table["v(a)"].tolist() == [1, 3, 4]


def test_read_table_refuses_backward_time_and_short_rows(tmp_path):
    with pytest.raises(sim.BenchError):
        lane.read_table(write_table(tmp_path, "time v(a)\n0 1\n2e-12 2\n1e-12 3\n"))
    with pytest.raises((sim.BenchError, ValueError)):
        lane.read_table(write_table(tmp_path, "time v(a) v(b)\n0 1\n1e-12 2\n"))
    with pytest.raises(sim.BenchError):
        lane.read_table(write_table(tmp_path, "v(a) time\n0 1\n1e-12 2\n"))
