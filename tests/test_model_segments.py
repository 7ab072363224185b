# ==============================================================================
# test_model_segments.py  segmented pulse fit and mirrored gains
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import extract as ex  # noqa: E402

GRID = np.arange(0.0, 1200.0, 2.0)


def bump(height, centre_ps, width_ps):
    return height * np.exp(-((GRID - centre_ps) / width_ps) ** 2)


def waveform(streams, pulses_of_bit, count):
    """Sum of each stream's pulses on a 1 ps axis; pulses_of_bit(s, n) gives stream s's pulse for bit n."""
    time_ps = np.arange(0.0, count * 100.0, 1.0)
    out = np.full(time_ps.size, 0.02)
    for index, bits in enumerate(streams):
        symbols = 2 * np.asarray(bits, dtype=float) - 1
        for n in range(-12, count):
            pulse = pulses_of_bit(index, max(n, 0))
            start = n * 100
            low, high = max(start, 0), min(start + GRID.size * 2, time_ps.size)
            if high > low:
                out[low:high] += symbols[max(n, 0)] * np.interp(time_ps[low:high] - start, GRID, pulse)
    return {"time": time_ps * 1e-12, "out": out}


@pytest.fixture(scope="module")
def case():
    rng = np.random.default_rng(5)
    count = 330
    victim, aggressor, serialiser = (list(rng.integers(0, 2, count)) for _ in range(3))
    victim_pulse = bump(0.15, 500.0, 50.0) + bump(0.02, 700.0, 80.0)
    next_pulse = bump(0.05, 250.0, 30.0) - bump(0.045, 350.0, 30.0)
    taps = [bump(0.007 * (k + 1), 240.0 + 30 * k, 30.0) for k in range(3)]
    edges = [0, 110, 220]

    def pulses_of_bit(stream, n):
        if stream == 0:
            return victim_pulse
        if stream == 1:
            return next_pulse
        return taps[sum(n >= edge for edge in edges) - 1]

    table = waveform([victim, aggressor, serialiser], pulses_of_bit, count)
    return table, victim, aggressor, serialiser, victim_pulse, next_pulse, taps


def test_segments_recover_shared_and_own_pulses(case):
    table, victim, aggressor, serialiser, victim_pulse, next_pulse, taps = case
    segments = [(15, 110, [(serialiser, 6)]), (125, 220, [(serialiser, 6)]), (235, None, [(serialiser, 6)])]
    (found_victim, found_next), own = ex.segment_pulses(table, [(victim, 12), (aggressor, 12)], segments)
    np.testing.assert_allclose(found_victim, victim_pulse, atol=1e-9)
    np.testing.assert_allclose(found_next, next_pulse, atol=1e-9)
    for (found,), true in zip(own, taps):
        np.testing.assert_allclose(found, true[:found.size], atol=1e-9)
    assert np.max(own[1][0]) == pytest.approx(0.014, rel=1e-3)


def test_segment_order_does_not_change_the_fit(case):
    table, victim, aggressor, serialiser, _, _, taps = case
    segments = [(235, None, [(serialiser, 6)]), (125, 220, [(serialiser, 6)]), (15, 110, [(serialiser, 6)])]
    _, own = ex.segment_pulses(table, [(victim, 12), (aggressor, 12)], segments)
    np.testing.assert_allclose(own[0][0], taps[2][:300], atol=1e-9)
    np.testing.assert_allclose(own[2][0], taps[0][:300], atol=1e-9)


def test_overlapping_or_short_segments_fail(case):
    table, victim, aggressor, serialiser, *_ = case
    shared = [(victim, 12), (aggressor, 12)]
    with pytest.raises(ex.ExtractError):
        ex.segment_pulses(table, shared, [(15, 130, [(serialiser, 6)]), (120, 220, [(serialiser, 6)])])
    with pytest.raises(ex.ExtractError):
        ex.segment_pulses(table, shared, [(15, 20, [(serialiser, 6)]), (125, 220, [(serialiser, 6)])])
    with pytest.raises(ex.ExtractError):
        ex.segment_pulses(table, shared, [(15, 400, [(serialiser, 6)])])
    with pytest.raises(ex.ExtractError):
        ex.segment_pulses(table, [(victim[:200], 12)], [(15, None, [])])


def test_mirrored_gains_follow_sign_magnitude():
    rows = [[0, 0.001], [4, -0.010], [31, -0.048]]
    full = ex.mirrored(rows)
    np.testing.assert_allclose(full[:, 0], [-31, -4, 0, 4, 31])
    np.testing.assert_allclose(full[:, 1], [0.050, 0.012, 0.001, -0.010, -0.048])
    victim = ex.mirrored([[18, 1.01], [8, 0.52]], zero=0.0)
    np.testing.assert_allclose(victim[:, 0], [-18, -8, 0, 8, 18])
    np.testing.assert_allclose(victim[:, 1], [-1.01, -0.52, 0.0, 0.52, 1.01])


def test_mirrored_gains_refuse_negative_codes_or_a_missing_zero():
    with pytest.raises(ex.ExtractError):
        ex.mirrored([[-4, 0.01], [0, 0.0], [4, -0.01]])
    with pytest.raises(ex.ExtractError):
        ex.mirrored([[4, -0.01], [8, -0.02]])
    with pytest.raises(ex.ExtractError):
        ex.mirrored([1, 2, 3])
