# ==============================================================================
# test_offset.py  known answers for the offset bench measurements
# ==============================================================================
import ctypes
import math
import shutil

import pytest

from benches import offset


def bisect(trip, low, high, steps):
    """Decisions of an ideal slicer under the bench's bisection."""
    pairs = []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = int(middle > trip)
        pairs.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return pairs


# flip point

def test_flip_point_of_a_bisection():
    pairs = bisect(1.234e-3, -8e-3, 8e-3, 10)
    assert offset.flip_point(pairs) == pytest.approx(1.234e-3, abs=16e-3 / 2**10)
    pairs = bisect(-20.5e-3, -64e-3, 64e-3, 12)
    assert offset.flip_point(pairs) == pytest.approx(-20.5e-3, abs=128e-3 / 2**12)


def test_flip_point_takes_the_inputs_in_either_order():
    pairs = [(-2e-3, 0), (3e-3, 1), (0.5e-3, 1), (-0.5e-3, 0)]
    assert offset.flip_point(pairs) == pytest.approx(0.0, abs=1e-12)
    assert offset.flip_point(pairs[::-1]) == pytest.approx(0.0, abs=1e-12)
    assert offset.flip_point([(1e-3, 0), (3e-3, 1)]) == pytest.approx(2e-3)


def test_flip_point_splits_a_small_overlap_and_refuses_a_large_one():
    assert offset.flip_point([(1.00e-3, 1), (1.05e-3, 0)]) == pytest.approx(1.025e-3)
    with pytest.raises(offset.OffsetError):
        offset.flip_point([(1e-3, 1), (2e-3, 0)])


def test_flip_point_refuses_garbled_decisions():
    with pytest.raises(offset.OffsetError):
        offset.flip_point([(1e-3, 1), (2e-3, 1)])
    with pytest.raises(offset.OffsetError):
        offset.flip_point([])
    with pytest.raises(offset.OffsetError):
        offset.flip_point([(math.nan, 1), (0.0, 0)])
    with pytest.raises(offset.OffsetError):
        offset.flip_point([(1e-3, 2), (0.0, 0)])


# table

def test_table_is_the_line_through_both_codes():
    table = offset.trip_table((0, -2e-3), (8, 10e-3))
    assert table[0] == pytest.approx(-2e-3)
    assert table[1] == pytest.approx(-0.5e-3)
    assert table[8] == pytest.approx(10e-3)
    assert table[-64] == pytest.approx(-98e-3)
    assert table[63] == pytest.approx(92.5e-3)
    assert sorted(table) == list(range(-64, 64))


def test_table_takes_the_codes_in_either_order():
    forward = offset.trip_table((0, 6e-3), (-4, 0.4e-3))
    backward = offset.trip_table((-4, 0.4e-3), (0, 6e-3))
    for code in range(-64, 64):
        assert forward[code] == pytest.approx(backward[code])
    assert forward[-3] == pytest.approx(1.8e-3)


def test_table_refuses_garbled_points():
    with pytest.raises(offset.OffsetError):
        offset.trip_table((4, 1e-3), (4, 2e-3))
    with pytest.raises(offset.OffsetError):
        offset.trip_table((0, 1e-3), (70, 2e-3))
    with pytest.raises(offset.OffsetError):
        offset.trip_table((0, 1e-3), (2.5, 2e-3))
    with pytest.raises(offset.OffsetError):
        offset.trip_table((0, math.nan), (4, 2e-3))
    with pytest.raises(offset.OffsetError):
        offset.trip_table((0, 5e-3), (4, 2e-3))


def test_majority_is_one_below_the_crossing():
    bits = offset.majority(offset.trip_table((0, -2.3e-3), (10, 12.7e-3)))
    assert bits[1] == 1 and bits[2] == 0
    assert bits[-64] == 1 and bits[63] == 0
    assert sum(bits.values()) == 66
    with pytest.raises(offset.OffsetError):
        offset.majority({code: 0.0 for code in range(-64, 63)})


def test_second_code_lies_near_the_crossing():
    assert offset.second_code(-25e-3, lsb=1.5e-3) == 17
    assert offset.second_code(7e-3, lsb=1.5e-3) == -5
    assert offset.second_code(-1e-3, lsb=1.5e-3) == 4
    assert offset.second_code(1e-3, lsb=1.5e-3) == -4
    assert offset.second_code(0.0, lsb=1.5e-3) == 4
    assert offset.second_code(-80e-3, lsb=1.5e-3) == 53
    assert offset.second_code(-120e-3, lsb=1.5e-3) == 63
    assert offset.second_code(120e-3, lsb=1.5e-3) == -64
    assert offset.second_code(-25e-3) == 8
    with pytest.raises(offset.OffsetError):
        offset.second_code(math.nan)


def test_decision_file_puts_code_63_first(tmp_path):
    tables = {unit: offset.trip_table((0, -2.3e-3), (10, 12.7e-3)) for unit in offset.UNITS}
    tables["odn"] = offset.trip_table((0, 60e-3), (-10, 45e-3))
    tables["mnt"] = offset.trip_table((0, 120e-3), (-10, 105e-3))
    path = tmp_path / "majority.txt"
    offset.write_decisions(path, tables)
    lines = path.read_text().split()
    assert len(lines) == 5 and all(len(line) == 128 for line in lines)
    assert lines[0] == "0" * 62 + "1" * 66
    assert lines[3] == "0" * 104 + "1" * 24
    assert lines[4] == "0" * 128


# worst of five

def test_worst_takes_the_largest_magnitude_in_either_order():
    values = {"evp": 0.4e-3, "evn": -1.9e-3, "odp": 1.2e-3, "odn": -0.6e-3, "mnt": 1.5e-3}
    assert offset.worst(values) == pytest.approx(1.9e-3)
    reordered = dict(reversed(list(values.items())))
    assert offset.worst(reordered) == pytest.approx(1.9e-3)
    values["evn"] = 1.0e-3
    assert offset.worst(values) == pytest.approx(1.5e-3)


def test_worst_refuses_a_missing_or_garbled_slicer():
    values = {"evp": 0.4e-3, "evn": -1.9e-3, "odp": 1.2e-3, "odn": -0.6e-3}
    with pytest.raises(offset.OffsetError):
        offset.worst(values)
    values["mnt"] = math.nan
    with pytest.raises(offset.OffsetError):
        offset.worst(values)


# search results

def test_search_result_reads_every_code():
    text = ("noise\nsearch: trim_evp=2 trim_evn=17 trim_odp=-5 trim_odn=-1 trim_mnt=6 "
            "done=1 fail=0 unit=0 cycles=541\n")
    result = offset.search_result(text)
    assert [result[f"trim_{unit}"] for unit in offset.UNITS] == [2, 17, -5, -1, 6]
    assert result["done"] == 1 and result["fail"] == 0


def test_search_result_refuses_garbled_output():
    with pytest.raises(offset.OffsetError):
        offset.search_result("search: error: no result after 40000 cycles\n")
    with pytest.raises(offset.OffsetError):
        offset.search_result("search: trim_evp=2 trim_evn=17 trim_odp=-5 trim_odn=-1 done=1 fail=0\n")
    with pytest.raises(offset.OffsetError):
        offset.search_result("search: trim_evp=x trim_evn=17 trim_odp=-5 trim_odn=-1 trim_mnt=6 done=1 fail=0\n")
    with pytest.raises(offset.OffsetError):
        offset.search_result("search: trim_evp=70 trim_evn=17 trim_odp=-5 trim_odn=-1 trim_mnt=6 done=1 fail=0\n")
    with pytest.raises(offset.OffsetError):
        offset.search_result("")


# the logic's search on a known table

def test_logic_search_stops_at_the_crossing(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp")
    offsets = {"evp": -2.3e-3, "evn": -25e-3, "odp": 7e-3, "odn": 0.4e-3, "mnt": -8.2e-3}
    tables = {unit: offset.trip_table((0, value), (10, value + 15e-3)) for unit, value in offsets.items()}
    result = offset.run_search(tmp_path, tables)
    assert [result[f"trim_{unit}"] for unit in offset.UNITS] == [2, 17, -5, -1, 6]
    assert result["done"] == 1 and result["fail"] == 0


def test_logic_search_fails_beyond_the_trim_range(tmp_path):
    offsets = {"evp": -2.3e-3, "evn": -25e-3, "odp": 150e-3, "odn": 0.4e-3, "mnt": -8.2e-3}
    tables = {unit: offset.trip_table((0, value), (10, value + 15e-3)) for unit, value in offsets.items()}
    result = offset.run_search(tmp_path, tables)
    assert result["fail"] == 1 and result["done"] == 0 and result["unit"] == 2


# calibration failures

def test_a_finished_search_is_no_failure():
    tables = {unit: offset.trip_table((0, 10e-3), (10, 40e-3)) for unit in offset.UNITS}
    notes = []
    assert offset.calibration_failures({"done": 1, "fail": 0, "unit": 0}, tables, note=notes.append) == 0
    assert notes == []


def test_a_failed_search_counts_once_and_names_its_unit():
    tables = {unit: offset.trip_table((0, 10e-3), (10, 40e-3)) for unit in offset.UNITS}
    tables["odp"] = offset.trip_table((0, 150e-3), (-10, 120e-3))
    notes = []
    failures = offset.calibration_failures({"done": 0, "fail": 1, "unit": 2}, tables,
                                           note=lambda text, file=None: notes.append(text))
    assert failures == 1
    assert len(notes) == 1 and "of odp failed" in notes[0] and "150.0 mV at code 0" in notes[0]


def test_a_garbled_search_result_is_refused():
    tables = {unit: offset.trip_table((0, 10e-3), (10, 40e-3)) for unit in offset.UNITS}
    with pytest.raises(offset.OffsetError):
        offset.calibration_failures({"done": 0, "fail": 0, "unit": 0}, tables)
    with pytest.raises(offset.OffsetError):
        offset.calibration_failures({"done": 0, "fail": 1, "unit": 5}, tables)
    with pytest.raises(offset.OffsetError):
        offset.calibration_failures({"done": 0, "fail": 1}, tables)


# bisection timing against a made-up slicer

class FakeLibrary:
    """Drives Transistors callbacks as ngspice would, with ideal slicers.

    The balance of the operating point lands 1.5 mV off each clocked trip
    point, as a latch offset that only shows when the slicer is clocked.
    """

    def __init__(self, bench, trips, lsb=offset.NOMINAL_LSB, step=5e-12, latch=1.5e-3):
        self.bench, self.trips, self.lsb, self.step, self.latch = bench, trips, lsb, step, latch

    def value(self, name, time):
        holder = (ctypes.c_double * 1)()
        self.bench._source(holder, time, name.encode(), 0, None)
        return holder[0]

    def run(self, stop):
        time = 0.0
        while time <= stop:
            sample = {"time": time, "slp": 1.1431, "sln": 1.1674,
                      "ck2p": math.sin(2 * math.pi * 5e9 * (time - 80e-12)), "ck2n": 0.0}
            servo = self.value("vservo", time)
            for unit, trip in self.trips.items():
                code = self.value(f"vcode_{unit}", time)
                level = self.value(f"vx_{unit}", time)
                if servo > 0.5:
                    level = trip + code * self.lsb - self.latch
                sample[f"xt_{unit}"] = level
                decided = level > trip + code * self.lsb
                sample[f"{unit}_p"], sample[f"{unit}_n"] = (0.26, 0.0) if decided else (0.0, 0.26)
            self.bench._feed(sample)
            time += self.step


TRIPS = {"evp": -2.3e-3, "evn": -25e-3, "odp": 7e-3, "odn": 0.4e-3, "mnt": -8.2e-3}


def test_bisection_timing_finds_made_up_trip_points():
    plan = offset.TablePlan()
    bench = offset.Transistors(plan)
    stop = offset.START + offset.cycles_of(plan) * offset.PERIOD + 2 * offset.READ_DELAY
    FakeLibrary(bench, TRIPS).run(stop)
    assert bench.failure is None
    assert bench.summation_offset == pytest.approx(-24.3e-3)
    for unit, found in bench.results().items():
        assert found["finished"]
        assert found["done"]["balance"][1] == pytest.approx(TRIPS[unit] - 1.5e-3)
        code0, trip0 = found["done"]["code0"]
        code2, trip2 = found["done"]["second"]
        assert code0 == 0
        assert trip0 == pytest.approx(TRIPS[unit], abs=2 * offset.FIRST_HALF_WIDTH / 2**offset.FIRST_STEPS)
        assert code2 == offset.second_code(trip0)
        assert trip2 == pytest.approx(TRIPS[unit] + code2 * offset.NOMINAL_LSB, abs=40e-3 / 2**offset.SECOND_STEPS)


def test_check_run_searches_about_the_chosen_code():
    codes = {"evp": 2, "evn": 17, "odp": -5, "odn": -1, "mnt": 6}
    plan = offset.CheckPlan(codes, {unit: TRIPS[unit] + codes[unit] * offset.NOMINAL_LSB + 1e-3 for unit in codes})
    bench = offset.Transistors(plan)
    stop = offset.START + offset.cycles_of(plan) * offset.PERIOD + 2 * offset.READ_DELAY
    FakeLibrary(bench, TRIPS).run(stop)
    assert bench.failure is None
    for unit, found in bench.results().items():
        code, residual = found["done"]["check"]
        assert code == codes[unit]
        expected = TRIPS[unit] + codes[unit] * offset.NOMINAL_LSB
        assert residual == pytest.approx(expected, abs=2 * offset.CHECK_HALF_WIDTH / 2**offset.CHECK_STEPS)


def test_search_outside_its_window_is_reported():
    codes = {"evp": 2, "evn": 17, "odp": -5, "odn": -1, "mnt": 6}
    plan = offset.CheckPlan(codes, {unit: TRIPS[unit] + codes[unit] * offset.NOMINAL_LSB + 20e-3 for unit in codes})
    bench = offset.Transistors(plan)
    stop = offset.START + offset.cycles_of(plan) * offset.PERIOD + 2 * offset.READ_DELAY
    FakeLibrary(bench, TRIPS).run(stop)
    assert isinstance(bench.failure, offset.OffsetError)
    assert not any(found["finished"] for found in bench.results().values())
    with pytest.raises(offset.OffsetError):
        offset.Bisection("evp", plan).begin(math.nan)
