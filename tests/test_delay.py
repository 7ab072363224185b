# ==============================================================================
# test_delay.py  known answers for the delay bench figures
# ==============================================================================

import numpy as np
import pytest

from benches import delay as dl

PS = 1e-12
SAMPLES = list(range(0, 128, 8)) + [127]


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def dac(spike_code=None, spike_lsb=0.0, lsb=6e-3):
    """Tuning voltage of every code, falling by one LSB a code, with one wide step."""
    steps = np.full(dl.CODES - 1, lsb)
    if spike_code is not None:
        steps[spike_code] += spike_lsb * lsb
    return 2.15 - np.concatenate([[0.0], np.cumsum(steps)])


def clock(volts, slope=1.0e-9, start=150 * PS, codes=SAMPLES, tap01=25 * PS, tap12=24 * PS, edge=30 * PS):
    """Clock-run results whose delay is linear in tuning voltage (slope in s/V)."""
    runs = {}
    for code in codes:
        runs[code] = {"good": True, "delay": start + slope * (volts[0] - volts[code]),
                      "tap01": tap01, "tap12": tap12, "edge": edge}
    return runs


def clock_line(code, run):
    return (f"clock code {code} good {int(run['good'])} delay_ps {run['delay']:.6e} "
            f"tap01 {run['tap01']:.6e} tap12 {run['tap12']:.6e} edge {run['edge']:.6e}")


def waveform(edges, stop=2e-9, step=1e-12, amplitude=0.27, ramp=20e-12):
    """Differential tap waveform that starts high and crosses zero at each edge time."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.size, amplitude)
    sign = 1.0
    for edge in edges:
        sign = -sign
        share = np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
        level = level + sign * 2 * amplitude * share
    return time, level


def write_data(path, tap_delays, sources=dl.SOURCE_EDGES):
    """wrdata file of three taps whose edges lie at their given delays after the sources."""
    time = None
    columns = []
    for delays in tap_delays:
        time, value = waveform(np.asarray(sources) + np.asarray(delays))
        columns.append(value)
    rows = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in zip(time, *columns))
    path.write_text("time tap0 tap1 tap2\n" + rows + "\n")
    return path


def write_dac(path, volts):
    rows = "\n".join(f"{code:.12e} {volt:.12e}" for code, volt in enumerate(volts))
    path.write_text("v-sweep tune\n" + rows + "\n")
    return path


def history_delays(base, spread):
    """Eight edge delays, the isolated-bit edges early by the whole spread."""
    return base + np.array([0, -1, 0, 0, 0, -1, -1, -1]) * spread


# ------------------------------------------------------------------------------
# Interpolation and delay figures
# ------------------------------------------------------------------------------

def test_pchip_is_exact_on_a_line_and_at_its_points():
    x = np.array([0.0, 1.0, 2.5, 4.0])
    assert dl.pchip(x, 3 * x - 1, [0.5, 2.0, 3.9]) == pytest.approx([0.5, 5.0, 10.7], abs=1e-12)
    y = np.array([0.0, 1.0, 1.2, 5.0])
    assert dl.pchip(x, y, x) == pytest.approx(y, abs=1e-12)


def test_pchip_keeps_monotone_data_monotone():
    x = np.linspace(0.0, 1.0, 9)
    y = np.where(x < 0.5, 0.0, 1.0)
    values = dl.pchip(x, y, np.linspace(0.0, 1.0, 401))
    assert np.all(np.diff(values) >= -1e-15)
    assert values.min() >= 0.0 and values.max() <= 1.0


@pytest.mark.parametrize("x, at", [([0.0, 0.0, 1.0], [0.5]), ([0.0, 1.0], [1.5]), ([1.0, 0.0], [0.5])])
def test_pchip_refuses_bad_points(x, at):
    with pytest.raises(dl.DelayError):
        dl.pchip(x, np.arange(len(x), dtype=float), at)


@pytest.mark.parametrize("spike_code, spike_lsb", [(16, 2.0), (100, 1.5)])
def test_step_is_the_widest_dac_step_times_the_slope(spike_code, spike_lsb):
    volts = dac(spike_code, spike_lsb)
    figures = dl.clock_figures(volts, clock(volts), 127)
    assert figures["step_ps"] == pytest.approx((1 + spike_lsb) * 6e-3 * 1e-9 / PS, rel=1e-9)
    assert figures["range_ps"] == pytest.approx((volts[0] - volts[127]) * 1e-9 / PS, rel=1e-9)
    assert figures["delay_code0_ps"] == pytest.approx(150.0)


def test_step_follows_a_curved_delay_between_samples():
    volts = dac()
    runs = clock(volts)
    for code, run in runs.items():
        run["delay"] = 150 * PS + 2e-9 * (volts[0] - volts[code]) ** 2
    step = dl.clock_figures(volts, runs, 127)["step_ps"]
    exact = 2e-9 * ((volts[0] - volts[127]) ** 2 - (volts[0] - volts[126]) ** 2) / PS
    assert step == pytest.approx(exact, rel=0.01)


def test_a_top_between_samples_is_interpolated():
    volts = dac()
    figures = dl.clock_figures(volts, clock(volts), 101)
    assert figures["range_ps"] == pytest.approx(101 * 6e-3 * 1e-9 / PS, rel=1e-9)


def test_a_bad_clock_run_below_the_top_fails():
    volts = dac()
    runs = clock(volts)
    runs[40]["good"] = False
    with pytest.raises(dl.DelayError):
        dl.clock_figures(volts, runs, 127)
    assert dl.clock_figures(volts, runs, 32)["range_ps"] == pytest.approx(32 * 6.0)


def test_fewer_than_two_usable_codes_fail():
    volts = dac()
    with pytest.raises(dl.DelayError):
        dl.clock_figures(volts, clock(volts), 0)


@pytest.mark.parametrize("low, high, worst", [(18.0, 30.0, 18.0), (22.0, 34.0, 34.0), (30.0, 18.0, 18.0)])
def test_worst_spacing_is_the_end_nearer_the_window(low, high, worst):
    assert dl.worst_spacing(min(low, high), max(low, high)) == worst


def test_tap_figures_over_the_usable_codes():
    volts = dac()
    runs = clock(volts)
    for code, run in runs.items():
        run["tap01"] = (20 + code / 20) * PS
        run["tap12"] = (33 - code / 100) * PS
        run["edge"] = (25 + code / 10) * PS
    figures = dl.clock_figures(volts, runs, 100)
    assert figures["tap01_ps"] == pytest.approx(20.0)
    assert figures["tap12_ps"] == pytest.approx(33.0)
    assert figures["tap_spacing_ps"] == pytest.approx(33.0)
    assert figures["tap_spacing_min_ps"] == pytest.approx(20.0)
    assert figures["tap_spacing_max_ps"] == pytest.approx(33.0)
    assert figures["tap_edge_max_ps"] == pytest.approx(34.6)
    assert figures["tap_edge_ps"] == pytest.approx(31.4)


# ------------------------------------------------------------------------------
# Data edges
# ------------------------------------------------------------------------------

def test_edge_delays_are_read_against_their_own_source_edges():
    delays = np.array([200, 195, 201, 199, 202, 196, 194, 197]) * PS
    time, value = waveform(dl.SOURCE_EDGES + delays)
    assert dl.edge_delays(time, value) == pytest.approx(delays, abs=1e-15)


def test_a_missing_edge_or_an_inverted_tap_fails():
    delays = np.full(8, 200 * PS)
    time, value = waveform((dl.SOURCE_EDGES + delays)[1:])
    with pytest.raises(dl.DelayError):
        dl.edge_delays(time, value)
    time, value = waveform(dl.SOURCE_EDGES + delays)
    with pytest.raises(dl.DelayError):
        dl.edge_delays(time, -value)


def test_spreads_at_each_tap(tmp_path):
    path = write_data(tmp_path / "data96.dat", [history_delays(200 * PS, 1.5 * PS),
                                                 history_delays(225 * PS, 2.0 * PS),
                                                 history_delays(249 * PS, 2.25 * PS)])
    assert dl.spreads(path) == pytest.approx([1.5 * PS, 2.0 * PS, 2.25 * PS], abs=1e-15)


@pytest.mark.parametrize("text", ["time tap0 tap1 tap2\n0 1 1\n1e-12 1 1 1\n",
                                  "time tap0 tap1 tap2\n0 1 1 1\n1e-12 1 x 1\n",
                                  "time tap0 tap1 tap2\n"])
def test_a_garbled_data_file_fails(tmp_path, text):
    path = tmp_path / "data0.dat"
    path.write_text(text)
    with pytest.raises(dl.DelayError):
        dl.spreads(path)


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(dl.DelayError):
        dl.spreads(tmp_path / "data0.dat")


@pytest.mark.parametrize("order", [(64, 127), (127, 64)])
def test_worst_spread_over_the_codes_that_passed(tmp_path, order):
    spread = {64: (0.5, 2.5, 1.0), 127: (2.0, 1.0, 3.0)}
    runs = {}
    for code in order:
        write_data(tmp_path / f"data{code}.dat", [history_delays(200 * PS, value * PS) for value in spread[code]])
        runs[code] = {"pass": True, "spread": spread[code][0] * PS}
    write_data(tmp_path / "data100.dat", [history_delays(200 * PS, 9 * PS)] * 3)
    runs[100] = {"pass": False, "spread": 9 * PS}
    worst = dl.worst_spreads(tmp_path, runs)
    assert worst == pytest.approx([2.0 * PS, 2.5 * PS, 3.0 * PS], abs=1e-15)
    figures = dl.spread_figures(worst)
    assert figures["tap_edge_spread_ps"] == pytest.approx(3.0)
    assert figures["tap1_spread_ps"] == pytest.approx(2.5)


def test_a_spread_that_differs_from_the_deck_fails(tmp_path):
    write_data(tmp_path / "data0.dat", [history_delays(200 * PS, 1.0 * PS)] * 3)
    with pytest.raises(dl.DelayError):
        dl.worst_spreads(tmp_path, {0: {"pass": True, "spread": 1.1 * PS}})


def test_no_passing_data_run_fails(tmp_path):
    with pytest.raises(dl.DelayError):
        dl.worst_spreads(tmp_path, {0: {"pass": False, "spread": 7 * PS}})


# ------------------------------------------------------------------------------
# Log and tables
# ------------------------------------------------------------------------------

def test_log_lines_are_read():
    text = ("clock code 0 good 1 delay_ps 2.0E-10 tap01 2.5E-11 tap12 2.4E-11 edge 3.0E-11\n"
            "note: something else\n"
            "data code 96 pass 0 delay_ps 2.6E-10 spread_ps 6.5E-12 crossings 8\n")
    assert dl.clock_runs(text)[0]["delay"] == pytest.approx(200 * PS)
    assert dl.data_runs(text) == {96: {"pass": False, "spread": pytest.approx(6.5 * PS)}}


@pytest.mark.parametrize("text", [
    "clock code 0 good 1 delay_ps 2.0E-10 tap01 2.5E-11 edge 3.0E-11\n",
    "clock code 0 good 1 delay_ps x tap01 2.5E-11 tap12 2.4E-11 edge 3.0E-11\n",
    "clock code 4 good 1 delay_ps 2.0E-10 tap01 2.5E-11 tap12 2.4E-11 edge 3.0E-11\n" * 2,
    "no clock line at all\n",
])
def test_a_garbled_or_missing_clock_line_fails(text):
    with pytest.raises(dl.DelayError):
        dl.clock_runs(text)


def test_a_garbled_data_line_fails():
    with pytest.raises(dl.DelayError):
        dl.data_runs("data code 0 pass 1 delay_ps 2E-10 spread_ps crossings 8\n")


def test_tuning_voltages_must_cover_every_code_and_fall(tmp_path):
    volts = dac()
    assert dl.tuning_voltages(write_dac(tmp_path / "dac.dat", volts)) == pytest.approx(volts)
    with pytest.raises(dl.DelayError):
        dl.tuning_voltages(write_dac(tmp_path / "short.dat", volts[:100]))
    rising = volts.copy()
    rising[50] = rising[49] + 1e-3
    with pytest.raises(dl.DelayError):
        dl.tuning_voltages(write_dac(tmp_path / "rising.dat", rising))


def test_every_figure_from_a_run_folder(tmp_path):
    volts = dac(100, 1.0)
    write_dac(tmp_path / "dac.dat", volts)
    runs = clock(volts)
    log = "\n".join(clock_line(code, run) for code, run in runs.items()) + "\n"
    for code, spread in ((0, 0.3), (64, 0.5), (127, 1.8)):
        write_data(tmp_path / f"data{code}.dat", [history_delays(200 * PS, (spread + 0.2 * tap) * PS)
                                                  for tap in range(3)])
        log += f"data code {code} pass 1 delay_ps 2E-10 spread_ps {spread * PS:.6e} crossings 8\n"
    figures = dl.figures_of(tmp_path, log, {"usable_codes": 128.0, "spread_ps": 1.8, "monitor_range_ps": 120.0})
    assert figures["step_ps"] == pytest.approx(12.0, rel=1e-9)
    assert figures["tap2_spread_ps"] == pytest.approx(2.2)
    assert figures["tap_edge_spread_ps"] == pytest.approx(2.2)
    assert figures["monitor_range_ps"] == 120.0
    with pytest.raises(dl.DelayError):
        dl.figures_of(tmp_path, log, {"spread_ps": 1.8})
