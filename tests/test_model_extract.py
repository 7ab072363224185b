# ==============================================================================
# test_model_extract.py  reductions of the extraction runs
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import sim
from model import extract as ex


# delay line

def test_edge_delays_match_each_output_edge_to_its_source_edge():
    time_ps = np.arange(0.0, 2000.0, 1.0)
    # a 5 GHz pattern from 400 to 1500 ps between quiet stretches
    toggling = (time_ps > 400.0) & (time_ps < 1500.0)
    source = np.where(toggling, np.sign(np.sin(2 * np.pi * (time_ps - 400.0) / 200.0) + 1e-9), -1.0)

    def late(ps):
        return np.interp(time_ps - ps, time_ps, source, left=source[0])

    table = {"time": time_ps * 1e-12, "source": source, "tap0": late(140.0), "tap1": late(167.0),
             "tap2": late(195.0)}
    delays = ex.edge_delays(table, 8)
    assert delays == pytest.approx([140.0, 167.0, 195.0], abs=0.6)


def test_missing_output_edge_fails():
    time_ps = np.arange(0.0, 1000.0, 1.0)
    source = np.where((time_ps > 300) & (time_ps < 500), 1.0, -1.0)
    table = {"time": time_ps * 1e-12, "source": source, "tap0": -np.ones_like(time_ps),
             "tap1": source, "tap2": source}
    with pytest.raises(ex.ExtractError):
        ex.edge_delays(table, 1)


def test_periodic_mean_handles_edges_either_side_of_the_wrap():
    assert ex.periodic_mean([198.0, 202.0, 398.0, 402.0], 200.0) == pytest.approx(0.0, abs=1e-9) or \
        ex.periodic_mean([198.0, 202.0, 398.0, 402.0], 200.0) == pytest.approx(200.0, abs=1e-9)
    assert ex.periodic_mean([50.0, 250.0, 450.0], 200.0) == pytest.approx(50.0)


# compression

def test_compression_level_of_a_tanh_stage():
    drive = np.arange(0.0, 3.0, 0.01)
    out = 0.5 * np.tanh(drive / 0.5)
    # tanh(x)/x = 0.891 at x = 0.61246
    assert ex.compression_level(drive, out) == pytest.approx(0.5 * math.tanh(0.61246), rel=0.002)
    assert ex.compression_level(-drive, -out) == pytest.approx(0.5 * math.tanh(0.61246), rel=0.002)
    assert ex.compression_level(drive, 2 * out) == pytest.approx(2 * 0.5 * math.tanh(0.61246), rel=0.002)


def test_linear_transfer_has_no_compression_point():
    with pytest.raises(ex.ExtractError):
        ex.compression_level(np.arange(0.0, 1.0, 0.1), 2 * np.arange(0.0, 1.0, 0.1))


# records

def test_expand_interpolates_between_measured_codes():
    assert ex.expand([0, 4, -4], [0.0, 4.0, -4.0], -4, 4).tolist() == [-4, -3, -2, -1, 0, 1, 2, 3, 4]


def test_records_are_read_and_garbled_ones_fail():
    found = ex.records("x\nrecord: weight -4 -0.0115\nrecord: weight 4 0.0115\n")
    assert found["weight"] == [[-4.0, -0.0115], [4.0, 0.0115]]
    with pytest.raises(ex.ExtractError):
        ex.records("record: weight 4 nan-ish\n")


def test_log_with_an_error_fails():
    with pytest.raises(ex.ExtractError):
        ex.check_log("deck", "Error: no such vector out\n")
    ex.check_log("deck", "record: done 1\n")


# offset sigma

def test_offset_sigma_combines_pair_and_tails():
    found = {"tail_gm_over_id": 0.0, "injected_a": 0.0, "preamp_gm": 1e-3, "tail_a": 4e-4}
    pair = ex.offset_sigma(found, 27.0)
    assert pair == pytest.approx(math.sqrt(2) * 0.025865 * 0.1, rel=1e-3)
    found.update(tail_gm_over_id=6.5, injected_a=-0.8e-6)
    both = ex.offset_sigma(found, 27.0)
    area = 4 * 4 * 0.5
    relative = math.sqrt((6.5 * 0.0039 / math.sqrt(area)) ** 2 + (0.005 / math.sqrt(area)) ** 2
                         + (4e-9 / 4e-6) ** 2 + (2e-9 / 0.5e-6) ** 2)
    tails = 0.8 / 1e-3 * math.sqrt(2) * 4e-4 * relative
    assert both == pytest.approx(math.hypot(pair, tails), rel=1e-6)
    found["injected_a"] = 0.8e-6
    assert ex.offset_sigma(found, 27.0) == pytest.approx(both)


# compression tables

def tanh_transfer(limit_v=0.35, gain=0.8, span_v=3.0, step_v=0.05):
    drive = np.arange(0.0, span_v + step_v / 2, step_v)
    return drive, limit_v * np.tanh(gain * drive / limit_v)


def test_transfer_tables_the_output_against_its_linear_value():
    drive, out = tanh_transfer()
    table = ex.transfer(drive, out)
    assert table[0] == 0.0
    # slope from the first point, tanh(x)/x = 0.99984 at x = 0.04 / 0.35
    slope = out[1] / drive[1]
    linear = 1e3 * slope * 0.5
    assert ex.compress(table, ex.TRANSFER_STEP_MV, linear) == pytest.approx(1e3 * 0.35 * np.tanh(0.8 * 0.5 / 0.35),
                                                                              rel=2e-3)
    assert ex.compress(table, ex.TRANSFER_STEP_MV, -linear) == pytest.approx(-ex.compress(table, 5.0, linear))


def test_transfer_ends_where_the_output_flattens_and_holds_beyond():
    drive, out = tanh_transfer()
    table = ex.transfer(drive, out)
    # the slope of tanh falls to a hundredth at 0.35 / 0.8 * atanh(sqrt(0.99)) = 1.31 V of drive,
    # 1047 mV of linear output
    assert 1000.0 < (table.size - 1) * ex.TRANSFER_STEP_MV < 1100.0
    assert ex.compress(table, 5.0, 1e4) == pytest.approx(table[-1])


def test_transfer_of_a_path_without_gain_or_from_a_wrong_start_fails():
    drive, out = tanh_transfer()
    with pytest.raises(ex.ExtractError):
        ex.transfer(drive, np.zeros_like(out))
    with pytest.raises(ex.ExtractError):
        ex.transfer(drive + 0.05, out)
    with pytest.raises(ex.ExtractError):
        ex.transfer(drive, np.where(drive > 0.1, 0.0, out))
    with pytest.raises(ex.ExtractError):
        ex.transfer(drive, np.where(drive > 1.0, np.nan, out))


def test_expansion_inverts_the_compression_and_refuses_saturated_outputs():
    table = ex.transfer(*tanh_transfer())
    inverse = ex.expand_compression(table, 5.0)
    linear = np.array([-420.0, -10.0, 0.0, 37.5, 600.0])
    np.testing.assert_allclose(inverse(ex.compress(table, 5.0, linear)), linear, atol=1e-6)
    with pytest.raises(ex.ExtractError):
        inverse([table[-1] + 1.0])


def test_rescaled_table_is_the_same_stage_behind_a_gain():
    table = ex.transfer(*tanh_transfer())
    doubled = ex.rescaled(table, 5.0, 2.0)
    assert ex.compress(doubled, 5.0, 400.0) == pytest.approx(2 * ex.compress(table, 5.0, 200.0), rel=1e-6)
    assert ex.compress(doubled, 5.0, 30.0) == pytest.approx(30.0, rel=1e-3)


# NEXT scale at a held victim level

def test_next_gain_of_a_linear_path_is_its_scale():
    table = 5.0 * np.arange(400.0)
    rng = np.random.default_rng(1)
    quiet = 60.0 * rng.standard_normal(2000)
    assert ex.next_gain(table, 5.0, np.full(2000, 250.0), quiet, 0.8) == pytest.approx(0.8, rel=1e-9)
    assert ex.next_scale(table, 5.0, np.full(2000, 250.0), quiet, 0.7) == pytest.approx(0.7, abs=1e-9)


def test_next_scale_makes_up_for_a_clipped_polarity():
    # the path clips at 300 mV, so with the victim at 250 mV a NEXT of +-100 mV
    # passes 50 mV one way and 100 mV the other: a gain of 0.75
    grid = 5.0 * np.arange(200)
    table = np.where(grid <= 300.0, grid, 300.0 + 1e-3 * (grid - 300.0))
    quiet = np.tile([100.0, -100.0], 500)
    assert ex.next_gain(table, 5.0, np.full(1000, 250.0), quiet, 1.0) == pytest.approx(0.75, abs=1e-3)
    assert ex.next_scale(table, 5.0, np.full(1000, 250.0), quiet, 0.75) == pytest.approx(1.0, abs=1e-3)
    # a measured 0.6 needs the NEXT scaled down until neither side clips much more
    scale = ex.next_scale(table, 5.0, np.full(1000, 250.0), quiet, 0.6)
    assert ex.next_gain(table, 5.0, np.full(1000, 250.0), quiet, scale) == pytest.approx(0.6, abs=1e-6)
    assert 0.6 < scale < 1.0


def test_next_scale_out_of_reach_or_without_next_fails():
    table = 5.0 * np.arange(400.0)
    with pytest.raises(ex.ExtractError):
        ex.next_scale(table, 5.0, np.zeros(10), np.ones(10), 3.5)
    with pytest.raises(ex.ExtractError):
        ex.next_scale(table, 5.0, np.zeros(10), np.zeros(10), 1.0)


# delay curves

def test_monotone_curve_passes_its_codes_and_follows_a_bend():
    codes = [0, 32, 64, 80, 96, 112, 127]
    truth = 140.0 * (np.arange(128) / 127.0) ** 2.5
    curve = ex.monotone_curve(codes, truth[codes], 0, 127)
    np.testing.assert_allclose(curve[codes], truth[codes], atol=1e-9)
    assert np.all(np.diff(curve) >= 0)
    # 0.60 ps at worst against 2.56 ps for straight lines between the codes
    assert np.max(np.abs(curve - truth)) < 0.7
    straight = np.interp(np.arange(128), codes, truth[codes])
    assert np.max(np.abs(straight - truth)) > 2.0
    shuffled = ex.monotone_curve(codes[::-1], truth[codes][::-1], 0, 127)
    np.testing.assert_allclose(shuffled, curve)


def test_monotone_curve_needs_three_distinct_codes():
    with pytest.raises(ex.ExtractError):
        ex.monotone_curve([0, 127], [0.0, 100.0], 0, 127)
    with pytest.raises(ex.ExtractError):
        ex.monotone_curve([0, 64, 64], [0.0, 30.0, 31.0], 0, 127)


# gains

class Logs:
    def __init__(self, text):
        self.logs = {"gains": text}


def gain_log(signal=1.013, victim_at_unity=1.029, extra=""):
    weights = {0: 0.0, 4: -0.0113, 8: -0.0219, 16: -0.0382, 24: -0.0460, 31: -0.0483}
    victims = {8: 0.5365, 16: 0.9577, 18: victim_at_unity, 20: 1.0824, 24: 1.1576, 31: 1.2133}
    lines = [f"record: weight {code} {value}" for code, value in weights.items()]
    lines += [f"record: victim {code} {value}" for code, value in victims.items()]
    if signal is not None:
        lines.append(f"record: signal 18 {signal}")
    return "\n".join(lines) + "\n" + extra


def test_gains_are_scaled_to_the_signal_gain_at_the_unity_code():
    weight, victim, unity = ex.reduce_gains(Logs(gain_log()))
    assert weight[31] == 0.0 and weight[31 + 4] == pytest.approx(4.0)
    assert weight[31 + 16] == pytest.approx(0.0382 / 0.0113 * 4, rel=1e-6)
    assert weight[31 - 8] == pytest.approx(-weight[31 + 8])
    # 18 holds 1.013 at signal frequencies, 17 would hold 0.99
    assert unity == 18 and victim[31 + 18] == 1.0
    assert victim[31 + 20] == pytest.approx(1.0824 / 1.029, rel=1e-6)
    # a signal gain 3 % lower moves unity up a code
    assert ex.reduce_gains(Logs(gain_log(signal=0.975)))[2] == 19


def test_gains_without_the_signal_record_or_a_code_fail():
    with pytest.raises(ex.ExtractError):
        ex.reduce_gains(Logs(gain_log(signal=None)))
    with pytest.raises(ex.ExtractError):
        ex.reduce_gains(Logs(gain_log().replace("record: weight 24 -0.046\n", "")))


# response run

def gaussian(height, centre_ps, width_ps, span):
    axis = ex.GRID_PS * np.arange(int(span * ex.UI_PS / ex.GRID_PS))
    return height * np.exp(-((axis - centre_ps) / width_ps) ** 2)


@pytest.fixture(scope="module")
def response_runs():
    """Response runs of made-up pulses through a tanh victim path, NEXT passed at 0.8 while held."""
    _, aggressor, serialiser, starts = ex.canceller_streams()
    drive, out = tanh_transfer()
    table_mv = ex.transfer(drive, out)
    victim_pulse = gaussian(210.0, 450.0, 60.0, ex.VICTIM_CURSORS[1]) + gaussian(30.0, 560.0, 60.0, ex.VICTIM_CURSORS[1])
    next_pulse = gaussian(70.0, 280.0, 30.0, ex.NEXT_CURSORS[1]) - gaussian(70.0, 380.0, 30.0, ex.NEXT_CURSORS[1])
    taps = [gaussian(100.0, 270.0 + 25 * k, 35.0, ex.TAP_CURSORS[1]) for k in range(3)]

    # canceller run, victim quiet
    time_ps = np.arange(0.0, (starts["end"] + 2) * ex.UI_PS, 1.0)
    next_mv = ex.waveform_of(time_ps, [(aggressor, *ex.NEXT_CURSORS, None)], [next_pulse])
    out_mv = ex.compress(table_mv, ex.TRANSFER_STEP_MV, next_mv) + 3.0
    for k in range(3):
        first = starts["taps"][k] * ex.UI_PS
        last = starts["taps"][k + 1] * ex.UI_PS if k < 2 else np.inf
        # each weight step takes effect at its segment start
        part = (time_ps >= first) & (time_ps < last)
        out_mv[part] += ex.waveform_of(time_ps[part], [(serialiser, *ex.TAP_CURSORS, None)], [taps[k]])
    canceller = {"time": 1e-12 * time_ps, "out": 1e-3 * out_mv}

    # victim run, then the victim held with the aggressor on
    victim, aggressor, _, starts = ex.victim_streams()
    time_ps = np.arange(0.0, (starts["end"] + 2) * ex.UI_PS, 1.0)
    linear = ex.waveform_of(time_ps, [(victim, *ex.VICTIM_CURSORS, None)], [victim_pulse])
    next_mv = ex.waveform_of(time_ps, [(aggressor, *ex.NEXT_CURSORS, None)], [next_pulse])
    held = time_ps >= starts["high"] * ex.UI_PS
    out_mv = ex.compress(table_mv, ex.TRANSFER_STEP_MV, linear + np.where(held, 0.8, 1.0) * next_mv) - 2.0
    victim_run = {"time": 1e-12 * time_ps, "out": 1e-3 * out_mv}
    return canceller, victim_run, table_mv, victim_pulse, next_pulse, taps


def test_response_runs_give_back_their_pulses_and_the_held_scale(response_runs):
    canceller, victim_run, table_mv, victim_pulse, next_pulse, taps = response_runs
    result, figures = ex.reduce_responses(canceller, victim_run, 2.0, table_mv, 10.0)
    # scaled to a unity code of twice the runs' gain, taps per weight LSB
    np.testing.assert_allclose(result["victim_pulse"], 2e-3 * victim_pulse, atol=2e-3 * 1.5)
    assert np.max(result["victim_pulse"]) == pytest.approx(2e-3 * np.max(victim_pulse), rel=0.01)
    assert np.max(result["next_pulse"]) == pytest.approx(2e-3 * 70.0, rel=0.03)
    for tap in range(3):
        found = result[f"tap{tap}_pulse"]
        assert abs(int(np.argmax(found)) - int(np.argmax(taps[tap]))) <= 1
        assert np.max(found) == pytest.approx(2e-3 * 100.0 / 10.0, rel=0.03)
    assert result["next_scale_high"] == pytest.approx(0.8, abs=0.03)
    assert result["next_scale_low"] == pytest.approx(0.8, abs=0.03)
    # the held levels are the victim's cursor sums over the UI, (210 + 30) x sqrt(pi) x 60 / 100 at the runs' gain
    level = (210.0 + 30.0) * np.sqrt(np.pi) * 60.0 / 100.0
    assert result["held_high_mv"] == pytest.approx(2 * level, rel=0.02)
    assert result["held_low_mv"] == pytest.approx(-2 * level, rel=0.02)
    assert figures["next_gain_high"] < 0.8


def test_response_run_that_ends_early_fails(response_runs):
    canceller, victim_run, table_mv, *_ = response_runs
    short = {"time": canceller["time"][:9000], "out": canceller["out"][:9000]}
    with pytest.raises(ex.ExtractError):
        ex.reduce_responses(short, victim_run, 1.0, table_mv, 10.0)
    # a victim run that stops within its second held segment
    short = {"time": victim_run["time"][:9000], "out": victim_run["out"][:9000]}
    with pytest.raises(ex.ExtractError):
        ex.reduce_responses(canceller, short, 1.0, table_mv, 10.0)
    short = {"time": victim_run["time"][:3000], "out": victim_run["out"][:3000]}
    with pytest.raises(ex.ExtractError):
        ex.reduce_responses(canceller, short, 1.0, table_mv, 10.0)


# decks

def test_every_deck_template_is_filled(tmp_path):
    timing = ex.bench_timing()
    jobs = [ex.canceller_deck(1.2, timing), ex.victim_deck(1.2, timing), ex.gain_deck(1.2, timing),
            ex.delay_deck(1.2), ex.monitor_deck(1.2, timing), ex.clock_deck(1.2, timing), ("comparator.sp", {})]
    for index, (template, values) in enumerate(jobs):
        deck = sim.write_deck(tmp_path, f"deck{index}", (ex.TEMPLATES / template).read_text(),
                              tmp_path / "header.spice", tmp_path / "cells.spice", values)
        text = deck.read_text()
        assert text.startswith("model extraction: ") and text.rstrip().endswith(".end")
        assert sim.PLACEHOLDER.search(text) is None
        for include in re.findall(r"^\.include (\S+)$", text, re.M)[2:]:
            assert Path(include).is_file(), include
    assert "tran 0.5p 9.8n 0 2p\n" in (tmp_path / "deck0.sp").read_text()
    assert "wrdata victim.txt out\n" in (tmp_path / "deck1.sp").read_text()
