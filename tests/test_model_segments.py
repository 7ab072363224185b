# ==============================================================================
# test_model_segments.py  pulse fits of the response run and mirrored gains
# ==============================================================================

import numpy as np
import pytest

from model import extract as ex

GRID = np.arange(0.0, 1200.0, 2.0)


def bump(height, centre_ps, width_ps):
    return height * np.exp(-((GRID - centre_ps) / width_ps) ** 2)


def waveform(streams, pulses_of_bit, count):
    """Sum of each symbol stream's pulses on a 1 ps axis; pulses_of_bit(s, n) gives stream s's pulse for bit n."""
    time_ps = np.arange(0.0, count * 100.0, 1.0)
    out = np.full(time_ps.size, 0.02)
    for index, symbols in enumerate(streams):
        symbols = np.asarray(symbols, dtype=float)
        for n in range(-12, count):
            pulse = pulses_of_bit(index, max(n, 0))
            start = n * 100
            low, high = max(start, 0), min(start + GRID.size * 2, time_ps.size)
            if high > low:
                out[low:high] += symbols[max(n, 0)] * np.interp(time_ps[low:high] - start, GRID, pulse)
    return time_ps, out


@pytest.fixture(scope="module")
def case():
    rng = np.random.default_rng(5)
    count = 330
    victim = list(rng.integers(-1, 2, count))          # quiet symbols too
    aggressor, serialiser = (list(2 * rng.integers(0, 2, count) - 1) for _ in range(2))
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

    time_ps, out = waveform([victim, aggressor, serialiser], pulses_of_bit, count)
    return time_ps, out, victim, aggressor, serialiser, victim_pulse, next_pulse, taps


def terms_of(victim, aggressor, serialiser):
    return [(victim, 0, 12, None), (aggressor, 0, 12, None)] + [(serialiser, 0, 6, {k}) for k in range(3)]


# known answers

def test_shared_and_own_pulses_are_recovered(case):
    time_ps, out, victim, aggressor, serialiser, victim_pulse, next_pulse, taps = case
    segments = [(15, 110), (125, 220), (235, None)]
    (found_victim, found_next, *own), constants = ex.pulse_fit(time_ps, out, terms_of(victim, aggressor, serialiser),
                                                               segments)
    np.testing.assert_allclose(found_victim, victim_pulse, atol=1e-9)
    np.testing.assert_allclose(found_next, next_pulse, atol=1e-9)
    for found, true in zip(own, taps):
        np.testing.assert_allclose(found, true[:found.size], atol=1e-9)
    assert np.max(own[1]) == pytest.approx(0.014, rel=1e-3)
    np.testing.assert_allclose(constants, 0.02, atol=1e-9)


def test_segment_order_does_not_change_the_fit(case):
    time_ps, out, victim, aggressor, serialiser, _, _, taps = case
    terms = [(victim, 0, 12, None), (aggressor, 0, 12, None), (serialiser, 0, 6, {2}), (serialiser, 0, 6, {1}),
             (serialiser, 0, 6, {0})]
    # segment indices follow the list, so {2} is now bits 15 to 110, tap 0's
    _, _, first, middle, last = ex.pulse_fit(time_ps, out, terms, [(235, None), (125, 220), (15, 110)])[0]
    np.testing.assert_allclose(first, taps[0][:300], atol=1e-9)
    np.testing.assert_allclose(middle, taps[1][:300], atol=1e-9)
    np.testing.assert_allclose(last, taps[2][:300], atol=1e-9)


def test_a_later_first_cursor_fits_the_same_pulse_from_its_start(case):
    time_ps, out, victim, aggressor, serialiser, victim_pulse, *_ = case
    terms = [(victim, 2, 10, None)] + terms_of(victim, aggressor, serialiser)[1:]
    (found, *_), _ = ex.pulse_fit(time_ps, out, terms, [(15, 110), (125, 220), (235, None)])
    np.testing.assert_allclose(found, victim_pulse[100:600], atol=1e-9)
    axis = 200.0 + 2.0 * np.arange(found.size)
    model = ex.waveform_of([2350.0, 2999.0], [terms[0]], [found])
    direct = [sum(victim[max(n, 0)] * np.interp(t - n * 100 - 0, axis, found, left=0, right=0)
                  for n in range(-20, 30)) for t in (2350.0, 2999.0)]
    np.testing.assert_allclose(model, direct, atol=1e-12)


# bad input

def test_overlapping_or_short_segments_fail(case):
    time_ps, out, victim, aggressor, serialiser, *_ = case
    terms = terms_of(victim, aggressor, serialiser)
    with pytest.raises(ex.ExtractError):
        ex.pulse_fit(time_ps, out, terms, [(15, 130), (120, 220), (235, None)])
    with pytest.raises(ex.ExtractError):
        ex.pulse_fit(time_ps, out, terms, [(15, 20), (125, 220), (235, None)])
    with pytest.raises(ex.ExtractError):
        ex.pulse_fit(time_ps, out, terms, [(15, 110), (125, 220), (235, 400)])
    with pytest.raises(ex.ExtractError):
        ex.pulse_fit(time_ps, out, [(victim[:200], 0, 12, None)], [(15, None)])


def test_streams_that_cannot_be_told_apart_fail(case):
    time_ps, out, _, aggressor, *_ = case
    with pytest.raises(ex.ExtractError):
        ex.pulse_fit(time_ps, out, [(aggressor, 0, 8, None), (aggressor, 0, 8, None)], [(15, None)])


# sources

def test_level_points_step_to_and_from_quiet_in_one_edge_time():
    points = ex.level_points([0, 0, 1, -1, -1, 0], 100e-12, 30e-12, 0.25)
    assert points[:3] == [(0.0, 0.0), (200e-12, 0.0), (230e-12, 0.25)]
    assert points[3:7] == [(300e-12, 0.25), (330e-12, -0.25), (500e-12, -0.25), (530e-12, 0.0)]
    assert points[-1] == pytest.approx(((6 + ex.HOLD_BITS) * 100e-12, 0.0))


@pytest.mark.parametrize("symbols", [[], [0, 2], [1, 0.5]])
def test_garbled_symbols_fail(symbols):
    with pytest.raises(ex.ExtractError):
        ex.level_points(symbols, 100e-12, 30e-12, 0.25)


def test_canceller_run_keeps_the_victim_quiet_through_the_tap_segments():
    victim, aggressor, serialiser, starts = ex.canceller_streams()
    assert len(victim) == len(aggressor) == len(serialiser) == starts["end"] == 3 * ex.TAP_BITS
    assert set(victim) == {0}
    assert aggressor != serialiser


def test_victim_run_holds_the_aggressor_until_the_held_segments():
    victim, aggressor, serialiser, starts = ex.victim_streams()
    assert len(victim) == len(aggressor) == len(serialiser) == starts["end"]
    # nothing of a victim step reaches the slicer within VICTIM_CURSORS[0] bits
    assert ex.VICTIM_LEAD <= ex.VICTIM_CURSORS[0]
    assert set(victim[starts["high"] - ex.VICTIM_LEAD:starts["low"] - ex.VICTIM_LEAD]) == {1}
    assert set(victim[starts["low"] - ex.VICTIM_LEAD:]) == {-1}
    assert len(set(victim[:starts["high"] - ex.VICTIM_LEAD])) == 2
    assert set(aggressor[:starts["high"]]) == set(serialiser[:starts["high"]]) == {-1}
    assert aggressor[starts["high"]:] != serialiser[starts["high"]:]
    # the held segments go on with the canceller run's streams
    _, canceller_aggressor, _, _ = ex.canceller_streams()
    assert len(set(aggressor[starts["high"]:])) == 2 and aggressor[starts["high"]:starts["high"] + 8] != canceller_aggressor[:8]


# gains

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
