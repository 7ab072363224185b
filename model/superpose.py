#!/usr/bin/env python3
# ==============================================================================
# superpose.py  slicer input by superposition and the statistical eye
# ==============================================================================
"""The model's equations in numpy, for the eye, the phase sweep and the checks.

Decision k is taken at clock_delay + aperture + tau + k UI. The victim path
carries victim bit n as victim_pulse(t - n UI) and aggressor bit m as
next_pulse(t - m UI - shift), both at the unity code, and passes their sum
x_v + c(x_v) x_n through its compression, scaled by victim_gain. The
canceller adds sum_K weight_gain(wK) * tapK_pulse(t - m UI - shift - line)
through the canceller VGA, where shift is the aggressor phase less the
extraction's and line is delay_ps(code) less delay_ps at the reference code.
vx_model.sv computes the same sums.
"""

import math

import numpy as np

from benches import patterns
from model.params import ParamError, code_table, compressed, next_scale, response_at

SPAN = 64
BIN_MV = 0.05
SUPPRESSION_SEED = 0x7F        # aggressor period of the suppression measurement
SUPPRESSION_STEP_PS = 1.0
RESOLUTION_V = 1e-9            # smallest peak to peak that counts as a residual


class EyeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def gain(params, key, code):
    return code_table(params, key, int(code))


def canceller_response(params, codes, time_ps, phase_ps):
    """Aggressor bit 0's contribution through the canceller at times on the lane's axis."""
    shifted = np.asarray(time_ps, dtype=float) - (phase_ps - params["aggressor_delay_ps"])
    delay = int(codes["delay"])
    if not 0 <= delay <= 127:
        raise ParamError(f"delay code {delay} outside 0..127")
    line = params["delay_ps"][delay] - params["delay_ps"][int(params["tap_ref_delay_code"])]
    canceller_code = int(codes["canceller"])
    if not 0 <= canceller_code <= 31:
        raise ParamError(f"canceller code {canceller_code} outside 0..31")
    taps = sum(gain(params, "weight_gain", weight) * response_at(params, f"tap{tap}", shifted - line)
               for tap, weight in enumerate(codes["taps"]))
    return gain(params, "victim_gain", canceller_code) * taps


def next_response(params, time_ps, phase_ps):
    """Aggressor bit 0's NEXT at the unity code, before the victim path's compression."""
    return response_at(params, "next", np.asarray(time_ps, dtype=float) - (phase_ps - params["aggressor_delay_ps"]))


def aggressor_response(params, codes, time_ps, phase_ps):
    """Aggressor bit 0's contribution with the victim quiet and the victim path linear."""
    return (gain(params, "victim_gain", codes["victim"]) * next_response(params, time_ps, phase_ps)
            + canceller_response(params, codes, time_ps, phase_ps))


def victim_response(params, codes, time_ps):
    return gain(params, "victim_gain", codes["victim"]) * response_at(params, "victim", time_ps)


def slicer_input(params, codes, victim_v, next_v, canceller_v):
    """Slicer input in volts from the victim path's linear victim and NEXT parts and the canceller's."""
    victim_mv = 1e3 * np.asarray(victim_v, dtype=float)
    linear = victim_mv + next_scale(params, victim_mv) * 1e3 * np.asarray(next_v, dtype=float)
    return (gain(params, "victim_gain", codes["victim"]) * 1e-3 * compressed(params, linear)
            + np.asarray(canceller_v, dtype=float))


# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------

def instant(params, tau_ps=0.0):
    return params["clock_delay_ps"] + params["aperture_ps"] + tau_ps


def window(params, phase_ps, tau_ps, aggressor):
    """Index of the first cursor and the sampling times of the SPAN cursors of one stream."""
    at = instant(params, tau_ps)
    start = params["victim_t0_ps"] if not aggressor else (
        min(params["next_t0_ps"], *[params[f"tap{k}_t0_ps"] for k in range(3)])
        + phase_ps - params["aggressor_delay_ps"] - 200.0)
    first = int(math.floor((start - at) / params["ui_ps"])) - 1
    return first, at + (first + np.arange(SPAN)) * params["ui_ps"]


def cursors(params, codes, phase_ps, tau_ps=0.0, aggressor=False):
    """Cursor d (bit k - d at decision k) for d = first .. first + SPAN - 1, victim path linear.

    The aggressor's cursors hold the NEXT at the victim code and the
    canceller, as the victim path passes them when the victim is quiet.
    """
    first, times = window(params, phase_ps, tau_ps, aggressor)
    if aggressor:
        return first, aggressor_response(params, codes, times, phase_ps)
    return first, victim_response(params, codes, times)


def stream_cursors(params, codes, phase_ps, tau_ps=0.0):
    """Cursors of the victim and NEXT at the unity code and of the canceller, each as (first, values)."""
    first, times = window(params, phase_ps, tau_ps, False)
    victim = (first, response_at(params, "victim", times))
    first, times = window(params, phase_ps, tau_ps, True)
    return {"victim": victim, "next": (first, next_response(params, times, phase_ps)),
            "canceller": (first, canceller_response(params, codes, times, phase_ps))}


def superposed(first, values, symbols, count):
    """Sum of cursor d times symbol k - d at each decision k, symbols -1 before index 0."""
    padding = SPAN + abs(first) + 1
    padded = np.concatenate([-np.ones(padding), symbols[:count], -np.ones(padding)])
    total = np.zeros(count)
    for j, value in enumerate(values):
        d = first + j
        total += value * padded[padding - d:padding - d + count]
    return total


def samples(params, codes, phase_ps, victim_bits, aggressor_bits, tau_ps=0.0):
    """Slicer input in volts at every decision k, for bits 0/1 from index 0."""
    victim = 2 * np.asarray(victim_bits, dtype=float) - 1
    aggressor = 2 * np.asarray(aggressor_bits, dtype=float) - 1
    count = min(victim.size, aggressor.size)
    streams = stream_cursors(params, codes, phase_ps, tau_ps)
    return slicer_input(params, codes, superposed(*streams["victim"], victim, count),
                        superposed(*streams["next"], aggressor, count),
                        superposed(*streams["canceller"], aggressor, count))


def main_cursor(params, codes):
    """Index d of the victim's largest cursor at the nominal instant."""
    first, values = cursors(params, codes, params["aggressor_delay_ps"])
    return first + int(np.argmax(values))


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def isi_pdf(values, bin_mv=BIN_MV):
    """Distribution of sum(c_j * s_j) over independent equiprobable s_j = +-1.

    Returns the bin centres in mV and the probabilities.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise EyeError("cursors must be one finite vector")
    steps = np.round(1e3 * np.abs(values) / bin_mv).astype(int)
    steps = steps[steps > 0]
    reach = int(steps.sum())
    pdf = np.zeros(2 * reach + 1)
    pdf[reach] = 1.0
    for step in steps:
        pdf = 0.5 * (np.roll(pdf, step) + np.roll(pdf, -step))
    return (np.arange(pdf.size) - reach) * bin_mv, pdf


def gaussian_kernel(sigma, step):
    if sigma <= 0:
        return np.array([1.0])
    half = int(math.ceil(8 * sigma / step))
    axis = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (axis / sigma) ** 2)
    return kernel / kernel.sum()


def error_rate(main_mv, h1_mv, applied_mv, others_v, noise_mv, bin_mv=BIN_MV):
    """Bit error rate of the loop-unrolled DFE at one instant.

    The signal is main * a_k + h1 * a_{k-1} + X, with X the other cursors
    plus Gaussian noise. The previous decision selects the threshold
    +applied or -applied; the four cases of a_k and a_{k-1} are averaged.
    """
    axis, pdf = isi_pdf(others_v, bin_mv)
    pdf = np.convolve(pdf, gaussian_kernel(noise_mv, bin_mv))
    half = (pdf.size - 1) // 2
    axis = (np.arange(pdf.size) - half) * bin_mv
    below = np.cumsum(pdf)                  # P(X <= x)
    above = np.cumsum(pdf[::-1])[::-1]      # P(X >= x)

    def p_below(level):
        return float(np.interp(level, axis, below, left=0.0, right=1.0))

    def p_above(level):
        return float(np.interp(level, axis, above, left=1.0, right=0.0))

    rate = 0.0
    for previous in (1, -1):
        threshold = previous * applied_mv
        rate += p_below(threshold - main_mv - previous * h1_mv)        # a_k = +1 read as 0
        rate += p_above(threshold + main_mv - previous * h1_mv)        # a_k = -1 read as 1
    return rate / 4


def eye_width(rates, step_ps, target=1e-12, ui_ps=100.0):
    """Widest run of instants with an error rate at or below target, in UI."""
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 1 or rates.size < 2 or not np.all(np.isfinite(rates)):
        raise EyeError("error rates must be one finite vector")
    if np.any(rates < 0) or np.any(rates > 1):
        raise EyeError("an error rate lies outside 0..1")
    open_ = rates <= target
    best = run = 0
    for flag in open_:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best * step_ps / ui_ps


def jittered(rates, step_ps, jitter_ps):
    """Error rate against instant averaged over Gaussian clock jitter."""
    kernel = gaussian_kernel(jitter_ps, step_ps)
    half = kernel.size // 2
    padded = np.concatenate([np.full(half, rates[0]), rates, np.full(half, rates[-1])])
    return np.convolve(padded, kernel, mode="valid")


def statistical_eye(params, codes, phase_ps, noise_mv=1.0, jitter_ps=1.0, step_ps=1.0, target=1e-12):
    """Estimated horizontal eye at target, and the error rate against instant."""
    main = main_cursor(params, codes)
    applied = params["thr_lsb_mv"] * codes["h1"]
    taus = np.arange(-100.0, 100.0 + step_ps / 2, step_ps)
    rates = []
    for tau in taus:
        vfirst, victim = cursors(params, codes, phase_ps, tau)
        _, aggressor = cursors(params, codes, phase_ps, tau, aggressor=True)
        index = main - vfirst
        others = np.concatenate([np.delete(victim, [index, index + 1]), aggressor])
        rates.append(error_rate(1e3 * victim[index], 1e3 * victim[index + 1], applied, others, noise_mv))
    rates = jittered(np.array(rates), step_ps, jitter_ps)
    return eye_width(rates, step_ps, target, params["ui_ps"]), taus, rates


# ------------------------------------------------------------------------------
# Aggressor phase
# ------------------------------------------------------------------------------

def aggressor_waveform(params, codes, symbols, step_ps=SUPPRESSION_STEP_PS):
    """Summation output in volts over one period of a repeated aggressor pattern, the victim quiet."""
    symbols = np.asarray(symbols, dtype=float)
    period = symbols.size * params["ui_ps"]
    time_ps = np.arange(0.0, period, step_ps)
    longest = max(np.asarray(params[f"{name}_pulse"]).size for name in ("next", "tap0", "tap1", "tap2"))
    reach = int(math.ceil((longest * params["grid_ps"] + 400.0) / params["ui_ps"])) + 2
    next_v = np.zeros(time_ps.size)
    canceller_v = np.zeros(time_ps.size)
    phase = params["aggressor_delay_ps"]
    for m in range(-reach - symbols.size, symbols.size + reach):
        at = time_ps - m * params["ui_ps"]
        next_v += symbols[m % symbols.size] * next_response(params, at, phase)
        canceller_v += symbols[m % symbols.size] * canceller_response(params, codes, at, phase)
    return time_ps, slicer_input(params, codes, np.zeros(time_ps.size), next_v, canceller_v)


def model_suppression(params, codes):
    """NEXT peak to peak with the three tap weights zeroed and at the codes, over one PRBS7 period, and its ratio.

    As the suppression bench measures it on transistors: the aggressor
    repeats one period of PRBS7, the victim is quiet, and the output is the
    summation node's. Returns the two figures in volts and the ratio in dB.
    """
    symbols = 2 * np.asarray(patterns.prbs7(127, seed=SUPPRESSION_SEED), dtype=float) - 1
    _, on = aggressor_waveform(params, codes, symbols)
    _, off = aggressor_waveform(params, dict(codes, taps=[0, 0, 0]), symbols)
    off_v, on_v = float(np.ptp(off)), float(np.ptp(on))
    if not (off_v > RESOLUTION_V and on_v > RESOLUTION_V):
        raise EyeError("no NEXT or no residual in the model")
    return off_v, on_v, 20 * math.log10(off_v / on_v)


def inner_eye(params, codes, phase_ps):
    """Worst-case inner eye in volts at the data instants, h1 applied by the DFE."""
    main = main_cursor(params, codes)
    first, victim = cursors(params, codes, phase_ps)
    _, aggressor = cursors(params, codes, phase_ps, aggressor=True)
    index = main - first
    applied = 1e-3 * params["thr_lsb_mv"] * codes["h1"]
    others = np.sum(np.abs(np.delete(victim, [index, index + 1]))) + np.sum(np.abs(aggressor))
    return 2 * (victim[index] - abs(victim[index + 1] - applied) - others)


def worst_phase(params, codes, phases):
    """Aggressor phase of the smallest worst-case inner eye, and each phase's eye."""
    eyes = [inner_eye(params, codes, phase) for phase in phases]
    if not eyes:
        raise EyeError("no phase to try")
    return float(phases[int(np.argmin(eyes))]), eyes
