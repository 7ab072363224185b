# ==============================================================================
# test_model_eye.py  statistical eye, superposition and phase sweep
# ==============================================================================
import math

import numpy as np
import pytest

from model import superpose as sp
from test_model_params import example


# ISI distribution

def test_two_cursors_give_four_equal_outcomes():
    axis, pdf = sp.isi_pdf([0.010, 0.004], bin_mv=1.0)
    support = {float(x): float(p) for x, p in zip(axis, pdf) if p > 0}
    assert support == {-14.0: 0.25, -6.0: 0.25, 6.0: 0.25, 14.0: 0.25}


def test_cursor_sign_does_not_change_the_distribution():
    assert np.allclose(sp.isi_pdf([0.010, -0.004])[1], sp.isi_pdf([-0.010, 0.004])[1])


def test_garbled_cursors_fail():
    with pytest.raises(sp.EyeError):
        sp.isi_pdf([0.01, float("nan")])


# error rate

def test_error_rate_of_a_clean_eye_follows_the_gaussian_tail():
    # main 5 mV, no ISI, 1 mV noise: every case errs when noise passes 5 mV
    rate = sp.error_rate(5.0, 0.0, 0.0, [], 1.0, bin_mv=0.01)
    assert rate == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=0.05)


def test_dfe_threshold_removes_h1_and_a_swapped_sign_does_not():
    right = sp.error_rate(10.0, 8.0, 8.0, [], 1.0)
    wrong = sp.error_rate(10.0, 8.0, -8.0, [], 1.0)
    assert right < 1e-15
    assert wrong > 0.1


def test_twice_the_noise_raises_the_error_rate():
    assert sp.error_rate(6.0, 0.0, 0.0, [], 2.0) > 1e6 * sp.error_rate(6.0, 0.0, 0.0, [], 1.0)


# eye width

def test_eye_width_counts_the_widest_open_run():
    rates = np.array([1e-3, 1e-13, 1e-14, 1e-3, 1e-13, 1e-13, 1e-13, 1e-2])
    assert sp.eye_width(rates, 10.0) == pytest.approx(0.3)
    assert sp.eye_width(rates[::-1], 10.0) == pytest.approx(0.3)
    assert sp.eye_width(rates, 20.0) == pytest.approx(0.6)


def test_closed_eye_has_zero_width():
    assert sp.eye_width(np.full(10, 1e-3), 1.0) == 0.0


@pytest.mark.parametrize("rates", [[], [1e-3], [1e-3, float("nan")], [0.5, 1.5], [-1e-3, 0.1]])
def test_garbled_rates_fail(rates):
    with pytest.raises(sp.EyeError):
        sp.eye_width(np.array(rates), 1.0)


def test_jitter_widens_an_edge_into_its_neighbours():
    rates = np.array([0.5] * 5 + [0.0] * 20 + [0.5] * 5)
    smeared = sp.jittered(rates, 1.0, 1.0)
    assert smeared.size == rates.size
    assert smeared[5] > 0.1 and smeared[15] < 1e-30


# superposition on a made-up parameter set

def triangle(centre, height, half_width=40.0):
    axis = np.arange(1000.0)
    return height * np.clip(1 - np.abs(axis - centre) / half_width, 0, None)


def made_up():
    values = example()
    values.update(clock_delay_ps=0.0, aperture_ps=0.0, aggressor_delay_ps=0.0, victim_t0_ps=0.0,
                  next_t0_ps=0.0, tap0_t0_ps=0.0, tap1_t0_ps=0.0, tap2_t0_ps=0.0, grid_ps=1.0,
                  tap_ref_delay_code=0.0, thr_lsb_mv=1.0)
    pulse = np.zeros(1000)
    pulse[300] = 0.2      # main cursor at 300 ps
    pulse[400] = 0.05     # first post-cursor
    values["victim_pulse"] = pulse
    values["next_pulse"] = triangle(300.0, 0.03)
    for tap in range(3):
        values[f"tap{tap}_pulse"] = np.zeros(1000)
    values["tap0_pulse"] = triangle(300.0, -0.001)   # one LSB cancels a thirtieth of the NEXT
    values["delay_ps"] = np.zeros(128)
    values["victim_gain"] = np.ones(63)
    values["weight_gain"] = np.arange(-31, 32, dtype=float)
    return values


CODES = {"delay": 0, "taps": [0, 0, 0], "victim": 18, "canceller": 18, "h1": 50}


def test_samples_superpose_victim_and_aggressor_bits():
    values = made_up()
    victim = [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    aggressor = [0] * 10
    out = sp.samples(values, CODES, 0.0, victim, aggressor)
    # decision k carries victim bit k - 3 at 0.2 and bit k - 4 at 0.05, all others at -1
    assert out[7] == pytest.approx(0.2 - 0.05 - 0.03)
    assert out[8] == pytest.approx(-0.2 + 0.05 - 0.03)
    assert out[6] == pytest.approx(-0.2 - 0.05 - 0.03)


def test_victim_path_compresses_victim_and_next_together():
    values = made_up()
    # flat at 210 mV: a one with the NEXT on top clips, and the canceller does not
    values["compression_mv"] = np.minimum(5.0 * np.arange(100), 210.0)
    values["compression_mv"][42:] += 1e-3 * np.arange(58)
    values["tap1_pulse"] = triangle(300.0, 0.0005)
    codes = dict(CODES, taps=[0, 10, 0])
    victim = [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    aggressor = [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    out = sp.samples(values, codes, 0.0, victim, aggressor)
    # decision 7: victim 0.2 - 0.05 = 0.15, NEXT +0.03 - 0.03 (bits 4 and 3), canceller +5 mV for bit 4
    linear = 0.2 - 0.05 + 0.03
    assert out[7] == pytest.approx(1e-3 * min(1e3 * linear, 210.0) + 0.005 - 0.0, abs=1e-6)
    values["compression_mv"] = 5.0 * np.arange(400, dtype=float)
    assert sp.samples(values, codes, 0.0, victim, aggressor)[7] == pytest.approx(linear + 0.005)


def test_next_scale_applies_at_the_victim_level():
    values = made_up()
    values.update(next_scale_high=0.5, held_high_mv=100.0, next_scale_low=1.0, held_low_mv=-100.0)
    victim = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    aggressor = [1] * 10
    # decision 9: victim bits 6 and 5 at 0.2 + 0.05, over the held level, so the NEXT passes at half
    assert sp.samples(values, CODES, 0.0, victim, aggressor)[9] == pytest.approx(0.25 + 0.5 * 0.03)
    victim = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert sp.samples(values, CODES, 0.0, victim, aggressor)[9] == pytest.approx(-0.25 + 0.03)


def test_suppression_is_peak_to_peak_over_a_period_with_and_without_the_taps():
    values = made_up()
    # triangles 80 ps wide never overlap, so the NEXT swings 2 x 30 mV
    off, on, ratio = sp.model_suppression(values, dict(CODES, taps=[15, 0, 0]))
    assert off == pytest.approx(0.06, rel=1e-3)
    assert on == pytest.approx(0.03, rel=1e-3)
    assert ratio == pytest.approx(6.02, abs=0.01)
    # the wrong sign adds to the NEXT
    assert sp.model_suppression(values, dict(CODES, taps=[-15, 0, 0]))[2] == pytest.approx(-3.52, abs=0.01)
    # the aggressor phase moves the whole waveform, not the figure
    moved = dict(values, aggressor_delay_ps=37.0)
    assert sp.model_suppression(moved, dict(CODES, taps=[15, 0, 0]))[2] == pytest.approx(6.02, abs=0.01)


def test_suppression_follows_the_canceller_timing():
    values = made_up()
    values["tap0_pulse"] = triangle(310.0, -0.001)   # the canceller is 10 ps late
    # residual: two triangles 10 ps apart, peak 30 * 10 / 40 = 7.5 mV each way
    off, on, ratio = sp.model_suppression(values, dict(CODES, taps=[30, 0, 0]))
    assert on == pytest.approx(0.015, rel=1e-3)
    assert ratio == pytest.approx(12.04, abs=0.01)


def test_suppression_without_residual_fails():
    values = made_up()
    with pytest.raises(sp.EyeError):
        sp.model_suppression(values, dict(CODES, taps=[30, 0, 0]))


def test_inner_eye_counts_every_cursor_and_the_dfe_residue():
    values = made_up()
    # main 200 mV, h1 50 mV less 50 applied, NEXT 30 mV: 2 (200 - 0 - 30)
    assert sp.inner_eye(values, CODES, 0.0) == pytest.approx(0.34)
    assert sp.inner_eye(values, dict(CODES, h1=0), 0.0) == pytest.approx(0.24)
    assert sp.inner_eye(values, dict(CODES, h1=100), 0.0) == pytest.approx(0.24)


def test_worst_phase_picks_the_smallest_eye_in_either_order():
    values = made_up()
    values["tap0_pulse"] = triangle(310.0, -0.001)
    codes = dict(CODES, taps=[30, 0, 0])
    # an early NEXT lobe that the late canceller misses grows the residual
    # from 7.5 to 22.5 mV as the aggressor moves later
    values["next_pulse"] = values["next_pulse"] + triangle(260.0, 0.02)
    phases = np.array([0.0, 10.0, 20.0, 30.0])
    worst, eyes = sp.worst_phase(values, codes, phases)
    assert eyes == pytest.approx([0.385, 0.375, 0.365, 0.355])
    assert worst == 30.0
    assert sp.worst_phase(values, codes, phases[::-1])[0] == 30.0
