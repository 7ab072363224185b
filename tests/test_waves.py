# ==============================================================================
# test_waves.py  known answers for the wrdata reader and crossings
# ==============================================================================
import numpy as np
import pytest

from benches import waves


def table_file(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# tables

def test_a_table_with_a_header_is_read_by_name(tmp_path):
    path = table_file(tmp_path, "time v(a) i(vs)\n0 1.5 -2e-3\n1e-12 2.5 -4e-3\n\n2e-12 3.5 -6e-3\n")
    table = waves.read(path, header=True)
    assert table.names == ["time", "v(a)", "i(vs)"]
    assert table["v(a)"].tolist() == [1.5, 2.5, 3.5]
    assert table["i(vs)"].tolist() == [-2e-3, -4e-3, -6e-3]
    assert "v(a)" in table and "v(b)" not in table
    assert list(table.columns()) == ["time", "v(a)", "i(vs)"]


def test_a_table_without_a_header_is_read_by_column(tmp_path):
    path = table_file(tmp_path, " 0.0  1.0  2.0\n 1e-12 -3.0 4.5\n")
    table = waves.read(path, columns=3)
    assert table.names is None
    assert table.data.tolist() == [[0.0, 1.0, 2.0], [1e-12, -3.0, 4.5]]
    assert waves.read(path).data.shape == (2, 3)
    with pytest.raises(waves.WaveError):
        table["v(a)"]


def test_a_transient_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = table_file(tmp_path, "time v(a)\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n")
    table = waves.transient(path)
    assert table["time"].tolist() == [0, 1e-12, 2e-12]
    assert table["v(a)"].tolist() == [1, 3, 4]


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n2e-12 2\n1e-12 3\n",          # time runs backwards
    "v(a) time\n0 1\n1e-12 2\n",                   # time is not first
    "0 1\n1e-12 2\n",                              # no header
])
def test_a_garbled_transient_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.transient(table_file(tmp_path, text))


@pytest.mark.parametrize("text, header, columns", [
    ("time v(a)\n0 1\n1e-12 x\n", True, None),      # not a number
    ("time v(a)\n0 1\n1e-12 nan\n", True, None),    # not finite
    ("time v(a) v(b)\n0 1\n1e-12 2\n", True, None), # rows shorter than the header
    ("time v(a)\n0 1 5\n1e-12 2 6\n", True, None),  # rows longer than the header
    ("time v(a)\n0 1\n", True, None),               # one row
    ("time time\n0 1\n1e-12 2\n", True, None),      # repeated name
    ("0 1\n1e-12 2\n", True, None),                 # numbers in place of names
    ("time v(a)\n0 1\n1e-12 2\n", False, 2),        # a header where none is expected
    ("0 1\n1e-12 2\n2e-12\n", False, 2),            # a short row
    ("0 1\n1e-12 2\n", False, 3),                   # too few columns
    ("0 1\n# note\n1e-12 2\n", False, 2),           # a comment is no number
    ("", False, None),                              # empty
    ("", True, None),                               # empty with a header expected
])
def test_a_garbled_table_fails(tmp_path, text, header, columns):
    with pytest.raises(waves.WaveError):
        waves.read(table_file(tmp_path, text), header=header, columns=columns)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")


def test_a_first_column_that_does_not_rise_fails(tmp_path):
    path = table_file(tmp_path, "0 1\n2 1\n2 3\n")
    with pytest.raises(waves.WaveError):
        waves.read(path).rising()
    assert waves.read(table_file(tmp_path, "0 1\n1 1\n2 3\n")).rising().data[:, 1].tolist() == [1, 1, 3]


# crossings

def test_rising_and_falling_crossings_at_interpolated_times():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [-1.0, 1.0, 3.0, -1.0]
    assert waves.crossings(time, value, 0.0, rising=True).tolist() == [0.5]
    assert waves.crossings(time, value, 0.0, rising=False).tolist() == [2.75]
    assert waves.crossings(time, value, 0.0).tolist() == [0.5, 2.75]
    assert waves.crossings(time, value, 2.0, rising=True).tolist() == [1.5]
    assert waves.crossings(time, value, 2.0, rising=False).tolist() == [2.25]
    assert waves.crossings(time, value, 0.0, after=0.5).tolist() == [2.75]
    assert waves.crossings(time, value, 0.0, after=0.4).tolist() == [0.5, 2.75]


def test_a_sample_at_the_level_counts_as_below():
    time = [0.0, 1.0, 2.0, 3.0]
    assert waves.crossings(time, [-1.0, 0.0, 1.0, -1.0], rising=True).tolist() == [1.0]
    assert waves.crossings(time, [-1.0, 0.0, -1.0, -2.0]).size == 0


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    wave = np.sin(2 * np.pi * 5e9 * time - 0.3)
    rising = waves.crossings(time, wave, 0.0, rising=True)
    falling = waves.crossings(time, wave, 0.0, rising=False)
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 5e9), abs=1e-15)
    assert falling[0] == pytest.approx((0.3 + np.pi) / (2 * np.pi * 5e9), abs=1e-15)
    assert len(rising) == 5 and len(falling) == 5


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1, 10), np.full(10, np.nan)),
    (np.linspace(0, 1, 10), np.zeros(9)),
    (np.linspace(1, 0, 10), np.zeros(10)),
    ([0.0, 0.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0], [1.0]),
])
def test_crossings_refuse_garbled_waveforms(time, value):
    with pytest.raises(waves.WaveError):
        waves.crossings(time, value, 0.5)
