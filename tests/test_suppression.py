# ==============================================================================
# test_suppression.py  known answers for the NEXT suppression bench
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from benches import patterns
from benches import suppression as sp

CASES = Path(__file__).resolve().parent / "cases"
TT_CODES = CASES / "suppression_codes_tt.toml"
MODEL_TABLE = "\n[tt.model]\nsuppression_db = 13.5\nnext_off_mvppd = 180.0\nnext_on_mvppd = 38.0\n"


def square(amplitude, start=0.0, stop=20e-9, step=1e-12):
    """Differential square wave of peak-to-peak amplitude, 1 ns period."""
    time = np.arange(start, stop + step / 2, step)
    return time, amplitude / 2 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))


def write_table(path, time, value, names="time next"):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, value))
    path.write_text(f"{names}\n{rows}\n")
    return path


def next_like(time, lag=0.0):
    """Smooth periodic stand-in for NEXT: a PRBS7 period of 30 ps pulses at one per UI."""
    bits = 2 * np.array(patterns.prbs7(127, seed=0x7F)) - 1
    phase = np.mod(np.asarray(time) - lag, sp.PERIOD)
    value = np.zeros_like(phase)
    for shift in (-sp.PERIOD, 0.0, sp.PERIOD):
        centre = np.arange(127) * sp.UI + shift
        value += np.exp(-0.5 * ((phase[:, None] - centre[None, :]) / 15e-12) ** 2) @ bits
    return 0.05 * value


# ------------------------------------------------------------------------------
# Peak-to-peak and suppression
# ------------------------------------------------------------------------------

def test_window_peak_to_peak_and_suppression():
    time, value = square(0.2)
    off = sp.peak_to_peak(time, value, 2e-9, 14.7e-9)
    time, value = square(0.025)
    value = value + np.where(time < 5e-9, 0.1, 0.0)
    on = sp.peak_to_peak(time, value, 5e-9, 17.7e-9)
    assert (off, on) == pytest.approx((0.2, 0.025), rel=1e-6)
    assert sp.suppression_db(off, on) == pytest.approx(18.0618, abs=1e-3)
    assert sp.suppression_db(on, off) == pytest.approx(-18.0618, abs=1e-3)


def test_settling_and_tail_outside_the_window_are_ignored():
    time, value = square(0.1)
    value = value + np.where(time < 2e-9, 0.5, 0.0) + np.where(time > 15e-9, -0.4, 0.0)
    assert sp.peak_to_peak(time, value, 2e-9, 14.7e-9) == pytest.approx(0.1, rel=1e-6)
    assert sp.peak_to_peak(time, value, 1e-9, 14.7e-9) == pytest.approx(0.6, rel=1e-6)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert sp.peak_to_peak(time, value, 0.5, 1.5) == pytest.approx(0.5)


def test_a_factor_of_two_in_the_residual_is_six_decibels():
    assert sp.suppression_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert sp.suppression_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("off, on", [(0.0, 1.0), (1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)])
def test_flat_or_undefined_next_fails(off, on):
    with pytest.raises(sp.SuppressionError):
        sp.suppression_db(off, on)


@pytest.mark.parametrize("start, stop", [(2e-9, 25e-9), (-1e-9, 10e-9), (5e-9, 5e-9)])
def test_window_outside_the_waveform_fails(start, stop):
    with pytest.raises(sp.SuppressionError):
        sp.peak_to_peak(*square(0.1), start, stop)


def test_model_error_is_a_magnitude_in_both_orders():
    assert sp.model_error_db(13.5, 10.0) == pytest.approx(3.5)
    assert sp.model_error_db(10.0, 13.5) == pytest.approx(3.5)
    with pytest.raises(sp.SuppressionError):
        sp.model_error_db(np.nan, 10.0)


# ------------------------------------------------------------------------------
# Emulation offset
# ------------------------------------------------------------------------------

def periods(lag, gain=1.0, grid=0.5e-12):
    phase = np.arange(int(round(sp.PERIOD / grid))) * grid
    off = next_like(phase)
    return off, off - gain * next_like(phase, lag)


@pytest.mark.parametrize("lag", [3.0e-12, -3.0e-12, 7.3e-12, -11.0e-12])
def test_a_shifted_copy_gives_its_lag_and_sign(lag):
    off, on = periods(lag)
    assert sp.emulation_lag(off, on, grid=0.5e-12) == pytest.approx(lag, abs=0.05e-12)


def test_the_lag_does_not_follow_the_contribution_size():
    off, on = periods(5e-12, gain=0.5)
    assert sp.emulation_lag(off, on, grid=0.5e-12) == pytest.approx(5e-12, abs=0.05e-12)


def test_no_contribution_or_an_edge_minimum_fails():
    off, _ = periods(0.0)
    with pytest.raises(sp.SuppressionError):
        sp.emulation_lag(off, off.copy(), grid=0.5e-12)
    off, on = periods(60e-12)
    with pytest.raises(sp.SuppressionError):
        sp.emulation_lag(off, on, grid=0.5e-12, search=40e-12)
    with pytest.raises(sp.SuppressionError):
        sp.emulation_lag(off, on[:-1], grid=0.5e-12)


def test_one_period_is_read_at_the_phase_of_the_origin():
    time = np.arange(0, 40e-9, 1e-12)
    value = next_like(time)
    first = sp.one_period(time, value, 2e-9, 2e-9, grid=1e-12)
    later = sp.one_period(time, value, 18.7e-9, 2e-9, grid=1e-12)
    assert first.size == 12700
    assert np.max(np.abs(first - later)) < 1e-6
    with pytest.raises(sp.SuppressionError):
        sp.one_period(time, value, 30e-9, 2e-9)


def test_figures_of_one_run(tmp_path):
    values = sp.parameters(tt_codes())
    times = sp.timeline(values)
    time = np.arange(0, times["stop"] + 0.5e-12, 1e-12)
    lag = -4e-12
    on = np.where(time >= times["switch"], 1.0, 0.0)
    value = next_like(time) - on * 0.75 * next_like(time, lag)
    settling = (time > times["switch"]) & (time < times["on"][0] - 10e-12)
    value += np.where(time < times["off"][0] - 10e-12, 0.3, 0.0) + np.where(settling, 0.3, 0.0)
    figures = sp.next_figures(write_table(tmp_path / "next.txt", time, value), times, grid=0.5e-12)
    off = sp.peak_to_peak(time, next_like(time), *times["off"])
    on = sp.peak_to_peak(time, next_like(time) - 0.75 * next_like(time, lag), *times["on"])
    assert off > 0.1 and on < off / 2
    assert figures["next_off_mvppd"] == pytest.approx(1e3 * off, rel=1e-9)
    assert figures["next_on_mvppd"] == pytest.approx(1e3 * on, rel=1e-9)
    assert figures["next_suppression_db"] == pytest.approx(20 * np.log10(off / on), abs=1e-6)
    assert figures["emulation_offset_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["emulation_offset_abs_ps"] == pytest.approx(4.0, abs=0.05)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(sp.SuppressionError):
        sp.waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "time next\n",
    "time next\n0.0 1.0\n1e-12 abc\n",
    "time next\n0.0 1.0\n1e-12\n",
    "time out\n0.0 1.0\n1e-12 2.0\n",
    "time next\n0.0 1.0\n1e-12 nan\n",
    "time next\n1e-12 1.0\n0.0 2.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(sp.SuppressionError):
        sp.waveform(path)


# ------------------------------------------------------------------------------
# Codes and deck
# ------------------------------------------------------------------------------

def tt_codes():
    return sp.corner_codes(TT_CODES, "tt")


def test_codes_map_to_parameters():
    codes = tt_codes()
    codes["summation"] = {"victim": 18, "canceller": 21}
    codes["bench"]["aggressor_delay_ps"] = 40
    assert sp.parameters(codes) == {"delay_code": 94, "peaking": 3, "unity": 18, "canceller_unity": 21,
                                    "tx_latency_ps": 230, "aggressor_delay_ps": 40,
                                    "weight0": -5, "weight1": -7, "weight2": 14}


def test_windows_follow_the_aggressor_phase():
    times = sp.timeline(sp.parameters(tt_codes()))
    assert times["off"] == pytest.approx((0.5e-9, 13.2e-9))
    assert times["switch"] == pytest.approx(13.2e-9)
    assert times["on"] == pytest.approx((15.2e-9, 27.9e-9))
    codes = tt_codes()
    codes["bench"]["aggressor_delay_ps"] = 60
    times = sp.timeline(sp.parameters(codes))
    assert times["off"][0] == pytest.approx(0.56e-9)
    assert times["stop"] == pytest.approx(27.96e-9)


def test_only_the_tap_magnitudes_step_at_the_switch():
    codes = tt_codes()
    lines = sp.code_sources(codes, 14.2e-9, 1.2)
    stepped = {line.split()[1]: line for line in lines if "pwl" in line}
    # -5, -7 and 14: magnitudes 00101, 00111 and 01110
    assert set(stepped) == {"w0c2", "w0c0", "w1c2", "w1c1", "w1c0", "w2c3", "w2c2", "w2c1"}
    assert stepped["w0c2"] == "vc_w0c2 w0c2 0 pwl(0 0 1.42e-08 0 1.422e-08 1.2)"
    fixed = {line.split()[1]: line.split()[-1] for line in lines if "pwl" not in line}
    assert (fixed["w0s"], fixed["w1s"], fixed["w2s"]) == ("1.2", "1.2", "0")
    assert (fixed["dly6"], fixed["dly0"], fixed["vwc4"], fixed["cwc1"]) == ("1.2", "0", "1.2", "1.2")


def corners(line):
    body = line.split("pwl(time,")[1].replace("+ ", "").replace(")", "").replace("\n", "")
    numbers = np.array([float(value) for value in body.split(",")])
    return numbers[0::2], numbers[1::2]


def test_aggressor_sources_repeat_prbs7_at_both_delays():
    values = sp.parameters(tt_codes())
    values["aggressor_delay_ps"] = 40
    lines = sp.aggressor_sources(values, 28.94e-9)
    assert [line.split()[0] for line in lines] == ["btxp", "btxn", "bserp", "bsern"]
    times, levels = corners(lines[2])
    assert levels.max() == pytest.approx(0.15) and levels.min() == pytest.approx(-0.15)
    bits = patterns.prbs7(127, seed=0x7F)
    expected = [40e-12 + k * sp.UI for k in range(127 * 4) if bits[k % 127] != bits[(k - 1) % 127]]
    assert times[1:-1:2] == pytest.approx(np.array(expected), abs=1e-16)
    assert np.all(np.diff(times[1:-1:2]) >= sp.UI * (1 - 1e-9))
    assert times[-1] > 28.94e-9 and levels[-1] == levels[-2]
    # before the launch the source holds the last bit of a period, a one
    assert (times[0], levels[0], levels[2]) == (0.0, pytest.approx(0.15), pytest.approx(-0.15))
    driver, _ = corners(lines[0])
    assert driver[1] == pytest.approx(270e-12)


def test_one_period_of_points_repeats_without_a_step():
    period = sp.prbs7_points(-1.0, 1.0)
    assert period[0] == (0.0, 1.0) and period[-1] == (pytest.approx(sp.PERIOD), 1.0)
    assert len(period) == 2 * 64 + 1
    text = sp.stimulus_text()
    assert text.count(" r=0") == 4 and "td={(aggressor_delay_ps+tx_latency_ps)*1e-12}" in text
    assert "vserp serp 0 pwl(\n+ 0p {vcc-0.15+0.15} 30p {vcc-0.15-0.15} 600p {vcc-0.15-0.15}" in text


def test_deck_runs_one_transient_from_a_pseudo_transient_start():
    codes = tt_codes()
    values = sp.parameters(codes)
    text = sp.deck(codes, values, 1.2, sp.timeline(values))
    assert text.count("\ntran ") == 1 and "tran 1p 2.79e-08 0 2p" in text
    assert ".options noinit klu" in text and "gear" not in text
    assert text.index("optran 0 0 0 20p 15n 0") < text.index("\ntran ")
    assert ".include $ROOT/model/decks/slicer_preamps.sp\n" in text and "xdfe" not in text
    load = (Path(__file__).resolve().parent.parent / "model" / "decks" / "slicer_preamps.sp").read_text()
    assert load.count(" slicer_input\n") == 6


def test_missing_codes_file_or_corner_fails(tmp_path):
    with pytest.raises(sp.SuppressionError):
        sp.corner_codes(tmp_path / "model_codes.toml", "tt")
    with pytest.raises(sp.SuppressionError):
        sp.corner_codes(TT_CODES, "slow")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[tt\ndelay = ")
    with pytest.raises(sp.SuppressionError):
        sp.corner_codes(garbled, "tt")


@pytest.mark.parametrize("change", [
    lambda codes: codes.pop("canceller"),
    lambda codes: codes["bench"].pop("aggressor_delay_ps"),
    lambda codes: codes["canceller"].update(taps=[-5, -7]),
    lambda codes: codes["canceller"].update(delay=128),
    lambda codes: codes["canceller"].update(taps=[-5, -7, 32]),
    lambda codes: codes["summation"].update(canceller=-3),
    lambda codes: codes["ctle"].update(peak=1.5),
    lambda codes: codes["bench"].update(aggressor_delay_ps=-10),
])
def test_bad_codes_fail(change):
    codes = tt_codes()
    change(codes)
    with pytest.raises((sp.SuppressionError, ValueError)):
        sp.parameters(codes)


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

def test_model_table_is_read(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text(TT_CODES.read_text() + MODEL_TABLE)
    assert sp.model_figures(sp.corner_codes(path, "tt")) == {
        "model_suppression_db": 13.5, "model_next_off_mvppd": 180.0, "model_next_on_mvppd": 38.0}


@pytest.mark.parametrize("table", [
    "",
    "\n[tt.model]\nnext_off_mvppd = 180.0\nnext_on_mvppd = 38.0\n",
    "\n[tt.model]\nsuppression_db = \"13.5\"\nnext_off_mvppd = 180.0\nnext_on_mvppd = 38.0\n",
    "\n[tt.model]\nsuppression_db = nan\nnext_off_mvppd = 180.0\nnext_on_mvppd = 38.0\n",
    "\n[tt.model]\nsuppression_db = 13.5\nnext_off_mvppd = 180.0\nnext_on_mvppd = 0.0\n",
])
def test_missing_or_garbled_model_table_fails(tmp_path, table):
    path = tmp_path / "codes.toml"
    path.write_text(TT_CODES.read_text() + table)
    with pytest.raises(sp.SuppressionError):
        sp.model_figures(sp.corner_codes(path, "tt"))


def test_committed_stimulus_matches_its_generator():
    committed = Path(sp.ROOT / "benches" / "next_stimulus.sp").read_text()
    assert committed == sp.stimulus_text(), "run make build to write benches/next_stimulus.sp again"


# ------------------------------------------------------------------------------
# Bench run
# ------------------------------------------------------------------------------

RUSAGE = """Total analysis time (seconds) = 800
Transient analysis time = 760
Transient load time = 600
Transient timepoints = 14465
Transient iterations = 55000
"""


def fake_bench(tmp_path, monkeypatch, codes_text):
    codes = tmp_path / "codes.toml"
    codes.write_text(codes_text)
    times = sp.timeline(sp.parameters(sp.corner_codes(codes, "tt")))
    time = np.arange(0, times["stop"] + 0.5e-12, 1e-12)
    on = np.where(time >= times["switch"], 1.0, 0.0)
    value = next_like(time) - on * 0.75 * next_like(time, 3e-12)

    def run(template, name=None, may_fail=(), netlist=None):
        assert "optran" in Path(template).read_text()
        write_table(tmp_path / "next.txt", time, value)
        (tmp_path / "suppression.log").write_text(RUSAGE)
        return {"done": 1.0}

    monkeypatch.setattr(sp.sim, "environment", lambda: (tmp_path, tmp_path / "h.spice", tmp_path / "c.spice"))
    monkeypatch.setattr(sp.sim, "run", run)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return ["--codes", str(codes)]


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_a_run_with_the_models_figure_prints_its_error(tmp_path, monkeypatch, capsys):
    args = fake_bench(tmp_path, monkeypatch, TT_CODES.read_text() + MODEL_TABLE)
    assert sp.main(args) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["emulation_offset_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["model_error_db"] == pytest.approx(abs(13.5 - figures["next_suppression_db"]), abs=1e-4)
    assert figures["timepoints"] == 14465


def test_a_run_without_the_models_figure_prints_the_rest_and_fails(tmp_path, monkeypatch, capsys):
    args = fake_bench(tmp_path, monkeypatch, TT_CODES.read_text())
    assert sp.main(args) == 1
    output = capsys.readouterr()
    figures = printed(output.out)
    assert {"next_suppression_db", "next_off_mvppd", "next_on_mvppd", "emulation_offset_ps",
            "emulation_offset_abs_ps"} <= set(figures)
    assert "model_error_db" not in figures
    assert "make model-codes" in output.err
