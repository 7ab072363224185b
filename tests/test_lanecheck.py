# ==============================================================================
# test_lanecheck.py  known answers for the lane measurements
# ==============================================================================

import numpy as np
import pytest

from benches import lanecheck as lc


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.0, 0.0)


# word stream

def bus(words, period=3.2e-9, clk_to_q=0.2e-9, width=4):
    time = np.arange(0, (len(words) + 0.25) * period, period / 200)
    clock = square(time, period)
    bits = []
    for bit in range(width):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            launched = index * period + clk_to_q
            level[time >= launched] = (word >> bit) & 1
        bits.append(level)
    return time, clock, bits


def test_word_bits_in_arrival_order():
    words = [0b0001, 0b0110, 0b1000, 0b1111]
    time, clock, bits = bus(words)
    stream = lc.word_bits(time, clock, bits, 0.5)
    # the clock's first rising edge is at one period, so word 0 is not read
    assert stream.tolist() == [0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1]


def test_word_bits_skip_words_launched_before_start():
    words = [0b0001, 0b0110, 0b1000, 0b1111]
    time, clock, bits = bus(words)
    stream = lc.word_bits(time, clock, bits, 0.5, start=5.0e-9)
    assert stream.tolist() == [0, 0, 0, 1, 1, 1, 1, 1]


def test_word_bits_need_a_clock():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(lc.MeasureError):
        lc.word_bits(time, np.zeros(100), [np.zeros(100)], 0.5)
    with pytest.raises(lc.MeasureError):
        lc.word_bits(time, square(time, 1e-10), [], 0.5)


# comparison

def prbs7(count, state=0x7F):
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out)


def test_compare_finds_offset_and_counts_every_error():
    sent = prbs7(600)
    received = sent[41:41 + 300].copy()
    received[[5, 200, 299]] ^= 1
    offset, errors, bits = lc.compare(received, sent)
    assert (offset, errors, bits) == (41, 3, 300)


def test_compare_does_not_forgive_an_inverted_stream():
    sent = prbs7(600)
    received = 1 - sent[10:310]
    _, errors, bits = lc.compare(received, sent)
    assert errors > bits // 4


def test_compare_refuses_garbled_streams():
    sent = prbs7(600)
    with pytest.raises(lc.MeasureError):
        lc.compare(np.array([0, 1, 2] * 20), sent)
    with pytest.raises(lc.MeasureError):
        lc.compare(sent[:10], sent)


# eye

def test_latency_recovers_a_known_lag():
    sent = prbs7(400)
    symbols = 2 * sent - 1
    samples = np.zeros(380)
    samples[7:] = 0.1 * symbols[:373] + 0.03 * symbols[1:374]
    assert lc.latency(samples, sent, 20) == 7


def test_eye_inner_takes_the_worse_history_in_either_order():
    current = np.array([1, 1, 0, 0, 1, 1, 0, 0])
    previous = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    worse_after_zero = np.array([0.05, 0.06, -0.07, -0.08, 0.10, 0.11, -0.09, -0.12])
    worse_after_one = np.array([0.10, 0.11, -0.09, -0.12, 0.05, 0.06, -0.07, -0.08])
    assert lc.eye_inner(worse_after_zero, current, previous) == pytest.approx(0.12)
    assert lc.eye_inner(worse_after_one, current, previous) == pytest.approx(0.12)


def test_eye_inner_is_negative_when_closed_and_refuses_a_missing_pattern():
    current = np.array([1, 0, 1, 0])
    previous = np.array([0, 0, 1, 1])
    assert lc.eye_inner(np.array([-0.01, 0.02, 0.1, -0.1]), current, previous) == pytest.approx(-0.03)
    with pytest.raises(lc.MeasureError):
        lc.eye_inner(np.array([0.1, 0.1]), np.array([1, 1]), np.array([0, 1]))


# energy

def test_energy_per_bit_of_known_currents():
    time = np.linspace(0, 10e-9, 1001)
    currents = {"vcc": np.full(time.size, 40e-3), "vdd": np.full(time.size, 2e-3)}
    volts = {"vcc": 2.5, "vdd": 1.2}
    energy = lc.energy_per_bit(time, currents, volts, 10e9, start=1e-9)
    assert energy == pytest.approx((2.5 * 40e-3 + 1.2 * 2e-3) / 10e9)


def test_energy_per_bit_ignores_the_start_up_and_refuses_missing_supplies():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 2e-9, 1.0, 10e-3)
    energy = lc.energy_per_bit(time, {"vcc": current}, {"vcc": 2.5}, 10e9, start=2e-9)
    assert energy == pytest.approx(2.5e-12, rel=1e-3)
    with pytest.raises(lc.MeasureError):
        lc.energy_per_bit(time, {"vcc": current}, {"vdd": 1.2}, 10e9, start=0)
    with pytest.raises(lc.MeasureError):
        lc.energy_per_bit(time, {}, {"vcc": 2.5}, 10e9, start=0)


def test_latency_counts_from_the_first_sample_index():
    sent = prbs7(400)
    symbols = 2 * sent - 1
    first = 50
    samples = 0.1 * symbols[first - 12:first - 12 + 300]
    assert lc.latency(samples, sent, 30, first=first) == 12
    with pytest.raises(lc.MeasureError):
        lc.latency(samples[:5], sent, 30, first=first)


# settling

def test_mean_over_a_ramp_and_a_step():
    time = np.linspace(0, 10e-9, 1001)
    ramp = time / 10e-9
    assert lc.mean_over(time, ramp, 0, 10e-9) == pytest.approx(0.5)
    assert lc.mean_over(time, ramp, 2.5e-9, 5e-9) == pytest.approx(0.375)
    step = np.where(time < 4e-9, 1.0, 3.0)
    assert lc.mean_over(time, step, 0, 8e-9) == pytest.approx(2.0, rel=2e-3)


def test_quarter_means_take_early_first():
    time = np.linspace(0, 8e-9, 801)
    rising = 1.0 + time / 8e-9
    early, late = lc.quarter_means(time, rising, 0, 8e-9)
    assert early == pytest.approx(1.125)
    assert late == pytest.approx(1.875)
    early, late = lc.quarter_means(time, rising[::-1], 0, 8e-9)
    assert early == pytest.approx(1.875)
    assert late == pytest.approx(1.125)


def test_drift_pct_is_relative_to_the_early_value_in_both_directions():
    assert lc.drift_pct(2.0, 2.02) == pytest.approx(1.0)
    assert lc.drift_pct(2.02, 2.0) == pytest.approx(0.990099, rel=1e-5)
    assert lc.drift_pct(-1e-3, -1.5e-3) == pytest.approx(50.0)
    with pytest.raises(lc.MeasureError):
        lc.drift_pct(0.0, 1.0)


def test_mean_over_refuses_a_window_off_the_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lc.MeasureError):
        lc.mean_over(time, np.zeros(11), 0.5e-9, 2e-9)
    with pytest.raises(lc.MeasureError):
        lc.mean_over(time, np.zeros(11), 0.6e-9, 0.4e-9)
    with pytest.raises(lc.MeasureError):
        lc.mean_over(time, np.full(11, np.nan), 0, 1e-9)


def test_word_bits_span_runs_from_first_launch_to_last_read():
    words = [0b0001, 0b0110, 0b1000, 0b1111]
    time, clock, bits = bus(words)
    stream, (first, last) = lc.word_bits(time, clock, bits, 0.5, start=0.5 * 3.2e-9, span=True)
    assert first == pytest.approx(3.2e-9, abs=2e-11)
    assert last == pytest.approx(4 * 3.2e-9 - 0.32e-9, abs=2e-11)
    assert stream.tolist() == [0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1]
