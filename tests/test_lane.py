# ==============================================================================
# test_lane.py  known answers for the lane bench's codes and accounting
# ==============================================================================
import re

import numpy as np
import pytest

from benches import lane, patterns, sim

CODES = {
    "ctle": {"peak": 2},
    "canceller": {"delay": 5, "taps": [-3, 0, 16]},
    "summation": {"victim": 18, "canceller": 17},
    "dfe": {"h1": 7, "trim": [1, -1, 0, -64]},
    "monitor": {"threshold": -128, "trim": 63, "delay": 64},
}

RUSAGE = """No. of Data Rows : 4001
Total elapsed time (seconds) = 612.5
Total iterations = 52000
Transient iterations = 50000
Transient timepoints = 12345
Accepted timepoints = 12000
Total analysis time (seconds) = 598.25
Transient analysis time = 550.5
Transient load time = 460.25
Transient iterations for the last time point = 0
"""


# code levels

def test_threshold_bits_and_their_complements():
    levels = lane.code_levels(CODES)
    # +7 and -7 in eight-bit two's complement, MSB first
    assert [levels[f"evp_thr{k}"] for k in range(7, -1, -1)] == [0, 0, 0, 0, 0, 1, 1, 1]
    assert [levels[f"evn_thr{k}"] for k in range(7, -1, -1)] == [1, 1, 1, 1, 1, 0, 0, 1]
    for unit in ("evp", "evn", "odp", "odn", "mnt"):
        for k in range(8):
            assert levels[f"{unit}_thr{k}_b"] == 1 - levels[f"{unit}_thr{k}"]
        for k in range(7):
            assert levels[f"{unit}_trim{k}_b"] == 1 - levels[f"{unit}_trim{k}"]


def test_trim_ends_and_monitor_threshold():
    levels = lane.code_levels(CODES)
    assert [levels[f"odn_trim{k}"] for k in range(6, -1, -1)] == [1, 0, 0, 0, 0, 0, 0]
    assert [levels[f"mnt_trim{k}"] for k in range(6, -1, -1)] == [0, 1, 1, 1, 1, 1, 1]
    assert [levels[f"mnt_thr{k}"] for k in range(7, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert [levels[f"mnt_thr{k}_b"] for k in range(7, -1, -1)] == [0, 1, 1, 1, 1, 1, 1, 1]


def test_codes_out_of_range_are_refused():
    wide = dict(CODES, dfe={"h1": 7, "trim": [64, 0, 0, 0]})
    with pytest.raises(ValueError):
        lane.code_levels(wide)
    heavy = dict(CODES, canceller={"delay": 5, "taps": [0, 32, 0]})
    with pytest.raises(ValueError):
        lane.code_levels(heavy)


# ngspice accounting

def test_accounting_reads_time_points_and_analysis_time():
    found = lane.accounting(RUSAGE)
    assert found == {"timepoints": 12345.0, "iterations": 50000.0, "analysis_s": 598.25,
                     "transient_s": 550.5, "load_s": 460.25, "op_s": 47.75}


def test_accounting_takes_transient_iterations_not_the_total_or_the_last_point():
    found = lane.accounting(RUSAGE.replace("Total iterations = 52000", "Total iterations = 1"))
    assert found["iterations"] == 50000.0


def test_accounting_refuses_a_log_without_rusage():
    with pytest.raises(sim.BenchError):
        lane.accounting("No. of Data Rows : 4001\nTotal elapsed time (seconds) = 612.5\n")
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient timepoints = 12345", "Transient timepoints = many"))
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient load time = 460.25\n", ""))
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient analysis time = 550.5", "Transient analysis time = nan?"))
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient load time = 460.25", "Transient load time = nan"))


def test_accounting_refuses_times_that_do_not_add_up():
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient analysis time = 550.5", "Transient analysis time = 650.5"))
    with pytest.raises(sim.BenchError):
        lane.accounting(RUSAGE.replace("Transient load time = 460.25", "Transient load time = 560.25"))


# stimulus

def sine_sum(lines, time):
    """Value of a chain of SIN sources (offset, amplitude, frequency, phase) at time."""
    total = 0.0
    for line in lines:
        offset, amplitude, frequency, _, _, phase = line.split("SIN(")[1].rstrip(")").split()
        offset = 2.3 if offset == "{vcc-0.2}" else float(offset)
        total += offset + float(amplitude) * np.sin(2 * np.pi * float(frequency) * time
                                                    + np.radians(float(phase)))
    return total


def test_trapezoid_clock_is_a_pulse_pair_scaled_by_the_power_node():
    lines = lane.clock_sources(185e-12, 0)
    assert lines == ["vckp ck0p_raw 0 PULSE({vcc-0.5} {vcc+0.1} 1.85e-10 25p 25p 75p 200p)",
                     "vckn ck0n_raw 0 PULSE({vcc+0.1} {vcc-0.5} 1.85e-10 25p 25p 75p 200p)",
                     "bckp ck0p 0 v=v(power)*v(ck0p_raw)",
                     "bckn ck0n 0 v=v(power)*v(ck0n_raw)"]


def test_harmonic_clock_crosses_at_mid_edge_and_swings_like_the_trapezoid():
    lines = lane.clock_sources(185e-12, 2)
    plus = [line for line in lines if line.startswith("vckp")]
    minus = [line for line in lines if line.startswith("vckn")]
    assert len(plus) == len(minus) == 2
    rising = 185e-12 + 12.5e-12
    step = 1e-13
    assert abs(sine_sum(plus, rising) - 2.3) < 1e-6
    assert sine_sum(plus, rising + step) > sine_sum(plus, rising - step)
    assert sine_sum(minus, rising + step) < sine_sum(minus, rising - step)
    # the high plateau of the trapezoid lies at 2.6 V, 50 ps after the crossing
    assert 2.55 < sine_sum(plus, rising + 50e-12) < 2.65
    assert 1.95 < sine_sum(plus, rising + 150e-12) < 2.05
    assert abs(sine_sum(plus, rising + 30e-12) + sine_sum(minus, rising + 30e-12) - 4.6) < 1e-6


def test_harmonic_clock_refuses_a_negative_count():
    with pytest.raises(ValueError):
        lane.clock_sources(185e-12, -1)


def corners(text):
    body = text.split("pwl(time,")[1].split(")")[0].replace("+", " ").replace("\n", " ")
    values = [float(item) for item in body.replace(",", " ").split()]
    return values


def test_expression_source_carries_the_pwl_corners():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    text = lane.pwl_source("far", "farp", "farn", bits, 1.0, "vcc-0.25", 30e-12, breakpoints=False)
    plus, minus = text.strip().split("\nbfarn")
    assert plus.startswith("bfarp farp 0 v=v(power)*({vcc-0.25}+pwl(time,")
    assert minus.startswith(" farn 0 v=v(power)*({vcc-0.25}-pwl(time,")
    expected = [value for point in patterns.nrz_points(bits, 100e-12, 30e-12, -0.25, 0.25, 30e-12)
                for value in point]
    assert corners(plus) == pytest.approx(expected, abs=1e-15)
    assert corners(minus) == pytest.approx(expected, abs=1e-15)
    # the first one ends its rising edge at 160 ps on the plus side
    assert corners(plus)[4:6] == pytest.approx([160e-12, 0.25], abs=1e-15)


def test_pwl_source_feeds_its_nodes_through_the_power_node():
    text = lane.pwl_source("far", "farp", "farn", [0, 1, 1, 0], 1.0, "vcc-0.25", 0.0, breakpoints=True)
    assert "vfarp farp_raw 0 pwl(" in text and "vfarn farn_raw 0 pwl(" in text
    assert "bfarp farp 0 v=v(power)*v(farp_raw)" in text
    assert "bfarn farn 0 v=v(power)*v(farn_raw)" in text


# power-up

def lane_deck(**options):
    bits = np.array(patterns.prbs7(40, seed=0x7F))
    codes = dict(CODES, bench={"victim_seed": 0x7F, "aggressor_seed": 1, "clock_delay_ps": 185,
                               "aggressor_delay_ps": 0, "tx_latency_ps": 230})
    return lane.deck(codes, bits, bits, 4e-9, **options)


def test_every_source_of_the_lane_deck_follows_the_power_node():
    text = lane_deck()
    independent, driven = [], []
    netlist = text.split(".control")[0]
    for line in netlist.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name.startswith(("v", "i")) and not name.startswith("vi_"):
            independent.append(line)
        if name.startswith(("e", "g", "b")):
            driven.append(line)
    # Besides the power network's own 1 V and the zero codes, fixed sources
    # only feed raw nodes that a power-scaled source follows.
    others = [line for line in independent if not line.split()[0].startswith(("vc_", "vpower_in"))]
    assert "vpower_in power_in 0 1" in independent
    for line in others:
        nodes = line.split()[1:3]
        assert all(node == "0" or node.endswith("_raw") or "_h" in node for node in nodes), line
    for raw in {node for line in others for node in line.split()[1:3] if node.endswith("_raw")}:
        assert f"v=v(power)*v({raw})" in text
    assert all(line.split()[3] == "0" for line in independent if line.startswith("vc_"))
    assert driven and all("power" in line for line in driven if not line.startswith("epower_b"))
    assert "evcc vcc 0 power 0 {vcc}" in text and "evdd vdd 0 power 0 {vdd}" in text
    assert "giref vcc iref power 0 100u" in text


def test_the_lane_starts_with_the_runner_start_line():
    text = lane_deck(op_time=15e-9)
    assert sim.START in text
    assert "optran 0 0 0 20p 10n 0" in lane_deck(op_time=10e-9)
    assert "tran 0.5p 4e-09 0 4e-12" in text


def test_power_up_network_has_two_poles_of_the_stated_time_constant():
    lines = sim.power_up()
    values = {line.split()[0]: line.split()[-1] for line in lines}
    ohms, farads = 1e3, float(values["cpower_a"])
    assert values["rpower_a"] == values["rpower_b"] == "1k"
    assert ohms * farads == pytest.approx(sim.POWER_UP_TAU)
    assert ohms * float(values["cpower_b"]) == pytest.approx(sim.POWER_UP_TAU)
    assert "epower_b power_b 0 power_a 0 1" in lines


def kick_current(line, power):
    expression = line.split("i=", 1)[1].replace("v(power)", "power")
    return eval(expression, {"power": power})


def test_power_up_kick_peaks_at_half_power_and_vanishes_at_full_power():
    line = sim.power_up_kick("kick0", "xlane.d0p")
    assert line.startswith("bkick0 0 xlane.d0p i=")
    assert kick_current(line, 0.5) == pytest.approx(20e-6)
    assert kick_current(line, 0.25) == pytest.approx(15e-6)
    assert kick_current(line, 0.0) == 0 and kick_current(line, 1.0) == 0


def test_kicked_nodes_are_nets_of_the_lane():
    lane_text = lane.LANE.read_text()
    demux_text = (lane.ROOT / "spice/levels/demux_hbt.sp").read_text()
    assert "xdmx " in lane_text and " c125lp " in lane_text
    assert re.search(r"^xdiv_a .* qlp qln ", demux_text, re.M)
    # every kicked demux net is the p output of one latch, and d0p to d7p are lane nets
    for name in lane.DEMUX_LATCHES:
        assert len(re.findall(rf"^xl\w* .* {name}p {name}n vbn ", demux_text, re.M)) == 1, name
    assert all(re.search(rf"\sd{k}p d{k}n\s", lane_text) for k in range(8))
    assert len(lane.KICKED) == len(set(lane.KICKED)) == 20
    text = lane_deck()
    assert all(f" 0 {node} i=" in text for node in lane.KICKED)
