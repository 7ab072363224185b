# ==============================================================================
# test_model_params.py  parameter file reader and writer
# ==============================================================================

import numpy as np
import pytest

from model import params as pf


def example():
    values = {key: 1.0 for key in pf.SCALARS}
    values.update(ui_ps=100.0, grid_ps=2.0, unity_code=18.0, tap_ref_delay_code=64.0, compression_step_mv=5.0,
                  held_high_mv=250.0, held_low_mv=-250.0)
    values["corner"] = "tt"
    for key, count in pf.VECTORS.items():
        values[key] = np.linspace(0.0, 1.0, count or 50)
    values["weight_gain"] = np.arange(-31, 32, dtype=float)
    values["compression_mv"] = 5.0 * np.arange(400, dtype=float)
    return values


# round trip

def test_round_trip_keeps_every_value():
    original = example()
    original["victim_pulse"] = np.array([0.0, 0.25, -0.125, 1e-5])
    text = pf.dumps(original, ["written by a test"])
    assert text.startswith("# written by a test\ncorner 1 tt\n")
    back = pf.loads(text)
    assert back["corner"] == "tt"
    assert back["grid_ps"] == 2.0
    np.testing.assert_allclose(back["victim_pulse"], [0.0, 0.25, -0.125, 1e-5])
    assert back["weight_gain"][0] == -31 and back["weight_gain"][62] == 31


def test_comments_and_blank_lines_are_skipped():
    text = pf.dumps(example())
    back = pf.loads("# header\n\n" + text.replace("\ngrid_ps 1 2", "\ngrid_ps 1 2  # step"))
    assert back["grid_ps"] == 2.0


# lookups

def test_response_is_interpolated_on_its_own_axis():
    values = example()
    values["next_t0_ps"] = 100.0
    values["next_pulse"] = np.array([0.0, 2.0, 4.0])
    assert pf.response_at(values, "next", 103.0) == pytest.approx(3.0)
    assert pf.response_at(values, "next", 99.0) == 0.0
    assert pf.response_at(values, "next", 200.0) == 0.0


def test_compression_is_odd_and_flat_past_its_table():
    values = example()
    values["compression_mv"] = np.array([0.0, 5.0, 9.0, 12.0])
    np.testing.assert_allclose(pf.compressed(values, [2.5, 7.5, -7.5, 12.5, 15.0, 400.0, -400.0]),
                               [2.5, 7.0, -7.0, 10.5, 12.0, 12.0, -12.0])


def test_next_scale_follows_the_victim_level_either_way():
    values = example()
    values.update(next_scale_high=0.8, next_scale_low=0.6, held_high_mv=200.0, held_low_mv=-100.0)
    np.testing.assert_allclose(pf.next_scale(values, [0.0, 100.0, 200.0, 500.0, -50.0, -100.0, -900.0]),
                               [1.0, 0.9, 0.8, 0.8, 0.8, 0.6, 0.6])


def test_code_table_is_indexed_from_minus_31():
    values = example()
    assert pf.code_table(values, "weight_gain", -31) == -31
    assert pf.code_table(values, "weight_gain", 5) == 5
    with pytest.raises(pf.ParamError):
        pf.code_table(values, "weight_gain", 32)


# bad input

@pytest.mark.parametrize("edit", [
    lambda text: text.replace("grid_ps 1 2", "grid_ps 2 2"),
    lambda text: text.replace("grid_ps 1 2", "grid_ps 1 two"),
    lambda text: text.replace("grid_ps 1 2", ""),
    lambda text: text.replace("grid_ps 1 2", "grid_ps 1 -2"),
    lambda text: text.replace("corner 1 tt", ""),
    lambda text: text + "grid_ps 1 2\n",
    lambda text: text.replace("ui_ps 1 100", "ui_ps 1 50"),
    lambda text: text.replace("ui_ps 1 100", "ui_ps"),
    lambda text: text.replace("held_low_mv 1 -250", "held_low_mv 1 250"),
    lambda text: text.replace("compression_mv 400 0 5 10", "compression_mv 400 0 5 5"),
    lambda text: text.replace("compression_mv 400 0 5", "compression_mv 400 1 5"),
    lambda text: text.replace("next_scale_high 1 1", "next_scale_high 1 0"),
])
def test_garbled_file_fails(edit):
    text = pf.dumps(example())
    with pytest.raises(pf.ParamError):
        pf.loads(edit(text))


def test_short_vector_fails():
    values = example()
    values["delay_ps"] = np.zeros(127)
    with pytest.raises(pf.ParamError):
        pf.dumps(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pf.ParamError):
        pf.read(tmp_path / "absent.txt")
