# ==============================================================================
# test_suppression.py  known answers for the NEXT suppression bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import suppression as sp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TT_CODES = CASES / "suppression_codes_tt.toml"


def square(amplitude, start=0.0, stop=20e-9, step=1e-12):
    """Differential square wave of peak-to-peak amplitude, 1 ns period."""
    time = np.arange(start, stop + step / 2, step)
    return time, amplitude / 2 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))


def write_table(path, time, value, names="time next"):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, value))
    path.write_text(f"{names}\n{rows}\n")
    return path


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_known_suppression_from_tables(tmp_path):
    off = write_table(tmp_path / "off.txt", *square(0.2))
    time, value = square(0.025)
    on = write_table(tmp_path / "on.txt", time, value + np.where(time < 5e-9, 0.1, 0.0))
    figures = sp.next_figures(off, on, (2e-9, 14.7e-9), (5e-9, 17.7e-9))
    assert figures["next_off_mvppd"] == pytest.approx(200.0, rel=1e-6)
    assert figures["next_on_mvppd"] == pytest.approx(25.0, rel=1e-6)
    assert figures["next_suppression_db"] == pytest.approx(18.0618, abs=1e-3)


def test_swapped_tables_give_negative_suppression(tmp_path):
    off = write_table(tmp_path / "off.txt", *square(0.2))
    on = write_table(tmp_path / "on.txt", *square(0.025))
    assert sp.next_figures(on, off, (2e-9, 14.7e-9), (2e-9, 14.7e-9))["next_suppression_db"] == pytest.approx(-18.0618, abs=1e-3)


def test_settling_and_tail_outside_the_window_are_ignored():
    time, value = square(0.1)
    value = value + np.where(time < 2e-9, 0.5, 0.0) + np.where(time > 15e-9, -0.4, 0.0)
    assert sp.peak_to_peak(time, value, 2e-9, 14.7e-9) == pytest.approx(0.1, rel=1e-6)
    assert sp.peak_to_peak(time, value, 1e-9, 14.7e-9) == pytest.approx(0.6, rel=1e-6)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert sp.peak_to_peak(time, value, 0.5, 1.5) == pytest.approx(0.5)


def test_decibels_of_a_factor_of_two():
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


def test_missing_table_fails(tmp_path):
    on = write_table(tmp_path / "on.txt", *square(0.025))
    with pytest.raises(sp.SuppressionError):
        sp.next_figures(tmp_path / "absent.txt", on, (2e-9, 14.7e-9), (2e-9, 14.7e-9))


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


def test_codes_map_to_deck_parameters():
    codes = tt_codes()
    codes["summation"] = {"victim": 18, "canceller": 21}
    codes["bench"]["aggressor_delay_ps"] = 40
    values = sp.parameters(codes)
    assert values == {"delay_code": 94, "peaking": 3, "unity": 18, "canceller_unity": 21,
                      "tx_latency_ps": 230, "aggressor_delay_ps": 40,
                      "weight0": -5, "weight1": -7, "weight2": 14}
    text = sp.deck(values)
    assert ".param canceller_unity = 21" in text
    assert ".param weight2 = 14" in text
    assert text.index("wrdata next_off.txt") < text.index("alterparam weights_on = 1") \
        < text.index("wrdata next_on.txt")


def test_windows_follow_the_aggressor_phase():
    values = sp.parameters(tt_codes())
    assert sp.window(values, "off") == pytest.approx((2e-9, 14.7e-9))
    assert sp.window(values, "on") == pytest.approx((4e-9, 16.7e-9))
    values["aggressor_delay_ps"] = 60
    assert sp.window(values, "off") == pytest.approx((2.06e-9, 14.76e-9))
    assert sp.window(values, "on", periods=2) == pytest.approx((4.06e-9, 29.46e-9))


def test_each_run_stops_at_the_end_of_its_window():
    text = sp.deck(sp.parameters(tt_codes()))
    off, on = text.split("alterparam weights_on = 1")
    assert "tran 1p 1.47e-08 0 2p" in off and "wrdata next_off.txt" in off
    assert "tran 1p 1.67e-08 0 2p" in on and "wrdata next_on.txt" in on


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
