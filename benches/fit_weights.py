#!/usr/bin/env python3
# ==============================================================================
# fit_weights.py  least-squares canceller codes from tap responses
# ==============================================================================
"""Hand-set canceller codes from transistor runs of the canceller bench.

The peaking code is the one whose victim pulse response leaves the widest
inner eye with one DFE tap, and the unity code puts the victim VGA's gain
nearest 1. Each tap's contribution at the summation output is then simulated
on its own, at a known reference code, beside a run with every weight at zero.
The weights that cancel the zero-weight output best in the least-squares sense
are found, the tap responses are slid in time to find the alignment delay,
and the weights are rounded to codes through the measured gain of a tap
against code. A last run with all three codes confirms the result.
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from benches import sim, waves


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_columns(path, columns=2):
    """Numeric columns of an ngspice wrdata file without a header, as an array of rows."""
    try:
        return waves.read(path, columns=columns).data
    except waves.WaveError as error:
        raise FitError(str(error)) from None


def read_wave(path):
    try:
        data = waves.read(path, columns=2).rising().data
    except waves.WaveError as error:
        raise FitError(str(error)) from None
    return data[:, 0], data[:, 1]


def last_period(time, value, period, step):
    """Uniform samples of the last whole period of a periodic waveform."""
    time = np.asarray(time, dtype=float)
    if period <= 0 or step <= 0 or step >= period:
        raise FitError("period and step must be positive, step below period")
    if time[-1] - time[0] < period:
        raise FitError("waveform is shorter than one period")
    count = int(round(period / step))
    grid = time[-1] - period + np.arange(count) * (period / count)
    return np.interp(grid, time, value)


def shifted(signal, samples):
    """Signal delayed by a (fractional) number of samples, as a periodic wave."""
    signal = np.asarray(signal, dtype=float)
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(signal.size)
    return np.fft.irfft(spectrum * np.exp(-2j * np.pi * frequency * samples), signal.size)


def peak_to_peak(signal):
    signal = np.asarray(signal, dtype=float)
    return float(signal.max() - signal.min())


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def _checked(target, responses):
    target = np.asarray(target, dtype=float)
    responses = np.atleast_2d(np.asarray(responses, dtype=float))
    if target.ndim != 1 or target.size < 2:
        raise FitError("target must be one waveform")
    if responses.shape[1] != target.size:
        raise FitError("tap responses and target differ in length")
    if responses.shape[0] >= target.size:
        raise FitError("more taps than samples")
    if not (np.all(np.isfinite(target)) and np.all(np.isfinite(responses))):
        raise FitError("a sample is not finite")
    if np.linalg.matrix_rank(responses) < responses.shape[0]:
        raise FitError("tap responses are linearly dependent")
    return target, responses


def fit(target, responses):
    """Multipliers a of the tap responses so that target + a @ responses is least."""
    target, responses = _checked(target, responses)
    weights, *_ = np.linalg.lstsq(responses.T, -target, rcond=None)
    return weights


def residual(target, responses, weights):
    target, responses = _checked(target, responses)
    return target + np.asarray(weights, dtype=float) @ responses


def best_shift(target, responses, shifts):
    """Common delay of the tap responses, in samples, that leaves the least residual."""
    target, responses = _checked(target, responses)
    best = None
    for samples in shifts:
        moved = np.array([shifted(response, samples) for response in responses])
        weights = fit(target, moved)
        energy = float(np.sum(residual(target, moved, weights) ** 2))
        if best is None or energy < best[2]:
            best = (float(samples), weights, energy)
    if best is None:
        raise FitError("no shift to try")
    return best


# ------------------------------------------------------------------------------
# Linearity of a tap
# ------------------------------------------------------------------------------

def linear_part(response, bits, samples_per_bit, lags=range(-4, 12)):
    """The part of a periodic response that a linear pulse reproduces.

    The response holds one period of len(bits) bits starting at bit 0. At each
    sample phase within the bit, the samples are fitted by least squares to
    a constant and the bits (as +1 and -1) at the given lags, so any linear
    pulse whose memory lies within the lags is reproduced exactly.
    """
    response = np.asarray(response, dtype=float)
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = levels.size
    if samples_per_bit < 1 or response.size != count * samples_per_bit:
        raise FitError("response must hold one whole period of the bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise FitError("bits must be 0 or 1")
    lags = list(lags)
    if len(lags) + 1 >= count:
        raise FitError("more lags than bits")
    index = np.arange(count)
    regressors = np.column_stack([np.ones(count)] + [levels[(index - lag) % count] for lag in lags])
    phases = response.reshape(count, samples_per_bit)
    solution, *_ = np.linalg.lstsq(regressors, phases, rcond=None)
    return (regressors @ solution).reshape(-1)


def nonlinear_db(response, linear):
    """How far the part that no linear pulse reproduces lies below the response."""
    response = np.asarray(response, dtype=float)
    rest = response - np.asarray(linear, dtype=float)
    if np.ptp(response) == 0:
        raise FitError("the response is flat")
    swing = np.sqrt(np.mean((response - response.mean()) ** 2))
    if not np.any(rest):
        return float("inf")
    return float(20 * np.log10(swing / np.sqrt(np.mean(rest ** 2))))


def pwl_bits(circuit_text, source, bit_time=100e-12, count=127):
    """Bits of a CML PWL source in the circuit, read half a bit after each bit starts."""
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\((.*?)\)", circuit_text, re.M | re.S)
    if not match:
        raise FitError(f"no PWL source {source}")
    corners = re.findall(r"(\d+)p\s+\{vcc-0\.15([+-])0\.15\}", match.group(1).replace("\n+", " "))
    if len(corners) < 2:
        raise FitError(f"source {source} has no readable corners")
    times = np.array([float(time) * 1e-12 for time, _ in corners])
    levels = np.array([1.0 if sign == "+" else -1.0 for _, sign in corners])
    if np.any(np.diff(times) < 0) or times[-1] < (count - 0.5) * bit_time:
        raise FitError(f"source {source} does not cover {count} bits")
    middle = (np.arange(count) + 0.5) * bit_time
    return (np.interp(middle, times, levels) > 0).astype(int)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def gain_table(codes, gains):
    """Checked table of signed code against gain, which must rise with code."""
    codes = np.asarray(codes, dtype=int)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or codes.size < 3:
        raise FitError("gain table needs matching code and gain columns")
    if not np.all(np.isfinite(gains)):
        raise FitError("gain table holds a value that is not finite")
    order = np.argsort(codes)
    codes, gains = codes[order], gains[order]
    if np.any(np.diff(codes) == 0):
        raise FitError("gain table repeats a code")
    if np.any(np.diff(gains) <= 0):
        raise FitError("gain does not rise with code")
    return codes, gains


def nearest_code(codes, values, wanted):
    """Code whose tabulated value lies nearest to wanted."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.size == 0 or codes.shape != values.shape:
        raise FitError("empty or mismatched table")
    return int(codes[int(np.argmin(np.abs(values - wanted)))])


def quantise(target, responses, reference_codes, codes, gains, weights):
    """Signed codes for the tap multipliers, the best of the bracketing codes.

    Each response was measured at its reference code, so a multiplier a asks
    for the gain a * gain(reference). The two codes whose gains bracket that
    value are tried for every tap together, and the set with the least
    residual is kept.
    """
    target, responses = _checked(target, responses)
    codes, gains = gain_table(codes, gains)
    if len(reference_codes) != responses.shape[0] or len(weights) != responses.shape[0]:
        raise FitError("one reference code and one weight per tap")
    reference = []
    choices = []
    for code, weight in zip(reference_codes, weights):
        if code not in codes:
            raise FitError(f"reference code {code} is not in the gain table")
        gain = gains[list(codes).index(code)]
        if gain == 0:
            raise FitError("a reference code has zero gain")
        reference.append(gain)
        wanted = weight * gain
        above = int(np.searchsorted(gains, wanted))
        choices.append(sorted({codes[max(above - 1, 0)], codes[min(above, codes.size - 1)]}))
    best = None
    for chosen in itertools.product(*choices):
        scale = [gains[list(codes).index(code)] / ref for code, ref in zip(chosen, reference)]
        energy = float(np.sum(residual(target, responses, scale) ** 2))
        if best is None or energy < best[1]:
            best = ([int(code) for code in chosen], energy)
    return best[0]


def delay_table(codes, delays):
    """Checked table of delay code against tap delay, monotonic either way."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise FitError("delay table needs rising codes with one delay each")
    steps = np.diff(delays)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError("tap delay is not monotonic in code")
    return codes, delays


def inner_eye(time, wave, unit):
    """Inner eye of a pulse response with one DFE tap, at the best phase.

    The cursors are read one unit apart. The first post-cursor is removed by
    the DFE and every other cursor closes the eye by its magnitude.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise FitError("pulse response needs one rising time axis")
    if not np.all(np.isfinite(wave)):
        raise FitError("pulse response holds a value that is not finite")
    peak = time[int(np.argmax(wave))]
    best = None
    for phase in np.linspace(-unit / 2, unit / 2, 101):
        main = peak + phase
        before = np.arange(main - unit, time[0] - 1e-18, -unit)
        after = np.arange(main + 2 * unit, time[-1] + 1e-18, unit)
        if before.size == 0 or after.size < 3:
            raise FitError("pulse response too short around its peak")
        rest = np.interp(np.concatenate([before, after]), time, wave)
        eye = float(np.interp(main, time, wave) - np.sum(np.abs(rest)))
        if best is None or eye > best:
            best = eye
    return best


def suppression_db(off, on):
    off, on = peak_to_peak(off), peak_to_peak(on)
    if on <= 0 or off <= 0:
        raise FitError("a waveform is flat")
    return 20 * np.log10(off / on)


# ------------------------------------------------------------------------------
# Transistor runs of the canceller bench
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "canceller.sp"
SOURCES = ROOT / "benches" / "next_stimulus.sp"
HAND_CODES = ROOT / "lane" / "hand_codes.toml"

PERIOD = 12.7e-9             # one PRBS7 period at 10 Gb/s
SAMPLE = 1e-12
STOP = 14.7e-9
REFERENCE_CODE = 16          # tap code of the single-tap runs
UNITY_STEP = 0.025           # far-end step of each side in the victim gain sweep, V
DELAY_CODES = list(range(0, 128, 16)) + [127]
SHIFTS_PS = np.arange(-150.0, 150.5, 1.0)

TRAN = "tran 1p 14.7n 0 2p"

# Every Newton operating point of the bench circuit fails in the bias block,
# gmin and source stepping included, so each reset is followed by the
# runner's pseudo-transient start, which then serves every analysis after it.
RESTART = ["reset", sim.START]


def circuit_of(deck_text):
    """The bench deck without its control section."""
    head, marker, _ = deck_text.partition("\n.control")
    if not marker:
        raise FitError("bench deck has no control section")
    return head + "\n"


def bench_codes(deck_text):
    """Numeric .param values of the bench deck."""
    values = {}
    for line in deck_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param" and fields[2] == "=":
            try:
                values[fields[1]] = int(fields[3])
            except ValueError:
                continue
    return values


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

SUM_OUTPUT = ("slp", "sln")          # summation node output, at the slicers
CTLE_OUTPUT = ("ctp", "ctn")         # victim CTLE output, the victim VGA's input
FAR_END = ("vfarp", "vfarn")
CANCELLER = "xcanc"
FIR_OUTPUT = ("firp", "firn")
MIDDLE_TAP = ("t1p", "t1n")
PARAMETERS = ("delay_code", "weight0", "weight1", "weight2", "peaking", "unity",
              "weights_on", "tx_latency_ps", "aggressor_delay_ps")

UNITY_SOURCES = ["vu4", "vu3", "vu2", "vu1", "vu0"]
CANCELLER_UNITY_SOURCES = ["vcu4", "vcu3", "vcu2", "vcu1", "vcu0"]
WEIGHT1_SOURCES = ["vw1s", "vw14", "vw13", "vw12", "vw11", "vw10"]
DELAY_SOURCES = ["vd6", "vd5", "vd4", "vd3", "vd2", "vd1", "vd0"]


def difference(pair, instance=None):
    prefix = f"{instance}." if instance else ""
    return f"v({prefix}{pair[0]}) - v({prefix}{pair[1]})"


def deck_lines(text, root=ROOT, seen=()):
    """Deck lines with $ROOT includes read in, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FitError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if fields[0].lower() == ".include":
            path = Path(" ".join(fields[1:]).strip("\"'").replace("$ROOT", str(root)))
            if not path.is_file():
                raise FitError(f"included file {path} not found")
            if path.resolve() in seen:
                raise FitError(f"{path} includes itself")
            lines += deck_lines(path.read_text(), root, seen + (path.resolve(),))
            continue
        lines.append(line)
    return lines


def circuit_names(circuit_text, root=ROOT):
    """Top-level elements and parameters of a circuit after its title, and each subcircuit's nodes."""
    elements, parameters, subcircuits = {}, {}, {}
    inside = None
    for line in deck_lines(circuit_text.partition("\n")[2], root):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = fields[1]
            subcircuits[inside] = set(fields[2:])
        elif fields[0] == ".ends":
            inside = None
        elif inside is not None:
            if not fields[0].startswith("."):
                subcircuits[inside].update(fields[1:])
        elif fields[0] == ".param":
            parameters.update(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.lower()))
        elif not fields[0].startswith("."):
            elements[fields[0]] = fields[1:]
    return elements, parameters, subcircuits


def check_circuit(circuit_text, root=ROOT):
    """Refuse a bench circuit without a node, source or parameter that the runs probe or set."""
    elements, parameters, subcircuits = circuit_names(circuit_text, root)
    nodes = {field for fields in elements.values() for field in fields}
    sources = FAR_END + tuple(UNITY_SOURCES + CANCELLER_UNITY_SOURCES + WEIGHT1_SOURCES)
    missing = [f"node {node}" for node in SUM_OUTPUT + CTLE_OUTPUT if node not in nodes]
    missing += [f"source {name}" for name in sources if name not in elements]
    missing += [f"parameter {name}" for name in PARAMETERS if name not in parameters]
    if CANCELLER in elements:
        model = [field for field in elements[CANCELLER] if "=" not in field][-1]
        inner = subcircuits.get(model, set())
        missing += [f"node {CANCELLER}.{node}" for node in FIR_OUTPUT + MIDDLE_TAP if node not in inner]
    else:
        missing.append(f"instance {CANCELLER}")
    if missing:
        raise FitError("the bench circuit has no " + ", ".join(missing))

    # The victim steps start from each far-end source's DC value, which must
    # be the far-end node's own level.
    for name in FAR_END:
        if len(elements[name]) < 3 or elements[name][1] != "0":
            raise FitError(f"{name} must hold its far-end node against ground")
    if parameters.get("canceller_unity") != "{unity}":
        raise FitError("the canceller VGA's code must follow the unity parameter")


def settings(codes):
    lines = [f"alterparam {name} = {value}" for name, value in codes.items()]
    return lines + RESTART


def tran_to(name, codes):
    return settings(codes) + [TRAN, f"let out = {difference(SUM_OUTPUT)}", f"wrdata {name} out"]


def set_code(sources, code, signed=False):
    """alter lines that put a code on bench sources, MSB first (sign first if signed)."""
    lines = []
    if signed:
        lines.append(f"alter {sources[0]} dc = {'code_high' if code < 0 else 0}")
        sources = sources[1:]
    width = len(sources)
    for index, source in enumerate(sources):
        bit = (abs(code) >> (width - 1 - index)) & 1
        lines.append(f"alter {source} dc = {'code_high' if bit else 0}")
    return lines


def far_end_step(step, pulse):
    """Both far-end sources step by step volts from their own DC levels, in opposite directions.

    pulse holds the delay, edges, width and period of the pulse source.
    """
    lines = []
    for name, sign, target in zip(FAR_END, ("+", "-"), ("far_high", "far_low")):
        lines += [f"let far_level = @{name}[dc]",
                  f"let {target} = far_level {sign} {step:g}",
                  f"alter @{name}[pulse] = [ $&far_level $&{target} {pulse} ]"]
    return lines


def sweep_unity():
    """Victim VGA gain near signal frequencies against its code, canceller VGA alike.

    The far end steps differentially with both aggressor sources held, and the
    gain is the change of the VGA's output over that of its input 1.3 ns after
    the step reaches the CTLE, well inside the HBTs' thermal time constant. In
    ngspice 45 an AC analysis after the pseudo-transient start gives a gain
    that falls with the start's step, as if the last step's capacitor
    conductances stayed in it (0.45 at code 18 at tt, where the DC slope is
    1.02), and a DC slope reads a few percent high from the self-heating.
    """
    lines = ["alterparam weights_on = 0", "alterparam aggressor_delay_ps = 20000", *RESTART]
    for code in range(32):
        lines += set_code(UNITY_SOURCES, code) + set_code(CANCELLER_UNITY_SOURCES, code)
        lines += far_end_step(UNITY_STEP, "0.2n 30p 30p 100n 200n") + [
            "tran 1p 2.6n 0 2p",
            f"let out = {difference(SUM_OUTPUT)}",
            f"let victim = {difference(CTLE_OUTPUT)}",
            "meas tran out_before find out at=0.15n",
            "meas tran out_after find out at=2.5n",
            "meas tran victim_before find victim at=0.15n",
            "meas tran victim_after find victim at=2.5n",
            "let gain = (out_after - out_before)/(victim_after - victim_before)",
            f"echo \"{code} $&gain\" >> unity.dat",
        ]
    return lines


def sweep_tap_gain():
    """FIR output against the middle tap's code, taps held at their DC level."""
    lines = ["alterparam weights_on = 1", "alterparam weight0 = 0", "alterparam weight1 = 0",
             "alterparam weight2 = 0", *RESTART]
    for code in range(-31, 32):
        lines += set_code(WEIGHT1_SOURCES, code, signed=True) + [
            "op",
            f"let gain = {difference(FIR_OUTPUT, CANCELLER)}",
            f"echo \"{code} $&gain\" >> gain.dat",
        ]
    return lines


def sweep_delay():
    """Middle tap delay from the serialiser copy's first edge, against code.

    Each code is set by a parameter and a reset: a transient after altering
    the code sources in place has crashed ngspice.
    """
    lines = ["alterparam weights_on = 0"]
    for code in DELAY_CODES:
        lines += [
            f"alterparam delay_code = {code}",
            *RESTART,
            "tran 1p 0.6n 0 2p",
            f"let tap = {difference(MIDDLE_TAP, CANCELLER)}",
            "meas tran edge when tap=0 cross=1",
            f"echo \"{code} $&edge\" >> delay.dat",
        ]
    return lines


def sweep_peaking():
    """Victim pulse response at the summation output for every peaking code.

    The aggressor driver is held still by launching it after the run ends.
    Each far-end source steps 0.25 V away from its own DC level, the two in
    opposite directions, for a pulse of 0.5 V differential at the far end.
    """
    lines = ["alterparam weights_on = 0", "alterparam tx_latency_ps = 20000"]
    for code in range(4):
        lines += [f"alterparam peaking = {code}", *RESTART]
        lines += far_end_step(0.25, "1n 30p 30p 70p 100n")
        lines += ["tran 1p 4n 0 2p", f"let out = {difference(SUM_OUTPUT)}", f"wrdata pulse{code}.dat out"]
    return lines


def deck(circuit, lines):
    return (circuit + ".csparam code_high = {vdd}\n.control\nset num_threads=1\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


class Runner:
    """Runs control sections on the bench circuit, `jobs` ngspice runs at a time."""

    def __init__(self, folder, header, netlist, resume=False, jobs=2):
        if jobs < 1:
            raise FitError("at least one ngspice run at a time")
        self.jobs = jobs
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = Path(header), Path(netlist)
        self.resume = resume
        self.circuit = circuit_of(BENCH.read_text())
        check_circuit(self.circuit)
        sim.spiceinit(self.folder)

    def run(self, jobs):
        """Run (name, control lines, output files) jobs; with resume, skip finished ones."""
        decks = []
        for name, lines, outputs in jobs:
            done = self.folder / f"{name}.done"
            if self.resume and done.exists() and all((self.folder / out).exists() for out in outputs):
                continue
            done.unlink(missing_ok=True)
            for out in outputs:
                (self.folder / out).unlink(missing_ok=True)
            decks.append(sim.write_deck(self.folder, name, deck(self.circuit, lines), self.header, self.netlist))
        try:
            sim.run_decks(decks, self.jobs, check=self._finished)
        except sim.BenchError as error:
            raise FitError(str(error)) from None

    @staticmethod
    def _finished(deck, run):
        sim.checked(run, deck)
        deck.with_suffix(".done").touch()

    def wave(self, name):
        time, value = read_wave(self.folder / name)
        return last_period(time, value, PERIOD, SAMPLE)

    def table(self, name):
        data = read_columns(self.folder / name)
        return data[:, 0].astype(int), data[:, 1]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def tap_runs(runner, codes, tag):
    """Zero-weight output and each tap's contribution at the reference code."""
    off = dict(codes, weights_on=0, weight0=0, weight1=0, weight2=0)
    jobs = [(f"{tag}_base", tran_to(f"{tag}_base.dat", off), [f"{tag}_base.dat"])]
    for tap in range(3):
        single = dict(codes, weights_on=1, weight0=0, weight1=0, weight2=0)
        single[f"weight{tap}"] = REFERENCE_CODE
        jobs.append((f"{tag}_tap{tap}", tran_to(f"{tag}_tap{tap}.dat", single), [f"{tag}_tap{tap}.dat"]))
    runner.run(jobs)
    base = runner.wave(f"{tag}_base.dat")
    responses = np.array([runner.wave(f"{tag}_tap{tap}.dat") - base for tap in range(3)])
    return base, responses


def search(runner, codes, log=print, given=()):
    """Peaking, unity code, alignment delay and tap codes, each found on transistors.

    A peaking or unity code named in `given` is taken from `codes` and not
    searched, which saves its sweep.
    """
    tables = ([] if "unity" in given else sweep_unity()) + sweep_tap_gain()
    pulses = ([] if "peaking" in given else sweep_peaking()) + sweep_delay()
    runner.run([("tables", tables, ([] if "unity" in given else ["unity.dat"]) + ["gain.dat"]),
                ("pulses", pulses, ([] if "peaking" in given else [f"pulse{code}.dat" for code in range(4)])
                 + ["delay.dat"])])
    if "peaking" in given:
        log(f"peaking code {codes['peaking']}, as given")
    else:
        eyes = []
        for code in range(4):
            time, wave = read_wave(runner.folder / f"pulse{code}.dat")
            eyes.append(inner_eye(time, wave, 100e-12))
        codes = dict(codes, peaking=int(np.argmax(eyes)))
        log("inner eye by peaking code " + ", ".join(f"{1e3 * eye:.1f}" for eye in eyes)
            + f" mV, peaking code {codes['peaking']}")
    if "unity" in given:
        log(f"unity code {codes['unity']}, as given")
    else:
        unity_codes, unity_gains = runner.table("unity.dat")
        codes["unity"] = nearest_code(unity_codes, unity_gains, 1.0)
        log(f"unity code {codes['unity']}, gain {unity_gains[list(unity_codes).index(codes['unity'])]:.3f}")
    gain_codes, gains = gain_table(*runner.table("gain.dat"))
    delay_codes, delays = delay_table(*runner.table("delay.dat"))

    base, responses = tap_runs(runner, codes, "first")
    shift, weights, _ = best_shift(base, responses, SHIFTS_PS * 1e-12 / SAMPLE)
    wanted = np.interp(codes["delay_code"], delay_codes, delays) + shift * SAMPLE
    if not delays.min() <= wanted <= delays.max():
        raise FitError(f"the coupled path needs {wanted * 1e12:.0f} ps, outside the delay range")
    order = np.argsort(delays)
    start = codes["delay_code"]
    codes["delay_code"] = int(round(np.interp(wanted, delays[order], delay_codes[order])))
    log(f"best shift {shift * SAMPLE * 1e12:+.1f} ps, delay code {codes['delay_code']}")

    if codes["delay_code"] != start:
        base, responses = tap_runs(runner, codes, "second")
    weights = fit(base, responses)
    optimum = suppression_db(base, residual(base, responses, weights))
    linear = linearity(runner, responses)
    linear_weights = fit(base, linear)
    linear_optimum = suppression_db(base, residual(base, linear, linear_weights))
    log("nonlinear part " + ", ".join(f"{nonlinear_db(r, l):.1f}" for r, l in zip(responses, linear))
        + f" dB below each tap; optimum {optimum:.1f} dB, with linear taps {linear_optimum:.1f} dB")
    chosen = quantise(base, responses, [REFERENCE_CODE] * 3, gain_codes, gains, weights)
    gain_of = dict(zip(gain_codes.tolist(), gains))
    scale = [gain_of[code] / gain_of[REFERENCE_CODE] for code in chosen]
    predicted = residual(base, responses, scale)
    log(f"weights {np.round(weights, 3).tolist()} -> codes {chosen}, "
        f"predicted {suppression_db(base, predicted):.1f} dB")
    codes.update(weight0=chosen[0], weight1=chosen[1], weight2=chosen[2])

    on = dict(codes, weights_on=1)
    runner.run([("confirm", tran_to("confirm.dat", on), ["confirm.dat"])])
    final = runner.wave("confirm.dat")
    log(f"combined run {1e3 * peak_to_peak(base):.1f} -> {1e3 * peak_to_peak(final):.1f} mVppd, "
        f"{suppression_db(base, final):.1f} dB")
    figures = {
        "suppression_db": suppression_db(base, final),
        "optimum_db": optimum,
        "linear_optimum_db": linear_optimum,
    }
    for tap, (response, part) in enumerate(zip(responses, linear)):
        figures[f"tap{tap}_nonlinear_db"] = nonlinear_db(response, part)
    return codes, figures


def linearity(runner, responses):
    """The linear part of each tap response, against the serialiser copy's bits.

    The last period starts a whole number of periods after the source's own
    start, so it begins on the source's first bit once the aggressor delay is
    a whole number of bits.
    """
    codes = bench_codes(runner.circuit)
    delay_ps = codes.get("aggressor_delay_ps", 0)
    if delay_ps % 100:
        raise FitError("the linearity check needs an aggressor delay of whole bits")
    bits = np.roll(pwl_bits(SOURCES.read_text(), "vserp"), delay_ps // 100)
    start = int(round((STOP - PERIOD) / 100e-12))
    bits = np.roll(bits, -start)
    per_bit = int(round(100e-12 / SAMPLE))
    return np.array([linear_part(response, bits, per_bit) for response in responses])


def main(argv):
    parser = argparse.ArgumentParser(description="hand-set canceller codes from transistor runs")
    parser.add_argument("--folder", type=Path, required=True, help="run folder")
    parser.add_argument("--header", type=Path, required=True, help="corner header")
    parser.add_argument("--netlist", type=Path, required=True, help="leaf-cell netlist")
    parser.add_argument("--resume", action="store_true", help="keep runs finished in the folder")
    parser.add_argument("--tx-latency-ps", type=int, help="local transmitter latency in place of the bench's")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--delay-code", type=int, help="first delay code in place of the bench's")
    parser.add_argument("--peaking", type=int, help="peaking code to keep, with no peaking search")
    parser.add_argument("--unity", type=int, help="unity code to keep, with no unity search")
    args = parser.parse_args(argv)
    codes = {name: value for name, value in bench_codes(BENCH.read_text()).items()
             if name in ("delay_code", "peaking", "unity")}
    given = []
    if args.tx_latency_ps is not None:
        codes["tx_latency_ps"] = args.tx_latency_ps
    if args.delay_code is not None:
        codes["delay_code"] = args.delay_code
    for name in ("peaking", "unity"):
        if getattr(args, name) is not None:
            codes[name] = getattr(args, name)
            given.append(name)
    try:
        runner = Runner(args.folder, args.header, args.netlist, args.resume, args.jobs)
        codes, figures = search(runner, codes, given=given)
    except (FitError, OSError) as error:
        print(f"fit_weights.py: {error}", file=sys.stderr)
        return 1
    for name in ("delay_code", "weight0", "weight1", "weight2", "peaking", "unity"):
        print(f"{name} = {codes[name]}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
