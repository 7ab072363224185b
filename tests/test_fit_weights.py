# ==============================================================================
# test_fit_weights.py  known answers for the canceller weight fit
# ==============================================================================

import re

import numpy as np
import pytest

from benches import fit_weights as fw

STEP = 1.0  # ps per sample
BIT = 100   # samples per bit


def prbs7(count, seed=0x55):
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def taps(spacing=25, edge=30):
    """Three tap waveforms of one periodic PRBS7, spacing samples apart."""
    levels = np.repeat(2.0 * prbs7(127) - 1.0, BIT)
    ramp = np.ones(edge) / edge
    smooth = np.real(np.fft.ifft(np.fft.fft(levels) * np.fft.fft(ramp, levels.size)))
    return np.array([fw.shifted(smooth, spacing * k) for k in range(3)])


def gains():
    codes = np.arange(-31, 32)
    return codes, np.tanh(codes * 0.09)


# least squares

def test_fit_recovers_known_weights():
    responses = taps()
    true = np.array([0.31, -0.07, -0.22])
    target = -(true @ responses)
    assert fw.fit(target, responses) == pytest.approx(true, abs=1e-9)


@pytest.mark.parametrize("wrong", [
    lambda w: -w,
    lambda w: 2 * w,
    lambda w: w[::-1],
])
def test_fit_catches_a_wrong_sign_factor_or_order(wrong):
    responses = taps()
    true = np.array([0.31, -0.07, -0.22])
    target = -(wrong(true) @ responses)
    assert not np.allclose(fw.fit(target, responses), true, atol=0.01)


def test_fit_leaves_only_what_the_taps_cannot_reach():
    responses = taps()
    rng = np.random.default_rng(3)
    stray = rng.normal(0, 0.01, responses.shape[1])
    stray -= np.linalg.lstsq(responses.T, stray, rcond=None)[0] @ responses
    true = np.array([0.2, 0.1, -0.3])
    target = -(true @ responses) + stray
    weights = fw.fit(target, responses)
    assert weights == pytest.approx(true, abs=1e-9)
    assert fw.residual(target, responses, weights) == pytest.approx(stray, abs=1e-9)


def test_best_shift_finds_the_alignment():
    responses = taps()
    true = np.array([0.25, 0.05, -0.25])
    target = -(true @ np.array([fw.shifted(r, 7.5) for r in responses]))
    shift, weights, energy = fw.best_shift(target, responses, np.arange(-20, 20.5, 0.5))
    assert shift == pytest.approx(7.5)
    assert weights == pytest.approx(true, abs=1e-6)
    assert energy < 1e-12
    shift, _, _ = fw.best_shift(target, responses, np.arange(20, -20.5, -0.5))
    assert shift == pytest.approx(7.5)


def test_shift_delays_a_periodic_wave():
    wave = np.sin(2 * np.pi * np.arange(200) / 200)
    assert fw.shifted(wave, 50) == pytest.approx(np.roll(wave, 50), abs=1e-12)
    assert fw.shifted(wave, -50) == pytest.approx(np.roll(wave, -50), abs=1e-12)


# codes

def test_quantise_returns_the_codes_that_made_the_target():
    responses = taps()
    codes, table = gains()
    reference = [16, 16, 16]
    true_codes = [9, -2, -13]
    scale = [table[codes == c][0] / table[codes == 16][0] for c in true_codes]
    target = -(np.array(scale) @ responses)
    weights = fw.fit(target, responses)
    assert fw.quantise(target, responses, reference, codes, table, weights) == true_codes


def test_quantise_uses_each_reference_code():
    responses = taps()
    codes, table = gains()
    reference = [8, 16, -4]
    true_codes = [5, 20, 3]
    scale = [table[codes == c][0] / table[codes == r][0] for c, r in zip(true_codes, reference)]
    target = -(np.array(scale) @ responses)
    weights = fw.fit(target, responses)
    assert fw.quantise(target, responses, reference, codes, table, weights) == true_codes


def test_quantise_between_codes_keeps_the_nearer_one():
    responses = taps()[:1]
    codes, table = gains()
    wanted = table[codes == 6][0] * 0.8 + table[codes == 7][0] * 0.2
    target = -(wanted / table[codes == 16][0]) * responses[0]
    weights = fw.fit(target, responses)
    assert fw.quantise(target, responses, [16], codes, table, weights) == [6]


def test_nearest_code_and_suppression():
    assert fw.nearest_code([0, 1, 2, 3], [10.0, 20.0, 30.0, 40.0], 26.0) == 2
    assert fw.nearest_code([3, 2, 1, 0], [40.0, 30.0, 20.0, 10.0], 14.0) == 0
    assert fw.suppression_db([1.0, -1.0], [0.1, -0.1]) == pytest.approx(20.0)
    assert fw.suppression_db([0.5, -0.5], [0.25, -0.25]) == pytest.approx(6.0206, abs=1e-4)


def test_last_period_resamples_the_end():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.sin(2 * np.pi * time / 1e-9)
    period = fw.last_period(time, wave, 1e-9, 1e-12)
    assert period.size == 1000
    assert period[250] == pytest.approx(1.0, abs=1e-5)


# garbled input

def test_garbled_inputs_fail(tmp_path):
    responses = taps()
    with pytest.raises(fw.FitError):
        fw.fit(np.zeros(10), responses)
    with pytest.raises(fw.FitError):
        fw.fit(np.full(responses.shape[1], np.nan), responses)
    with pytest.raises(fw.FitError):
        fw.fit(np.zeros(responses.shape[1]), np.array([responses[0], responses[0], responses[1]]))
    with pytest.raises(fw.FitError):
        fw.gain_table([0, 1, 2, 3], [0.0, 0.2, 0.1, 0.3])
    with pytest.raises(fw.FitError):
        fw.quantise(np.zeros(responses.shape[1]), responses, [16, 16], *gains(), [0, 0, 0])
    with pytest.raises(fw.FitError):
        fw.last_period(np.linspace(0, 1, 10), np.zeros(10), 2.0, 0.1)


def test_unreadable_waveform_files_fail(tmp_path):
    with pytest.raises(fw.FitError):
        fw.read_wave(tmp_path / "missing.dat")
    cases = {
        "words.dat": "time value\n0 1\n",
        "short.dat": "0\n1\n2\n",
        "nan.dat": "0 1\n1 nan\n2 3\n",
        "backwards.dat": "0 1\n2 1\n1 1\n",
        "empty.dat": "",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(fw.FitError):
            fw.read_wave(tmp_path / name)
    (tmp_path / "good.dat").write_text(" 0.0  1.0\n 1e-12 2.0\n 2e-12 3.0\n")
    time, value = fw.read_wave(tmp_path / "good.dat")
    assert value.tolist() == [1.0, 2.0, 3.0]


def test_delay_table_takes_either_direction_and_refuses_a_fold():
    codes, delays = fw.delay_table([0, 8, 16], [250e-12, 240e-12, 220e-12])
    assert delays.tolist() == [250e-12, 240e-12, 220e-12]
    fw.delay_table([0, 8, 16], [200e-12, 240e-12, 260e-12])
    with pytest.raises(fw.FitError):
        fw.delay_table([0, 8, 16], [200e-12, 240e-12, 230e-12])
    with pytest.raises(fw.FitError):
        fw.delay_table([0, 16, 8], [200e-12, 240e-12, 260e-12])


# pulse response

def pulse(cursors, unit=100e-12, start=1e-9):
    """Piecewise-linear pulse response through the given cursors."""
    time = np.linspace(0, start + (len(cursors) + 4) * unit, 4001)
    knots = start + unit * np.arange(-1, len(cursors) + 1)
    values = np.concatenate([[0.0], cursors, [0.0]])
    return time, np.interp(time, knots, values, left=0.0, right=0.0)


def test_inner_eye_of_known_cursors():
    time, wave = pulse([0.02, 0.2, 0.06, 0.03, -0.01, 0.0, 0.0])
    assert fw.inner_eye(time, wave, 100e-12) == pytest.approx(0.2 - 0.02 - 0.03 - 0.01, abs=1e-3)


def test_inner_eye_is_not_helped_by_a_large_second_cursor():
    time, first = pulse([0.0, 0.2, 0.08, 0.0, 0.0, 0.0])
    _, second = pulse([0.0, 0.2, 0.0, 0.08, 0.0, 0.0])
    assert fw.inner_eye(time, first, 100e-12) == pytest.approx(0.2, abs=1e-3)
    assert fw.inner_eye(time, second, 100e-12) == pytest.approx(0.12, abs=1e-3)


def test_inner_eye_refuses_garbled_responses():
    time, wave = pulse([0.0, 0.2, 0.05, 0.0, 0.0])
    with pytest.raises(fw.FitError):
        fw.inner_eye(time[::-1], wave, 100e-12)
    with pytest.raises(fw.FitError):
        fw.inner_eye(time, np.where(time > 1e-9, np.nan, wave), 100e-12)
    with pytest.raises(fw.FitError):
        fw.inner_eye(time[:10], wave[:10], 100e-12)


# hand codes

def test_bench_runs_the_hand_codes():
    import tomllib
    codes = tomllib.loads(fw.HAND_CODES.read_text())
    bench = fw.bench_codes(fw.BENCH.read_text())
    assert bench["delay_code"] == codes["canceller"]["delay"]
    assert [bench[f"weight{tap}"] for tap in range(3)] == codes["canceller"]["taps"]
    assert bench["peaking"] == codes["ctle"]["peak"]
    assert bench["unity"] == codes["summation"]["victim"] == codes["summation"]["canceller"]
    assert bench["tx_latency_ps"] == codes["bench"]["tx_latency_ps"]
    assert bench["weights_on"] == 1


# linearity of a tap

def periodic_response(bits, pulse, extra=None, per_bit=10):
    """Sampled response to ±1 bits of a linear pulse (cursor by lag and phase), plus an extra term."""
    levels = 2.0 * np.asarray(bits) - 1.0
    count = levels.size
    out = np.zeros((count, per_bit))
    for lag, shape in pulse.items():
        out += np.outer(np.roll(levels, lag), shape)
    if extra is not None:
        out += extra
    return out.reshape(-1)


def test_a_linear_tap_has_no_nonlinear_part():
    bits = prbs7(127)
    pulse = {2: np.linspace(0.0, 0.1, 10), 3: np.full(10, 0.1), 4: np.linspace(0.1, 0.0, 10)}
    response = periodic_response(bits, pulse) + 0.02
    linear = fw.linear_part(response, bits, 10)
    assert linear == pytest.approx(response, abs=1e-12)
    assert fw.nonlinear_db(response, linear) > 200


def test_nonlinear_part_of_a_known_size():
    bits = prbs7(127)
    pulse = {3: np.full(10, 0.1)}
    levels = 2.0 * bits - 1.0
    # A term of 60 bits' memory lies outside every lag the fit takes.
    far = np.outer(np.roll(levels, 60), np.full(10, 1.0))
    for size in (0.01, 0.02):
        response = periodic_response(bits, pulse, size * far)
        below = fw.nonlinear_db(response, fw.linear_part(response, bits, 10))
        expected = 20 * np.log10(np.sqrt(0.1**2 + size**2) / size)
        assert below == pytest.approx(expected, abs=0.05)


def test_linearity_refuses_garbled_input():
    bits = prbs7(127)
    with pytest.raises(fw.FitError):
        fw.linear_part(np.zeros(127 * 10 - 1), bits, 10)
    with pytest.raises(fw.FitError):
        fw.linear_part(np.zeros(127 * 10), np.where(bits > 0, 2, 0), 10)
    with pytest.raises(fw.FitError):
        fw.nonlinear_db(np.full(20, 0.3), np.zeros(20))


def test_pwl_bits_are_read_at_mid_bit():
    text = ("vserp serp 0 pwl(\n+ 0p {vcc-0.15+0.15} 30p {vcc-0.15-0.15} 200p {vcc-0.15-0.15}"
            " 230p {vcc-0.15+0.15} 300p\n+ {vcc-0.15+0.15} 330p {vcc-0.15-0.15} 500p {vcc-0.15-0.15} ) r=0\n")
    assert fw.pwl_bits(text, "vserp", count=5).tolist() == [0, 0, 1, 0, 0]
    with pytest.raises(fw.FitError):
        fw.pwl_bits(text, "vserp", count=8)
    with pytest.raises(fw.FitError):
        fw.pwl_bits(text, "vsern", count=5)


def test_the_bench_sends_prbs7_on_the_serialiser_copy():
    bits = fw.pwl_bits(fw.SOURCES.read_text(), "vserp")
    assert bits.tolist() == prbs7(127, seed=0x7F).tolist()


# bench circuit

def bench_circuit():
    return fw.circuit_of(fw.BENCH.read_text())


def flat_circuit():
    """The bench circuit with its includes read in, so that a test can garble any line."""
    return "\n".join(["canceller bench, flattened"] + fw.deck_lines(bench_circuit().partition("\n")[2]))


def every_run():
    codes = {"delay_code": 96, "peaking": 3, "unity": 18, "weights_on": 1, "weight1": 16}
    return {"unity": fw.sweep_unity(), "tap gain": fw.sweep_tap_gain(), "delay": fw.sweep_delay(),
            "peaking": fw.sweep_peaking(), "tap run": fw.tran_to("tap.dat", codes)}


def test_the_bench_circuit_holds_what_the_runs_probe():
    fw.check_circuit(bench_circuit())
    elements, parameters, subcircuits = fw.circuit_names(bench_circuit())
    nodes = {field for fields in elements.values() for field in fields}
    inner = subcircuits[elements[fw.CANCELLER][-1]]
    for name, lines in every_run().items():
        text = "\n".join(lines)
        for probe in re.findall(r"\bv\(([\w.]+)\)", text):
            instance, _, node = probe.rpartition(".")
            assert (node in inner and instance == fw.CANCELLER) if instance else node in nodes, (name, probe)
        for source in re.findall(r"^alter @?(\w+)", text, re.M):
            assert source in elements, (name, source)
        for parameter in re.findall(r"^alterparam (\w+)", text, re.M):
            assert parameter in parameters, (name, parameter)


def test_the_flattened_circuit_reads_as_the_bench():
    assert fw.circuit_names(flat_circuit()) == fw.circuit_names(bench_circuit())
    elements, parameters, _ = fw.circuit_names(bench_circuit())
    assert elements["vfarp"] == ["farp", "0", "{vcc-0.25}"]
    assert elements["xsum"][-7:-5] == ["slp", "sln"]
    assert parameters["canceller_unity"] == "{unity}"
    assert parameters["weight0"] == "-6"


@pytest.mark.parametrize("garble, complaint", [
    (lambda text: re.sub(r"\bslp\b", "sump", text), "node slp"),
    (lambda text: re.sub(r"\bctn\b", "ctlen", text), "node ctn"),
    (lambda text: re.sub(r"\bvcu3\b", "vcu3x", text), "source vcu3"),
    (lambda text: re.sub(r"\bfirp\b", "firq", text), "node xcanc.firp"),
    (lambda text: re.sub(r"^\.param weights_on.*$", "", text, flags=re.M), "parameter weights_on"),
    (lambda text: re.sub(r"^vfarp\s+farp\s+0", "vfarp farcm farp", text, flags=re.M), "vfarp"),
    (lambda text: text.replace("canceller_unity = {unity}", "canceller_unity = 18"), "canceller VGA"),
])
def test_a_garbled_circuit_is_refused_by_name(garble, complaint):
    text = flat_circuit()
    fw.check_circuit(text)
    with pytest.raises(fw.FitError, match=re.escape(complaint)):
        fw.check_circuit(garble(text))


def test_unreadable_circuits_fail(tmp_path):
    with pytest.raises(fw.FitError):
        fw.check_circuit("title\n.include $ROOT/benches/no_such_deck.sp\n", root=tmp_path)
    (tmp_path / "loop.sp").write_text(".include $ROOT/loop.sp\n")
    with pytest.raises(fw.FitError):
        fw.check_circuit("title\n.include $ROOT/loop.sp\n", root=tmp_path)
    with pytest.raises(fw.FitError):
        fw.deck_lines("+ farp 0 1\n")
    with pytest.raises(fw.FitError):
        fw.check_circuit("title\n")
    with pytest.raises(fw.FitError):
        fw.circuit_of("title\nvfarp farp 0 1\n.end\n")


# control lines

def test_codes_reach_both_vgas_and_the_signed_tap():
    assert fw.set_code(fw.CANCELLER_UNITY_SOURCES, 18) == [
        "alter vcu4 dc = code_high", "alter vcu3 dc = 0", "alter vcu2 dc = 0",
        "alter vcu1 dc = code_high", "alter vcu0 dc = 0"]
    assert fw.set_code(fw.WEIGHT1_SOURCES, -5, signed=True) == [
        "alter vw1s dc = code_high", "alter vw14 dc = 0", "alter vw13 dc = 0", "alter vw12 dc = code_high",
        "alter vw11 dc = 0", "alter vw10 dc = code_high"]
    unity = "\n".join(fw.sweep_unity())
    assert unity.count("alter vu4 dc") == unity.count("alter vcu4 dc") == 32


def test_the_far_end_drives_the_victim():
    unity = fw.sweep_unity()
    assert unity[:2] == ["alterparam weights_on = 0", "alterparam aggressor_delay_ps = 20000"]
    assert unity.count("let far_high = far_level + 0.025") == unity.count("let far_low = far_level - 0.025") == 32
    assert unity.count("alter @vfarp[pulse] = [ $&far_level $&far_high 0.2n 30p 30p 100n 200n ]") == 32
    assert unity.count("alter @vfarn[pulse] = [ $&far_level $&far_low 0.2n 30p 30p 100n 200n ]") == 32
    assert "let gain = (out_after - out_before)/(victim_after - victim_before)" in unity
    peaking = fw.sweep_peaking()
    assert peaking.count("let far_high = far_level + 0.25") == peaking.count("let far_low = far_level - 0.25") == 4
    steps = [line for line in peaking if line.startswith("alter @vfar")]
    assert steps[:2] == ["alter @vfarp[pulse] = [ $&far_level $&far_high 1n 30p 30p 70p 100n ]",
                         "alter @vfarn[pulse] = [ $&far_level $&far_low 1n 30p 30p 70p 100n ]"]


def test_every_analysis_starts_from_the_pseudo_transient():
    for name, lines in every_run().items():
        started = False
        for line in lines:
            if line == "reset":
                started = False
            elif line == fw.sim.START:
                started = True
            elif line.split()[0] in ("op", "ac", "tran", "dc"):
                assert started, (name, line)
        assert any(line.split()[0] in ("op", "ac", "tran", "dc") for line in lines), name
