# ==============================================================================
# test_channel.py  channel model against its own S21, measurement helpers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import sim
from channel import make_channel, measure

ROOT = Path(__file__).resolve().parent.parent

PULSE_WIDTH = 100e-12
PULSE_EDGE = 30e-12
PULSE_START = 1e-9
FREQUENCY_STEP = 20e6
FREQUENCY_POINTS = 2001


def run_ngspice(folder, name, text):
    deck = sim.write_deck(folder, name, text)
    run, = sim.run_decks([deck])
    return sim.checked(run, deck)


def differential_source(wave):
    return f"""vsrcp srcp 0 {wave}
esrcn srcn 0 srcp 0 -1
rsrcp srcp inp 50
rsrcn srcn inn 50
"""


@pytest.fixture(scope="module")
def channel_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    stop = (FREQUENCY_POINTS - 1) * FREQUENCY_STEP
    end = PULSE_START + PULSE_WIDTH
    pulse = (f"dc 0 ac 0.5 pwl(0 0 {PULSE_START} 0 {PULSE_START + PULSE_EDGE} 0.5 "
             f"{end} 0.5 {end + PULSE_EDGE} 0)")
    text = f"""channel model against its S21
.include {ROOT / 'channel' / 'backplane.sp'}
{differential_source(pulse)}
xch inp inn outp outn aggp aggn channel
rload outp outn 100
raggp aggp 0 50
raggn aggn 0 50
.control
set num_threads=1
ac lin {FREQUENCY_POINTS} 0 {stop}
let s21 = (v(outp) - v(outn)) / 0.5
wrdata s21.txt s21
tran 1p 12n 0 1p
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata pulse.txt out
.endc
.end
"""
    run_ngspice(folder, "channel", text)
    return folder


def test_s21_matches_the_generator(channel_runs):
    frequency, s21 = measure.complex_trace(measure.read_wrdata(channel_runs / "s21.txt", 3))
    design, _ = make_channel.calibrated_design()
    for at in (1e9, 5e9, 10e9):
        predicted = -20 * np.log10(abs(make_channel.victim_s21(design, [at])[0]))
        assert measure.loss_db(frequency, s21, at) == pytest.approx(predicted, abs=0.3)


def test_pulse_matches_inverse_fft_of_s21(channel_runs):
    frequency, s21 = measure.complex_trace(measure.read_wrdata(channel_runs / "s21.txt", 3))
    time, predicted = measure.pulse_response(frequency, s21, PULSE_WIDTH, PULSE_EDGE, PULSE_START)
    simulated = measure.read_wrdata(channel_runs / "pulse.txt", 2)

    predicted_time, predicted_peak = measure.peak(time, predicted)
    simulated_time, simulated_peak = measure.peak(simulated[:, 0], simulated[:, 1])
    assert simulated_peak == pytest.approx(predicted_peak, rel=0.02)
    assert simulated_time == pytest.approx(predicted_time, abs=2e-12)

    # whole waveform over the first 10 ns, not only the peak
    window = simulated[:, 0] < 10e-9
    expected = np.interp(simulated[window, 0], time, predicted)
    assert np.max(np.abs(simulated[window, 1] - expected)) < 0.01 * predicted_peak


def test_pulse_spectrum_has_the_pulse_area():
    assert measure.trapezoid_spectrum([0.0], PULSE_WIDTH, PULSE_EDGE, 0)[0] == pytest.approx(PULSE_WIDTH)


def test_loss_of_an_ideal_attenuator(tmp_path):
    # matched 50 Ohm T pad per side, 10 dB
    ratio = 10 ** (10 / 20)
    arm = 50 * (ratio - 1) / (ratio + 1)
    leg = 2 * 50 * ratio / (ratio ** 2 - 1)
    text = f"""ideal 10 dB attenuator
{differential_source('dc 0 ac 0.5')}
rap inp mp {arm}
ram mp outp {arm}
rbp mp 0 {leg}
ran inn mn {arm}
rbn mn outn {arm}
rcn mn 0 {leg}
rload outp outn 100
.control
set num_threads=1
ac lin 101 0 10e9
let s21 = (v(outp) - v(outn)) / 0.5
wrdata s21.txt s21
.endc
.end
"""
    run_ngspice(tmp_path, "attenuator", text)
    frequency, s21 = measure.complex_trace(measure.read_wrdata(tmp_path / "s21.txt", 3))
    assert measure.loss_db(frequency, s21, 5e9) == pytest.approx(10.0, abs=0.01)
    assert measure.loss_db(frequency, s21, 0.0) == pytest.approx(10.0, abs=0.01)


def test_loss_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.loss_db([0.0, 1e9], np.array([1.0, 0.5]), 2e9)


@pytest.mark.parametrize("text", [
    "",
    "0.0 1.0 0.0\n",
    "0.0 1.0 0.0\n1e9 0.5\n",
    "0.0 1.0 0.0\n1e9 garbled 0.0\n",
    "0.0 1.0 0.0\n1e9 nan 0.0\n",
    "0.0 1.0 0.0\n0.0 0.5 0.0\n",
    "Error: no such vector s21\n",
])
def test_bad_ngspice_output_fails(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3)


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 3)
