# ==============================================================================
# test_logic.py  known answers for the logic bench's parsing and fits
# ==============================================================================

import numpy as np
import pytest

from benches import logic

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
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    base, _, _ = logic.best_delay(typical)
    middle = logic.shifted_params(typical, typical["delay_ps"][64] - typical["delay_ps"][base])
    best, best_db, best_codes = logic.best_delay(middle)
    assert min(abs(best_codes)) < logic.APART_GAIN
    delay, gains, codes, figure = logic.apart_delay(middle, best, best_db)
    assert delay == 69
    assert np.all(np.abs(gains) >= logic.APART_GAIN)
    assert codes.tolist() == [-3, -4, 8]
    assert figure == pytest.approx(9.20, abs=0.01)


def test_apart_delay_fails_without_such_a_code():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    flat = logic.tap_scaled_params(typical, 1e3)
    best, best_db, _ = logic.best_delay(flat)
    with pytest.raises(logic.LogicError):
        logic.apart_delay(flat, best, best_db)


# integer optimum within the rail

IDENTITY = (np.eye(3), np.array([-2.0, 0.5, 10.0]), 200.0)


def test_box_optimum_holds_a_tap_at_its_bound():
    assert logic.box_optimum(IDENTITY, -5.0, 5.0).tolist() == pytest.approx([2.0, -0.5, -5.0])
    swapped = (np.eye(3), np.array([10.0, 0.5, -2.0]), 200.0)
    assert logic.box_optimum(swapped, -5.0, 5.0).tolist() == pytest.approx([-5.0, -0.5, 2.0])


def test_problem_db_of_a_known_quadratic():
    # energy 200 - 4 - 0.25 - 100 = 95.75 at the free optimum
    assert logic.problem_db(IDENTITY, [2.0, -0.5, -10.0]) == pytest.approx(10 * np.log10(200 / 95.75))
    with pytest.raises(logic.LogicError):
        logic.problem_db((np.zeros((3, 3)), np.zeros(3), 0.0), [0.0, 0.0, 0.0])


def test_optimum_codes_match_the_residual_figure():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    codes, figure = logic.optimum_codes(typical, 97)
    assert codes.tolist() == [-9, 7, 3]
    assert figure == pytest.approx(7.533, abs=0.01)
    assert logic.suppression(typical, 97, codes) == pytest.approx(figure)
    # one code off on any tap is worse
    for tap in range(3):
        for move in (-1, 1):
            other = codes.copy()
            other[tap] += move
            assert logic.suppression(typical, 97, other) < figure


def test_optimum_on_the_rail_is_not_the_clipped_fit():
    from model import params as pf
    rail = logic.tap_scaled_params(pf.read(logic.CASES_DIR / "model_params_fixture.txt"), 0.4)
    codes, figure = logic.optimum_codes(rail, 97)
    clipped = np.clip(logic.weight_codes(rail, logic.fitted_weights(rail, 97)), -31, 31)
    assert codes.tolist() == [-31, 13, 11]
    assert clipped.tolist() == [-31, 22, 9]
    assert figure > logic.suppression(rail, 97, clipped) + 0.5


def test_optimum_codes_need_the_gain_table():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_fixture.txt")
    garbled = dict(typical, weight_gain=np.full(63, np.nan))
    with pytest.raises(logic.LogicError):
        logic.optimum_codes(garbled, 97)


def test_case_list_holds_every_training_case_at_every_seed():
    assert len(logic.SEEDS) >= 8 and len(set(logic.SEEDS)) == len(logic.SEEDS)
    for case in logic.TRAINING_CASES:
        assert [name for name in logic.CASE_NAMES if name.startswith(case + "_seed")] == \
            [f"{case}_seed{seed}" for seed in logic.SEEDS]
    assert len(set(logic.CASE_NAMES)) == len(logic.CASE_NAMES)


# buffer trees of the timing estimate

from rtl import fanout_tree

LIBERTY = """\
library (demo) {
  cell (sg13g2_buf_4) {
    pin (A) { direction : input; }
    pin (X) { direction : output; }
  }
  cell (sg13g2_inv_1) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; }
  }
}
"""


def netlist(loads):
    cells = "".join(f"  sg13g2_inv_1 \\load{k}  (\n    .A(\\wide[0] ),\n    .Y(out{k})\n  );\n" for k in range(loads))
    return f"module demo(wide, clk);\n  input clk;\n  wire \\wide[0] ;\n{cells}endmodule\n"


def fanouts(text):
    counts = {}
    for match in fanout_tree.INSTANCE.finditer(text):
        for pin, net in fanout_tree.PIN.findall(match.group(3)):
            if pin == "A":
                counts[net.strip()] = counts.get(net.strip(), 0) + 1
    return counts


def test_buffer_trees_limit_every_fanout():
    directions = fanout_tree.pin_directions(LIBERTY)
    assert directions["sg13g2_buf_4"] == {"A": "input", "X": "output"}
    text, count = fanout_tree.buffer_trees(netlist(30), directions, 12, "sg13g2_buf_4", set())
    assert count == 3
    counts = fanouts(text)
    assert max(counts.values()) <= 12
    assert counts["\\wide[0]"] == 3
    small, count = fanout_tree.buffer_trees(netlist(12), directions, 12, "sg13g2_buf_4", set())
    assert count == 0


def test_buffer_trees_nest_for_a_very_wide_net():
    directions = fanout_tree.pin_directions(LIBERTY)
    text, count = fanout_tree.buffer_trees(netlist(200), directions, 12, "sg13g2_buf_4", set())
    assert count == 17 + 2
    assert max(fanouts(text).values()) <= 12


def test_buffer_trees_refuse_unknown_cells_and_empty_netlists():
    directions = fanout_tree.pin_directions(LIBERTY)
    with pytest.raises(fanout_tree.NetlistError):
        fanout_tree.buffer_trees(netlist(3).replace("sg13g2_inv_1", "sg13g2_nokit_1"), directions, 12,
                                 "sg13g2_buf_4", set())
    with pytest.raises(fanout_tree.NetlistError):
        fanout_tree.buffer_trees("module demo();\nendmodule\n", directions, 12, "sg13g2_buf_4", set())


# training code and quiet suppression

def linear_path(params, scale):
    """The typical file with an uncompressed victim path passing the NEXT at scale."""
    flat = dict(params)
    step = float(params["compression_step_mv"])
    flat["compression_mv"] = step * np.arange(len(params["compression_mv"]), dtype=float)
    flat["held_high_mv"], flat["held_low_mv"] = 1e-3, -1e-3
    flat["next_scale_high"] = flat["next_scale_low"] = scale
    return flat


def test_training_gain_follows_the_next_scale():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_tt.txt")
    assert logic.training_gain(linear_path(typical, 1.0)) == pytest.approx(1.0, abs=1e-6)
    assert logic.training_gain(linear_path(typical, 0.5)) == pytest.approx(0.5, abs=1e-6)
    assert 0.6 < logic.training_gain(typical) < 0.95


def test_training_code_rounds_down_to_the_gain():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_tt.txt")
    unity = int(typical["unity_code"])
    table = np.asarray(typical["victim_gain"])
    assert logic.training_code(linear_path(typical, 1.0)) == unity
    half = logic.training_code(linear_path(typical, 0.5))
    assert table[half + 31] <= 0.5 * table[unity + 31] < table[half + 32]
    assert logic.training_code(typical) < unity


def test_training_code_needs_the_gain_table():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_tt.txt")
    garbled = dict(typical, victim_gain=np.asarray(typical["victim_gain"])[:40])
    with pytest.raises(logic.LogicError):
        logic.training_code(garbled)


def test_register_args_carry_the_extraction():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_tt.txt")
    unity = int(typical["unity_code"])
    args = logic.register_args(typical)
    assert f"+victim_code={unity}" in args and f"+canceller_code={unity}" in args
    assert f"+h1={logic.h1_code(typical)}" in args
    assert f"+train_code={logic.training_code(typical)}" in args


def test_quiet_search_matches_the_model_figure_and_the_rail():
    from model import params as pf
    typical = pf.read(logic.CASES_DIR / "model_params_tt.txt")
    problem = logic.quiet_problem(typical)
    codes, figure = logic.quiet_optimum_at(typical, problem, 97)
    assert figure > 10.0
    assert logic.quiet_suppression(typical, 97, -np.asarray(codes)) < 0.0
    for tap in range(3):
        for step in (-1, 1):
            other = list(codes)
            other[tap] += step
            assert logic.quiet_suppression(typical, 97, other) < figure + 0.05
    assert logic.quiet_suppression(typical, 97, [0, 0, 0]) == pytest.approx(0.0, abs=1e-9)
    weak = logic.tap_scaled_params(typical, 0.3)
    codes, _ = logic.quiet_optimum_at(weak, logic.quiet_problem(weak), 97)
    assert max(abs(int(code)) for code in codes) == 31
