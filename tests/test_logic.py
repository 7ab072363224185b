# ==============================================================================
# test_logic.py  known answers for the logic bench's parsing and fits
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import logic  # noqa: E402

RUN = """\
vx_model: boundary 13, offsets -5.283 3.499 5.818 -3.333 -1.394 mV
check pass reaches state 8
result train_us = 288.6
result lag = -33
result taps = -23 10 7
check FAIL no PRBS error in mission
result taps = -21 9 8
result errors = 4
case bringup FAIL misses = 1
- Verilator: cpu 31.6 s on 1 threads
"""

YOSYS = """\
6. Printing statistics.

=== vx_ctrl ===

    19598 wires
    21623 cells
      748   $_ANDNOT_
      100   $_DFFE_PN0N_
"""


# testbench runs

def test_parse_run_reads_verdict_checks_and_results():
    run = logic.parse_run(RUN)
    assert run["name"] == "bringup"
    assert run["passed"] is False
    assert run["checks"] == [(True, "reaches state 8"), (False, "no PRBS error in mission")]
    assert logic.result_number(run, "train_us") == pytest.approx(288.6)
    assert logic.result_number(run, "lag") == -33
    assert logic.result_numbers(run, "taps", 0) == [-23, 10, 7]
    assert logic.result_numbers(run, "taps", -1) == [-21, 9, 8]


def test_parse_run_passes_a_clean_case():
    run = logic.parse_run("check pass checker locks\ncase prbs7 PASS misses = 0\n")
    assert run["passed"] is True


@pytest.mark.parametrize("text", [
    "",                                                              # nothing ran
    "result lag = 3\n",                                              # no verdict
    "case bringup PASS misses = 0\ncase bringup PASS misses = 0\n",  # two verdicts
    "case bringup PASS\n",                                           # garbled verdict
    "check FAIL lag\ncase bringup PASS misses = 0\n",                # verdict hides a miss
    "check pass lag\ncase bringup FAIL misses = 1\n",                # miss without its check
    "result lag 3\ncase bringup PASS misses = 0\n",                  # garbled result
    "check maybe lag\ncase bringup PASS misses = 0\n",               # garbled check
])
def test_parse_run_refuses_garbled_output(text):
    with pytest.raises(logic.LogicError):
        logic.parse_run(text)


def test_results_that_are_missing_or_not_numbers_fail():
    run = logic.parse_run("result lag = many\ncase x PASS misses = 0\n")
    with pytest.raises(logic.LogicError):
        logic.result_number(run, "lag")
    with pytest.raises(logic.LogicError):
        logic.result_number(run, "taps")
    with pytest.raises(logic.LogicError):
        logic.result_numbers(run, "lag")


# tool figures

def test_parse_figure_takes_the_single_line():
    text = "output_bits = 302\nunknown_in_reset = 0\nunknown_outputs = 7\n"
    assert logic.parse_figure(text, "unknown_outputs") == 7
    assert logic.parse_figure(text, "output_bits") == 302


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 1\n"])
def test_parse_figure_refuses_missing_or_repeated_lines(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figure(text, "unknown_outputs")


def test_cells_and_latches_of_a_yosys_log():
    assert logic.parse_cells(YOSYS) == 21623
    assert logic.latch_cells(YOSYS) == 0
    latched = YOSYS + "       12   $_DLATCH_P_\n        3   $dlatch\n        1   $_SR_PP_\n"
    assert logic.latch_cells(latched) == 16


def test_a_yosys_log_without_statistics_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_cells("ERROR: syntax error\n")
    with pytest.raises(logic.LogicError):
        logic.latch_cells("ERROR: syntax error\n")


# weight codes and the apart case's delay code

HALF_GAIN = {"weight_gain": 0.5 * np.arange(-31, 32)}


def test_weight_codes_take_the_nearest_gain():
    assert logic.weight_codes(HALF_GAIN, [1.0, -3.2, 0.1]).tolist() == [2, -6, 0]
    assert logic.weight_codes(HALF_GAIN, [-3.2, 1.0]).tolist() == [-6, 2]


def test_weight_codes_stop_at_the_rails():
    assert logic.weight_codes(HALF_GAIN, [40.0, -40.0]).tolist() == [31, -31]


@pytest.mark.parametrize("params, gains", [
    ({"weight_gain": np.arange(10.0)}, [1.0]),                       # short table
    ({"weight_gain": np.full(63, np.nan)}, [1.0]),                   # garbled table
    (HALF_GAIN, [1.0, float("nan")]),                                # garbled gain
])
def test_weight_codes_refuse_bad_input(params, gains):
    with pytest.raises(logic.LogicError):
        logic.weight_codes(params, gains)


def test_weight_codes_need_the_table():
    with pytest.raises(KeyError):
        logic.weight_codes({}, [1.0])


def test_apart_delay_of_the_typical_middle_case():
    import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    base, _, _ = logic.best_delay(typical)
    middle = logic.shifted_params(typical, typical["delay_ps"][64] - typical["delay_ps"][base])
    best, best_db, best_codes = logic.best_delay(middle)
    assert min(abs(best_codes)) < logic.APART_GAIN
    delay, gains, codes = logic.apart_delay(middle, best, best_db)
    assert delay == 69
    assert np.all(np.abs(gains) >= logic.APART_GAIN)
    assert codes.tolist() == [-3, -4, 8]


def test_apart_delay_fails_without_such_a_code():
    import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    flat = logic.tap_scaled_params(typical, 1e3)
    best, best_db, _ = logic.best_delay(flat)
    with pytest.raises(logic.LogicError):
        logic.apart_delay(flat, best, best_db)
