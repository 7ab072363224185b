# ==============================================================================
# test_patterns.py  PRBS generators and differential PWL text
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

from benches import patterns

# a[n] = a[n-7] xor a[n-6] with a[-1] .. a[-7] all one, worked by hand:
# a0..a5 = 1^1 = 0, a6 = a[-1]^a0 = 1, a7..a11 = 0, a12 = a5^a6 = 1,
# a13 = a6^a7 = 1, a14..a17 = 0, a18 = a11^a12 = 1, a19 = a12^a13 = 0, a20 = a13^a14 = 1
PRBS7_ALL_ONES = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]

# seed 0b1000000 holds a[-7] = 1 and zeros after it: a0 = a[-7]^a[-6] = 1,
# a1..a5 = 0, a6 = a[-1]^a0 = 1, a7 = a0^a1 = 1, a8..a11 = 0, a12 = a5^a6 = 1
PRBS7_OLDEST_ONE = [1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def test_prbs7_first_bits_from_hand():
    assert patterns.prbs7(len(PRBS7_ALL_ONES), 0x7F) == PRBS7_ALL_ONES
    assert patterns.prbs7(len(PRBS7_OLDEST_ONE), 0x40) == PRBS7_OLDEST_ONE


def test_prbs7_period_and_weight():
    bits = patterns.prbs7(3 * 127)
    assert sum(bits[:127]) == 64
    assert bits[:127] == bits[127:254] == bits[254:]
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_holds_every_run_of_seven_but_zeros():
    bits = patterns.prbs7(127 + 6, 0x15)
    windows = {tuple(bits[start:start + 7]) for start in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_wrong_polynomial_or_seed_does_not_match():
    assert patterns.lfsr((7, 1), len(PRBS7_ALL_ONES), 0x7F) != PRBS7_ALL_ONES
    assert patterns.lfsr((7, 5), len(PRBS7_ALL_ONES), 0x7F) != PRBS7_ALL_ONES
    assert patterns.prbs7(len(PRBS7_ALL_ONES), 0x7E) != PRBS7_ALL_ONES
    assert patterns.prbs7(len(PRBS7_OLDEST_ONE), 0x01) != PRBS7_OLDEST_ONE


def test_prbs31_follows_its_recurrence():
    seed = 0x2545F491
    bits = patterns.prbs31(400, seed)
    history = [(seed >> index) & 1 for index in range(30, -1, -1)] + bits
    for n in range(31, len(history)):
        assert history[n] == history[n - 31] ^ history[n - 28]


def test_prbs31_seeds_differ_and_first_bit_is_hand_worked():
    # the all-ones seed gives a0 = a[-31]^a[-28] = 0; seed 1 << 30 gives a0 = 1
    assert patterns.prbs31(1, 0x7FFFFFFF) == [0]
    assert patterns.prbs31(1, 1 << 30) == [1]
    assert patterns.prbs31(64, 0x2545F491) != patterns.prbs31(64, 0x7FFFFFFF)


@pytest.mark.parametrize("seed", [0, -1, 0x80, 1.5, None])
def test_bad_prbs7_seed_fails(seed):
    with pytest.raises(ValueError):
        patterns.prbs7(8, seed)


def test_bad_polynomial_fails():
    with pytest.raises(ValueError):
        patterns.lfsr((7, 7), 8, 1)
    with pytest.raises(ValueError):
        patterns.lfsr((7, 0), 8, 1)


# ------------------------------------------------------------------------------
# PWL
# ------------------------------------------------------------------------------

def parse_pwl(text):
    sources = {}
    for block in re.findall(r"^(\w+) (\w+) (\w+) pwl\((.*?)\)", text, re.S | re.M):
        name, _, _, body = block
        numbers = body.replace("+", " ").split()
        sources[name] = [(float(numbers[i]), float(numbers[i + 1])) for i in range(0, len(numbers), 2)]
    return sources


def test_edges_start_on_the_bit_and_last_exactly_the_edge_time():
    bit_time, edge, delay = 100e-12, 30e-12, 0.5e-9
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    points = patterns.nrz_points(bits, bit_time, edge, -1.0, 1.0, delay)
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    assert points[0] == (0.0, -1.0)
    assert len(points) == 1 + 2 * len(changes)
    for (start, before), (finish, after), index in zip(points[1::2], points[2::2], changes):
        assert start == pytest.approx(delay + index * bit_time, abs=1e-18)
        assert finish - start == pytest.approx(edge, abs=1e-18)
        assert (before, after) == ((-1.0, 1.0) if bits[index] else (1.0, -1.0))


def test_differential_text_levels_and_polarity():
    text = patterns.differential_pwl([1, 0, 1], 100e-12, 20e-12, 1.0, 2.25, 0.0,
                                     names=("va", "vb"), nodes=(("a", "0"), ("b", "0")))
    sources = parse_pwl(text)
    assert set(sources) == {"va", "vb"}
    positive, negative = sources["va"], sources["vb"]
    assert [value for _, value in positive] == [2.5, 2.5, 2.0, 2.0, 2.5]
    assert [value for _, value in negative] == [2.0, 2.0, 2.5, 2.5, 2.0]
    assert [time for time, _ in positive] == pytest.approx([0, 100e-12, 120e-12, 200e-12, 220e-12])
    differential = [p - n for (_, p), (_, n) in zip(positive, negative)]
    assert max(differential) - min(differential) == pytest.approx(1.0)


def test_common_mode_expression_is_braced():
    text = patterns.differential_pwl([0, 1], 100e-12, 30e-12, 1.0, "vcc-0.25")
    assert "{vcc-0.25-0.25}" in text and "{vcc-0.25+0.25}" in text


@pytest.mark.parametrize("bit_time, edge, delay", [(100e-12, 100e-12, 0), (100e-12, 0, 0), (100e-12, 30e-12, -1e-12)])
def test_bad_timing_fails(bit_time, edge, delay):
    with pytest.raises(ValueError):
        patterns.nrz_points([0, 1], bit_time, edge, 0, 1, delay)


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        patterns.nrz_points([], 100e-12, 30e-12, 0, 1)
    with pytest.raises(ValueError):
        patterns.nrz_points([0, 2], 100e-12, 30e-12, 0, 1)


def test_channel_stimulus_is_current():
    assert patterns.CHANNEL_STIMULUS.read_text() == patterns.channel_stimulus()
