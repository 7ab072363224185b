#!/usr/bin/env python3
# ==============================================================================
# delay.py  delay line figures from the delay deck's runs
# ==============================================================================
"""Figures of the alignment delay line, its tap cells and the monitor delay.

The deck sweeps the tuning DAC over every code at DC, runs the clock pattern
at every eighth code and the top one, puts PRBS data through the line at the
spread codes, and runs the monitor chain. The line's DC state does not depend
on the code, so the delay at a code is the delay interpolated at that code's
tuning voltage between the clock runs.
"""

import re
import sys
from pathlib import Path

import numpy as np

from benches import sim, waves

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "delay.sp"

CODES = 128
TAPS = 3
SPACING_WINDOW = (17.0, 35.0)           # ps, the three-tap fit's window
SPREAD_AGREEMENT = 0.02e-12             # s, deck against Python at tap 0

# PRBS4 source edges of the data pass, centres of the 30 ps ramps
SOURCE_EDGES = np.array([115, 415, 515, 715, 915, 1015, 1115, 1215]) * 1e-12
DATA_WINDOW = 0.1e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(
    rf"^clock code (\d+) good ({NUMBER}) delay_ps ({NUMBER}) tap01 ({NUMBER}) "
    rf"tap12 ({NUMBER}) edge ({NUMBER})\s*$")
DATA_LINE = re.compile(
    rf"^data code (\d+) pass ({NUMBER}) delay_ps ({NUMBER}) spread_ps ({NUMBER}) crossings ({NUMBER})\s*$")


class DelayError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Log and tables
# ------------------------------------------------------------------------------

def clock_runs(log_text):
    """Clock-pattern results by code: good flag, delay, two spacings, slowest edge (s)."""
    runs = {}
    for line in log_text.splitlines():
        if line.startswith("clock code"):
            match = CLOCK_LINE.match(line.strip())
            if not match:
                raise DelayError(f"unreadable clock line: {line.strip()}")
            code = int(match.group(1))
            if code in runs:
                raise DelayError(f"clock code {code} reported twice")
            good, delay, tap01, tap12, edge = (float(value) for value in match.groups()[1:])
            runs[code] = {"good": good > 0, "delay": delay, "tap01": tap01, "tap12": tap12, "edge": edge}
    if not runs:
        raise DelayError("no clock run in the log")
    return runs


def data_runs(log_text):
    """PRBS results by code in the order run: pass flag and the deck's own tap-0 spread (s)."""
    runs = {}
    for line in log_text.splitlines():
        if line.startswith("data code"):
            match = DATA_LINE.match(line.strip())
            if not match:
                raise DelayError(f"unreadable data line: {line.strip()}")
            code = int(match.group(1))
            if code in runs:
                raise DelayError(f"data code {code} reported twice")
            runs[code] = {"pass": float(match.group(2)) > 0, "spread": float(match.group(4))}
    if not runs:
        raise DelayError("no data run in the log")
    return runs


def read_table(path, columns):
    """Rows of a wrdata file with its header line, as an array of `columns` columns."""
    try:
        return waves.read(path, header=True, columns=columns).data
    except waves.WaveError as error:
        raise DelayError(str(error)) from None


def tuning_voltages(path):
    """Tuning voltage of every code, from the DAC's DC sweep."""
    table = read_table(path, 2)
    codes = np.round(table[:, 0]).astype(int)
    if not np.array_equal(codes, np.arange(CODES)):
        raise DelayError(f"{path}: the sweep does not hold codes 0 to {CODES - 1} once each")
    volts = table[:, 1]
    if np.any(np.diff(volts) >= 0):
        raise DelayError(f"{path}: the tuning voltage does not fall with every code")
    return volts


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def pchip(x, y, at):
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson) of y(x) at `at`."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise DelayError("interpolation needs matching x and y of two points or more")
    if np.any(np.diff(x) <= 0):
        raise DelayError("interpolation needs rising x")
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise DelayError("interpolation asked outside its points")
    width = np.diff(x)
    slope = np.diff(y) / width
    derivative = np.zeros_like(y)
    if x.size == 2:
        derivative[:] = slope[0]
    else:
        for k in range(1, x.size - 1):
            if slope[k - 1] * slope[k] > 0:
                left = 2 * width[k] + width[k - 1]
                right = width[k] + 2 * width[k - 1]
                derivative[k] = (left + right) / (left / slope[k - 1] + right / slope[k])
        derivative[0] = _end_slope(width[0], width[1], slope[0], slope[1])
        derivative[-1] = _end_slope(width[-1], width[-2], slope[-1], slope[-2])
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    h = width[index]
    t = (at - x[index]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[index] + (t**3 - 2 * t**2 + t) * h * derivative[index]
            + (-2 * t**3 + 3 * t**2) * y[index + 1] + (t**3 - t**2) * h * derivative[index + 1])


def _end_slope(near, far, slope_near, slope_far):
    derivative = ((2 * near + far) * slope_near - near * slope_far) / (near + far)
    if np.sign(derivative) != np.sign(slope_near):
        return 0.0
    if np.sign(slope_near) != np.sign(slope_far) and abs(derivative) > abs(3 * slope_near):
        return 3 * slope_near
    return derivative


def code_delays(volts, runs, top):
    """Delay of every code from 0 to top, interpolated in tuning voltage between clock runs.

    The runs used are those below the top code and the first at or above it,
    and every one of them must be good.
    """
    sampled = sorted(runs)
    if not sampled or sampled[0] != 0:
        raise DelayError("the clock runs do not start at code 0")
    beyond = [code for code in sampled if code >= top]
    if not beyond:
        raise DelayError(f"no clock run at or above code {top}")
    used = [code for code in sampled if code < top] + [beyond[0]]
    if len(used) < 2:
        raise DelayError("fewer than two clock runs")
    if not all(runs[code]["good"] for code in used):
        raise DelayError("a clock run below the top code is not good")
    order = used[::-1]
    delays = pchip(volts[order], [runs[code]["delay"] for code in order], volts[:top + 1])
    exact = [code for code in used if code <= top]
    delays[exact] = [runs[code]["delay"] for code in exact]
    return delays


# ------------------------------------------------------------------------------
# Data edges
# ------------------------------------------------------------------------------

def edge_delays(time, value, sources=SOURCE_EDGES, after=DATA_WINDOW):
    """Delay of every data edge at one tap against its source edge.

    The pattern starts high, so the first edge after the window opens must
    fall, and a tap of the wrong sign is refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    try:
        found = waves.crossings(time, value, after=after)
    except waves.WaveError as error:
        raise DelayError(str(error)) from None
    if found.size != len(sources):
        raise DelayError(f"{found.size} crossings where {len(sources)} data edges were sent")
    if np.interp(after, time, value) <= 0:
        raise DelayError("the tap is low before the first data edge")
    delays = found - np.asarray(sources)
    if np.any(delays <= 0):
        raise DelayError("a tap crossing comes before its source edge")
    return delays


def spreads(path, sources=SOURCE_EDGES):
    """Largest less smallest edge delay at each tap of one PRBS run."""
    table = read_table(path, 1 + TAPS)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DelayError(f"{path}: time is not increasing")
    result = []
    for tap in range(TAPS):
        try:
            delays = edge_delays(table[:, 0], table[:, 1 + tap], sources)
        except DelayError as error:
            raise DelayError(f"{path}: tap {tap}: {error}") from None
        result.append(float(delays.max() - delays.min()))
    return result


def worst_spreads(folder, runs):
    """Worst spread at each tap over the codes that passed, checked against the deck at tap 0."""
    passed = [code for code, run in runs.items() if run["pass"]]
    if not passed:
        raise DelayError("no data run passed")
    worst = [0.0] * TAPS
    for code in passed:
        found = spreads(Path(folder) / f"data{code}.dat")
        if abs(found[0] - runs[code]["spread"]) > SPREAD_AGREEMENT:
            raise DelayError(f"code {code}: tap-0 spread {found[0] * 1e12:.3f} ps against "
                             f"{runs[code]['spread'] * 1e12:.3f} ps in the deck")
        worst = [max(old, new) for old, new in zip(worst, found)]
    return worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_margin(value, window=SPACING_WINDOW):
    return min(value - window[0], window[1] - value)


def worst_spacing(low, high, window=SPACING_WINDOW):
    """The end of a spacing range that lies nearer its window's edge."""
    return low if window_margin(low, window) <= window_margin(high, window) else high


def clock_figures(volts, runs, top):
    """Range, step, code-0 delay, tap spacings and edges over the usable codes, in ps."""
    if top < 1:
        raise DelayError("fewer than two usable codes")
    delays = code_delays(volts, runs, top)
    sampled = sorted(code for code in runs if code <= top)
    tap01 = np.array([runs[code]["tap01"] for code in sampled]) * 1e12
    tap12 = np.array([runs[code]["tap12"] for code in sampled]) * 1e12
    edges = np.array([runs[code]["edge"] for code in sampled]) * 1e12
    worst01 = worst_spacing(tap01.min(), tap01.max())
    worst12 = worst_spacing(tap12.min(), tap12.max())
    figures = {
        "range_ps": (delays[top] - delays[0]) * 1e12,
        "step_ps": float(np.max(np.abs(np.diff(delays)))) * 1e12,
        "delay_code0_ps": delays[0] * 1e12,
        "tap_spacing_ps": worst01 if window_margin(worst01) <= window_margin(worst12) else worst12,
        "tap01_ps": worst01,
        "tap12_ps": worst12,
        "tap_spacing_min_ps": min(tap01.min(), tap12.min()),
        "tap_spacing_max_ps": max(tap01.max(), tap12.max()),
        "tap_edge_max_ps": edges.max(),
    }
    if top >= 64 and 64 in runs:
        figures["tap_edge_ps"] = runs[64]["edge"] * 1e12
    return figures


def spread_figures(worst):
    figures = {f"tap{tap}_spread_ps": value * 1e12 for tap, value in enumerate(worst)}
    figures["tap_edge_spread_ps"] = max(worst) * 1e12
    return figures


def figures_of(folder, log_text, deck_figures):
    """Every figure of the bench from a finished run folder."""
    if "usable_codes" not in deck_figures:
        raise DelayError("the deck printed no usable_codes")
    top = int(round(deck_figures["usable_codes"])) - 1
    found = dict(deck_figures)
    found.update(clock_figures(tuning_voltages(Path(folder) / "dac.dat"), clock_runs(log_text), top))
    found.update(spread_figures(worst_spreads(folder, data_runs(log_text))))
    return found


def main(argv):
    try:
        folder = sim.environment()[0]
        deck_figures = sim.run(DECK)
        log_text = (folder / "delay.log").read_text()
        found = figures_of(folder, log_text, deck_figures)
    except (sim.BenchError, DelayError, OSError) as error:
        print(f"delay.py: {error}", file=sys.stderr)
        return 1
    found["cpu_s"] = sim.child_cpu_seconds()
    sim.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
