# ==============================================================================
# test_model_bench.py  result parsing and lane codes of the model bench
# ==============================================================================
import tomllib

import pytest

from benches import lane
from benches import model

RUN = """vx_model: boundary 5, offsets 0.000 0.000 0.000 0.000 0.000 mV
result: trained = 1
result: time_us = 231.892
result: errors = 0
result: ctle_peak = 3
result: delay_code = 88
result: tap0 = -3
result: tap1 = -7
result: tap2 = 8
result: victim_code = 18
result: canceller_code = 18
result: h1 = 7
result: trim0 = 1
result: trim1 = -1
result: trim2 = 0
result: trim3 = -2
result: mon_threshold = 54
result: mon_trim = 1
result: mon_delay = 37
"""


def test_results_are_read_with_their_signs():
    found = model.results(RUN)
    assert found["time_us"] == pytest.approx(231.892)
    assert found["tap0"] == -3 and found["tap2"] == 8
    assert model.codes_of(found) == {"delay": 88, "taps": [-3, -7, 8], "victim": 18, "canceller": 18,
                                     "h1": 7, "peak": 3}


@pytest.mark.parametrize("text", ["", "no results here\n", "result: trained = yes\n"])
def test_missing_or_garbled_results_fail(text):
    with pytest.raises(model.ModelError):
        model.results(text)


def test_lane_codes_carry_the_phase_and_drive_the_lane():
    codes = model.lane_codes(model.results(RUN), 30.0)
    text = model.toml_text(codes)
    back = tomllib.loads(text)
    assert back["bench"]["aggressor_delay_ps"] == 30
    assert back["canceller"] == {"delay": 88, "taps": [-3, -7, 8]}
    assert back["dfe"]["trim"] == [1, -1, 0, -2]
    levels = lane.code_levels(back)
    assert [levels[f"w1{b}"] for b in ("s", "c4", "c3", "c2", "c1", "c0")] == [1, 0, 0, 1, 1, 1]


def test_eye_error_is_relative_to_the_transistor_eye_either_way():
    assert model.eye_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert model.eye_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert model.eye_error_pct(100.0, 200.0) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.eye_error_pct(100.0, 0.0)
