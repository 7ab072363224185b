# ==============================================================================
# lanecheck.py  bit comparison, eye and energy of a lane run
# ==============================================================================
"""Measurements on the waveforms of a transistor lane run.

Waveforms arrive as numpy arrays on one time axis. Nothing here runs a
simulation, so every function can be checked on made-up signals.
"""

import numpy as np

from benches import waves


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time axis is empty")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a value that is not finite")
        out.append(signal)
    return (time, *out)


def sample(time, signal, instants):
    time, signal = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


# ------------------------------------------------------------------------------
# Word stream
# ------------------------------------------------------------------------------

def word_bits(time, clock, bits, threshold, start=0.0, margin=0.1, span=False):
    """Bits of a registered parallel bus in arrival order.

    bits[k] is bus bit k (bit 0 arrived first). Each word is read just before
    the clock's next rising edge, a fraction margin of the period early, so it
    is the word that the previous edge launched. Words launched before start
    are left out. With span, the launch of the first word read and the read of
    the last one are returned too.
    """
    if len(bits) == 0:
        raise MeasureError("no bus bits given")
    edges = waves.crossings(time, clock, threshold, rising=True)
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges")
    period = np.median(np.diff(edges))
    launch = edges[:-1]
    reads = edges[1:] - margin * period
    keep = launch >= start
    stream = []
    levels = [sample(time, bit, reads[keep]) for bit in bits]
    for index in range(int(keep.sum())):
        stream.extend(int(level[index] > threshold) for level in levels)
    stream = np.array(stream, dtype=int)
    if not span:
        return stream
    if not keep.any():
        raise MeasureError("no word launched after the start")
    return stream, (float(launch[keep][0]), float(reads[keep][-1]))


def compare(received, sent, lock=32):
    """Errors and bits compared between a received stream and a sent one.

    The offset of received in sent is the one with fewest mismatches over the
    first lock bits, searched over every position of sent. Every received bit
    is then compared, the lock window included, so a wrong lock can only add
    errors.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size < lock or sent.size < received.size:
        raise MeasureError("too few bits to lock")
    if set(np.unique(received)) - {0, 1} or set(np.unique(sent)) - {0, 1}:
        raise MeasureError("streams must hold 0 and 1 only")
    last = sent.size - received.size
    mismatches = [np.count_nonzero(received[:lock] != sent[offset:offset + lock])
                  for offset in range(last + 1)]
    offset = int(np.argmin(mismatches))
    errors = int(np.count_nonzero(received != sent[offset:offset + received.size]))
    return offset, errors, int(received.size)


# ------------------------------------------------------------------------------
# Eye at the slicer input
# ------------------------------------------------------------------------------

def latency(samples, sent, longest, first=0):
    """Lag L (in bits) for which samples[k] carries sent[first + k - L]."""
    samples = np.asarray(samples, dtype=float)
    symbols = 2 * np.asarray(sent, dtype=int) - 1
    if samples.size < 16:
        raise MeasureError("too few samples for a latency search")
    scores = []
    for lag in range(0, longest + 1):
        index = first + np.arange(samples.size) - lag
        valid = (index >= 0) & (index < symbols.size)
        if valid.sum() < 16:
            scores.append(-np.inf)
            continue
        scores.append(np.dot(samples[valid], symbols[index[valid]]) / valid.sum())
    if not np.isfinite(max(scores)):
        raise MeasureError("no lag leaves enough samples")
    return int(np.argmax(scores))


def eye_inner(samples, current, previous):
    """Inner eye height with the first post-cursor removed by the DFE.

    For each value of the previous bit the opening is the lowest sample of a
    one less the highest sample of a zero; the inner eye is the smaller.
    """
    samples = np.asarray(samples, dtype=float)
    current = np.asarray(current, dtype=int)
    previous = np.asarray(previous, dtype=int)
    if not samples.size == current.size == previous.size:
        raise MeasureError("samples and bits differ in length")
    openings = []
    for history in (0, 1):
        ones = samples[(previous == history) & (current == 1)]
        zeros = samples[(previous == history) & (current == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError("a bit pattern is missing from the eye")
        openings.append(ones.min() - zeros.max())
    return float(min(openings))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_per_bit(time, currents, volts, bitrate, start):
    """Energy per bit in joules from supply currents averaged after start.

    currents maps a supply name to the current drawn from it (positive out of
    the supply); volts gives each supply's voltage.
    """
    if not currents:
        raise MeasureError("no supply current given")
    time = np.asarray(time, dtype=float)
    window = time >= start
    if window.sum() < 2:
        raise MeasureError("averaging window is empty")
    power = 0.0
    for name, current in currents.items():
        if name not in volts:
            raise MeasureError(f"no voltage for supply {name}")
        _, current = _checked(time, current)
        span = time[window][-1] - time[window][0]
        power += volts[name] * np.trapezoid(current[window], time[window]) / span
    return power / bitrate


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def mean_over(time, signal, start, stop):
    """Time average of signal from start to stop."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the waveform")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def quarter_means(time, signal, start, stop):
    """Averages of signal over the first and the last quarter of start to stop."""
    quarter = (stop - start) / 4
    return (mean_over(time, signal, start, start + quarter),
            mean_over(time, signal, stop - quarter, stop))


def drift_pct(early, late):
    """Change from early to late in percent of early."""
    if early == 0:
        raise MeasureError("drift of a quantity that starts at zero")
    return 100.0 * abs(late - early) / abs(early)
