# ==============================================================================
# test_budget.py  known answers for the budget's cursors, fit and energy
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
from budget import budget

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------

def blocks(values, width):
    return np.repeat(np.asarray(values, dtype=float), width)


def test_pulse_of_step_is_one_bit():
    step = np.array([0, 0, 1, 1, 1, 1.0])
    assert budget.pulse_of_step(step, width=2) == pytest.approx([0, 0, 1, 1, 0, 0])


def test_vertical_on_a_hand_computed_pulse():
    # Cursors are half the pulse: h-1 = -10, h0 = 100, h1 = 40, h2 = -15,
    # h3 = 5 mV. Residual 2 (10 + 15 + 5) = 60 mVppd, inner eye 200 - 60.
    pulse = blocks([0, -0.020, 0.200, 0.080, -0.030, 0.010, 0, 0], 4)
    found = budget.vertical(pulse, width=4)
    assert found["h0"] == pytest.approx(0.100)
    assert found["h1"] == pytest.approx(0.040)
    assert found["residual"] == pytest.approx(0.060)
    assert found["eye"] == pytest.approx(0.140)


def test_vertical_needs_cursors_around_the_peak():
    with pytest.raises(budget.BudgetError):
        budget.vertical(blocks([0.2, 0.08, 0], 4), width=4)


def test_worst_peak_to_peak_adds_magnitudes_at_the_worst_phase():
    # phase 0: 0.10 + 0.05, phase 1: 0.00 + 0.02
    assert budget.worst_peak_to_peak([0.10, 0.0, -0.05, 0.02], width=2) == pytest.approx(0.15)


# ------------------------------------------------------------------------------
# Canceller fit
# ------------------------------------------------------------------------------

def delayed(wave, samples):
    grid = np.arange(wave.size)
    return np.interp(grid - samples, grid, wave, left=0, right=0)


def test_fit_recovers_a_known_three_tap_answer():
    # The half-sample tap delay is interpolated, so the answer holds to 0.2 %.
    tap = budget.trapezoid(1500, 50)
    true = np.array([0.3, -0.1, 0.5])
    delays = np.array([0.0, 20.5, 41.0])
    target = -sum(w * delayed(tap, 250 + d) for w, d in zip(true, delays))
    shift, weights, residual = budget.fit_taps(target, tap, delays)
    assert shift == 250
    assert weights == pytest.approx(true, abs=2e-3)
    assert np.max(np.abs(residual)) < 2e-3


def test_fit_rounds_weights_to_the_tap_dac():
    tap = budget.trapezoid(1500, 50)
    codes = np.array([31, -10, 15])
    target = -sum(c / 31 * delayed(tap, 300 + d) for c, d in zip(codes, (0, 25, 50)))
    _, weights, residual = budget.fit_taps(target, tap, [0, 25, 50], codes=31)
    assert weights * 31 == pytest.approx(codes, abs=1e-6)
    assert np.max(np.abs(residual)) < 1e-6


def test_fit_refuses_taps_that_coincide():
    tap = budget.trapezoid(1000, 50)
    with pytest.raises(budget.BudgetError):
        budget.fit_taps(tap, tap, [0, 0, 20])


def test_suppression_is_the_ratio_of_worst_peak_to_peak():
    target = budget.trapezoid(400, 30)
    assert budget.suppression_db(target, target / 10) == pytest.approx(20.0)
    with pytest.raises(budget.BudgetError):
        budget.suppression_db(target, np.zeros(400))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

SUPPLIES = {"vcc": 2.5, "vdd": 1.2}


def test_energy_on_a_known_table(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("# a note\nerrors = 0\nma_vcc_front = 4\nma_vdd_bias = 10\n")
    rows, total = budget.energy(budget.read_figures(path), ["vcc_front", "vdd_bias"], SUPPLIES)
    assert rows["vcc_front"] == pytest.approx((4, 2.5, 1.0))
    assert rows["vdd_bias"] == pytest.approx((10, 1.2, 1.2))
    assert total == pytest.approx(2.2)


def test_energy_of_the_lane_tt_copy():
    figures = budget.read_figures(CASES / "budget_lane_tt.txt")
    groups = [port for port in budget.lane.lane_ports() if port.startswith(("vcc_", "vdd_"))]
    _, total = budget.energy(figures, groups, SUPPLIES)
    assert total == pytest.approx(figures["energy_pj_per_bit"], abs=0.02)


def test_energy_fails_on_a_missing_group(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("ma_vcc_front = 4\n")
    with pytest.raises(budget.BudgetError):
        budget.energy(budget.read_figures(path), ["vcc_front", "vdd_bias"], SUPPLIES)


@pytest.mark.parametrize("line", ["ma_vcc_front = 4.x", "ma_vcc_front 4", "ma_vcc_front = nan", "= 4"])
def test_a_garbled_line_fails(tmp_path, line):
    path = tmp_path / "lane.txt"
    path.write_text(f"ma_vdd_bias = 10\n{line}\n")
    with pytest.raises(budget.BudgetError):
        budget.read_figures(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_figures(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Worst corner and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, lowest, expected", [
    ({"tt": 3.0, "slow": 5.0}, True, ("tt", 3.0)),
    ({"tt": 5.0, "slow": 3.0}, True, ("slow", 3.0)),
    ({"tt": 3.0, "slow": 5.0}, False, ("slow", 5.0)),
    ({"tt": 5.0, "slow": 3.0}, False, ("tt", 5.0)),
])
def test_worst_in_both_orders(values, lowest, expected):
    assert budget.worst(values, lowest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst({})


def test_slow_deck_takes_the_slow_kit_sections():
    table = budget.corners()
    text = budget.deck("slow", table["slow"], Path("/kit"), 2)
    for part in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp 100", ".param vcc=2.375",
                 "vpeak1 peak1 0 {1*vdd}", "vpeak0 peak0 0 {0*vdd}"):
        assert part in text
    assert "$" not in text
    assert "res_typ" in budget.deck("tt", table["tt"], Path("/kit"), 3)


# ------------------------------------------------------------------------------
# Training time-outs
# ------------------------------------------------------------------------------

SEQUENCER = "        if (prescale == 6'd63 && units != 16'hFFFF) units <= units + 16'd1;\n"
REGISTERS = """      to_offset <= 16'd120;
      to_lag    <= 16'd200;
      to_delay  <= 16'h44C;
      to_adapt  <= 16'd500;
          A_TO_ADAPT:  to_adapt  <= pwdata[15:0];
"""


def logic(tmp_path, registers=REGISTERS, sequencer=SEQUENCER):
    (tmp_path / "vx_regs.sv").write_text(registers)
    (tmp_path / "vx_seq.sv").write_text(sequencer)
    return tmp_path


def test_timeouts_are_reset_values_in_prescaler_units(tmp_path):
    cycles = budget.timeouts(logic(tmp_path))
    assert list(cycles.values()) == [64 * 120, 64 * 200, 64 * 1100, 64 * 500]


@pytest.mark.parametrize("registers", [
    REGISTERS.replace("      to_lag    <= 16'd200;\n", ""),
    REGISTERS + "      to_lag    <= 16'd300;\n",
])
def test_timeouts_fail_on_a_missing_or_double_reset_value(tmp_path, registers):
    with pytest.raises(budget.BudgetError):
        budget.timeouts(logic(tmp_path, registers=registers))


def test_timeouts_fail_without_the_prescaler(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.timeouts(logic(tmp_path, sequencer="units <= units + 1;\n"))
