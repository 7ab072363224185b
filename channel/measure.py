# ==============================================================================
# measure.py  reads ngspice data and measures the channel
# ==============================================================================
"""Loss and pulse-response helpers for the channel model.

S21 here is the differential output voltage over half the open-circuit source
voltage, so a matched channel without loss has S21 = 1.
"""

import math

import numpy as np

from benches import waves


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Rows of an ngspice `wrdata` file as an array of `columns` columns, the first rising."""
    try:
        return waves.read(path, columns=columns).rising().data
    except waves.WaveError as error:
        raise MeasureError(str(error)) from None


def complex_trace(data):
    """Frequency and complex value from a wrdata file of one complex vector."""
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loss_db(frequency, s21, at):
    """Insertion loss in dB (positive) at frequency `at`, interpolated on |S21|."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.interp(at, frequency, np.abs(s21))
    if magnitude <= 0:
        raise MeasureError(f"|S21| is zero at {at:g} Hz")
    return -20 * math.log10(magnitude)


def trapezoid_spectrum(frequency, width, edge, start):
    """Spectrum of a 1 V pulse that rises at `start` over `edge` and is `width` long at half height."""
    frequency = np.asarray(frequency, dtype=float)
    shape = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    return shape * np.exp(-2j * np.pi * frequency * (start + (width + edge) / 2))


def pulse_response(frequency, s21, width, edge, start, time_step=1e-12):
    """Output of the channel for a 1 V open-circuit pulse, by inverse FFT.

    `frequency` must be a uniform grid from 0 Hz. The spectrum is zero-padded up
    to the Nyquist rate of `time_step`. Returns time and voltage over one period
    of the grid (1 / frequency step).
    """
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise MeasureError("the grid must be uniform and start at 0 Hz")
    bins = int(round(1 / (2 * time_step * step))) + 1
    if bins < len(frequency):
        raise MeasureError("time step too coarse for the frequency grid")
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[: len(frequency)] = 0.5 * s21 * trapezoid_spectrum(frequency, width, edge, start)
    spectrum[0] = spectrum[0].real
    points = 2 * (bins - 1)
    voltage = np.fft.irfft(spectrum, points) * points * step
    return np.arange(points) / (points * step), voltage


def peak(time, voltage):
    """Time and value of the largest sample, refined by a parabola through its neighbours."""
    index = int(np.argmax(voltage))
    if index in (0, len(voltage) - 1):
        raise MeasureError("peak at the edge of the record")
    left, centre, right = voltage[index - 1: index + 2]
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature else 0.0
    step = time[index + 1] - time[index]
    return time[index] + shift * step, centre - 0.25 * (left - right) * shift
