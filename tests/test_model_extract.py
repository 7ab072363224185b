# ==============================================================================
# test_model_extract.py  reductions of the extraction runs
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import extract as ex  # noqa: E402


# delay line

def test_edge_delays_match_each_output_edge_to_its_source_edge():
    time_ps = np.arange(0.0, 2000.0, 1.0)
    # a 5 GHz pattern from 400 to 1500 ps between quiet stretches
    toggling = (time_ps > 400.0) & (time_ps < 1500.0)
    source = np.where(toggling, np.sign(np.sin(2 * np.pi * (time_ps - 400.0) / 200.0) + 1e-9), -1.0)

    def late(ps):
        return np.interp(time_ps - ps, time_ps, source, left=source[0])

    table = {"time": time_ps * 1e-12, "source": source, "tap0": late(140.0), "tap1": late(167.0),
             "tap2": late(195.0)}
    delays = ex.edge_delays(table, 8)
    assert delays == pytest.approx([140.0, 167.0, 195.0], abs=0.6)


def test_missing_output_edge_fails():
    time_ps = np.arange(0.0, 1000.0, 1.0)
    source = np.where((time_ps > 300) & (time_ps < 500), 1.0, -1.0)
    table = {"time": time_ps * 1e-12, "source": source, "tap0": -np.ones_like(time_ps),
             "tap1": source, "tap2": source}
    with pytest.raises(ex.ExtractError):
        ex.edge_delays(table, 1)


def test_periodic_mean_handles_edges_either_side_of_the_wrap():
    assert ex.periodic_mean([198.0, 202.0, 398.0, 402.0], 200.0) == pytest.approx(0.0, abs=1e-9) or \
        ex.periodic_mean([198.0, 202.0, 398.0, 402.0], 200.0) == pytest.approx(200.0, abs=1e-9)
    assert ex.periodic_mean([50.0, 250.0, 450.0], 200.0) == pytest.approx(50.0)


# compression

def test_compression_level_of_a_tanh_stage():
    drive = np.arange(0.0, 3.0, 0.01)
    out = 0.5 * np.tanh(drive / 0.5)
    # tanh(x)/x = 0.891 at x = 0.61246
    assert ex.compression_level(drive, out) == pytest.approx(0.5 * math.tanh(0.61246), rel=0.002)
    assert ex.compression_level(-drive, -out) == pytest.approx(0.5 * math.tanh(0.61246), rel=0.002)
    assert ex.compression_level(drive, 2 * out) == pytest.approx(2 * 0.5 * math.tanh(0.61246), rel=0.002)


def test_linear_transfer_has_no_compression_point():
    with pytest.raises(ex.ExtractError):
        ex.compression_level(np.arange(0.0, 1.0, 0.1), 2 * np.arange(0.0, 1.0, 0.1))


# gains and records

def test_expand_interpolates_between_measured_codes():
    assert ex.expand([0, 4, -4], [0.0, 4.0, -4.0], -4, 4).tolist() == [-4, -3, -2, -1, 0, 1, 2, 3, 4]


def test_records_are_read_and_garbled_ones_fail():
    found = ex.records("x\nrecord: weight -4 -0.0115\nrecord: weight 4 0.0115\n")
    assert found["weight"] == [[-4.0, -0.0115], [4.0, 0.0115]]
    with pytest.raises(ex.ExtractError):
        ex.records("record: weight 4 nan-ish\n")


def test_log_with_an_error_fails():
    with pytest.raises(ex.ExtractError):
        ex.check_log("deck", "Error: no such vector out\n")
    ex.check_log("deck", "record: done 1\n")


# offset sigma

def test_offset_sigma_combines_pair_and_tails():
    found = {"tail_gm_over_id": 0.0, "injected_a": 0.0, "preamp_gm": 1e-3, "tail_a": 4e-4}
    pair = ex.offset_sigma(found, 27.0)
    assert pair == pytest.approx(math.sqrt(2) * 0.025865 * 0.1, rel=1e-3)
    found.update(tail_gm_over_id=6.5, injected_a=-0.8e-6)
    both = ex.offset_sigma(found, 27.0)
    area = 4 * 4 * 0.5
    relative = math.sqrt((6.5 * 0.0039 / math.sqrt(area)) ** 2 + (0.005 / math.sqrt(area)) ** 2
                         + (4e-9 / 4e-6) ** 2 + (2e-9 / 0.5e-6) ** 2)
    tails = 0.8 / 1e-3 * math.sqrt(2) * 4e-4 * relative
    assert both == pytest.approx(math.hypot(pair, tails), rel=1e-6)
    found["injected_a"] = 0.8e-6
    assert ex.offset_sigma(found, 27.0) == pytest.approx(both)


# least-squares pulses

def test_fitted_pulses_recover_two_streams_and_fail_when_short():
    rng = np.random.default_rng(3)
    victim = rng.integers(0, 2, 400)
    aggressor = rng.integers(0, 2, 400)
    grid = np.arange(0.0, 1000.0, 2.0)
    true_victim = 0.2 * np.exp(-((grid - 300.0) / 40.0) ** 2) - 0.03 * np.exp(-((grid - 420.0) / 40.0) ** 2)
    true_aggressor = -0.05 * np.exp(-((grid - 150.0) / 30.0) ** 2)
    time_ps = np.arange(0.0, 40000.0, 1.0)
    out = np.full(time_ps.size, 0.01)
    for bits, pulse in ((victim, true_victim), (aggressor, true_aggressor)):
        symbols = 2 * bits - 1.0
        for n in range(400):
            start = n * 100
            stop = min(start + grid.size * 2, time_ps.size)
            out[start:stop] += symbols[n] * np.interp(time_ps[start:stop] - start, grid, pulse)
        # before bit 0 the source holds bit 0's level
        for n in range(-10, 0):
            start, stop = 0, max(0, n * 100 + grid.size * 2)
            out[start:stop] += symbols[0] * np.interp(time_ps[start:stop] - n * 100, grid, pulse)
    table = {"time": time_ps * 1e-12, "out": out}
    fitted_victim, fitted_aggressor = ex.fitted_pulses(table, [victim, aggressor], [10, 10], 12)
    np.testing.assert_allclose(fitted_victim, true_victim, atol=1e-9)
    np.testing.assert_allclose(fitted_aggressor, true_aggressor, atol=1e-9)
    with pytest.raises(ex.ExtractError):
        ex.fitted_pulses({"time": time_ps[:3000] * 1e-12, "out": out[:3000]}, [victim, aggressor], [10, 10], 12)


def test_fit_window_past_the_waveform_fails():
    table = {"time": np.arange(0.0, 5000.0) * 1e-12, "out": np.zeros(5000)}
    with pytest.raises(ex.ExtractError):
        ex.fitted_pulses(table, [[0, 1] * 40], [2], 5, last_bit=60)
