#!/usr/bin/env python3
# ==============================================================================
# logic.py  logic bench: synthesis, reset test, cases around the model
# ==============================================================================
"""Builds and runs everything in its run folder ($SIGNOFF_DIR, or --out).

Yosys synthesises vx_ctrl and must report no latch. Icarus holds vx_ctrl in
reset with known inputs, releases it and counts unknown output bits.
Verilator builds the testbench around the slice model once, and each case
runs it with its own plusargs. A case passes when the testbench reports no
missed check and the checks made here on its results hold.
"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# one BLAS thread, as every simulation of the project
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches import patterns, sim  # noqa: E402
from model import params as pf  # noqa: E402
from model import superpose  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

RTL = ["vx_canceller_pkg", "vx_multiply", "vx_gearbox", "vx_prbs", "vx_offset_cal", "vx_regs", "vx_seq",
       "vx_phase_sweep", "vx_lag_search", "vx_tap_solver", "vx_delay_search", "vx_canceller_train", "vx_ctrl"]
CASES_DIR = ROOT / "tests" / "cases"
PARAMS = {"tt": "model_params_tt.txt", "cold": "model_params_cold.txt", "hot": "model_params_hot.txt"}

SEED = 3
SEEDS = (3, 4, 5, 6, 7, 8, 9, 10)
LAG_WINDOW = 40
DELAY_TARGETS = {"delay_early": 12, "delay_middle": 64, "delay_late": 115}
TRIM_HIGH, TRIM_LOW = 63, 64   # trim codes run from -TRIM_LOW to TRIM_HIGH
WIDE_FRACTION = 0.9            # offsets of the wide calibration case against the ends of the range

# Trained codes may lose at most 1 dB of the model's quiet suppression
# against its integer optimum. At fast the model's best codes give 13.6 dB
# on transistors, 1.6 dB over the specification's 12 dB, and 0.6 dB of that
# is kept for the spread between the model and the transistors.
TOLERANCE_DB = 1.0

RAIL_EXCESS = 1.1              # largest least-squares weight of the rail case against code 31's gain
APART_GAIN = 3.0               # smallest least-squares weight of the apart case, LSB
APART_WINDOW_DB = 3.0          # the apart case's code lies this close to the best code's optimum
APART_LEAST = 2                # smallest trained weight magnitude of the apart case
SEARCH_SPAN = 3                # codes searched either side of the box optimum, per weight
FIT_TAU_PS = np.arange(-50.0, 50.0, 10.0)     # instants of the least-squares fit
UI_TAU_PS = np.arange(-50.0, 50.0, 5.0)       # instants of the residual energy
RUN_US = 5
HOT_AT_US = 750
TRACK_RUN_US = 150
QUICK = "+quick_lag"           # the training cases' shorter phase sweep and lag groups


TRAINING_CASES = ["delay_early", "delay_middle", "delay_late", "weights_apart", "weight_rail", "tracking"]
CASE_NAMES = [
    "prbs7", "prbs31", "gearbox_monitor", "timeouts_early", "calibration", "calibration_fail",
    "calibration_wide", "timeouts_training", "restart", "hand_write", "lag_low_end", "lag_high_end", "lag_seed6", "lag_seed7",
    "lag_seed8",
] + [f"{case}_seed{seed}" for case in TRAINING_CASES for seed in SEEDS]


class LogicError(RuntimeError):
    """A tool failed or its output could not be read."""


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

CASE_LINE = re.compile(r"^case (\S+) (PASS|FAIL) misses = (\d+)$")
CHECK_LINE = re.compile(r"^check (pass|FAIL) (.+)$")
RESULT_LINE = re.compile(r"^result (\w+) = (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = ([-+]?\d+)$")


def parse_run(text):
    """Verdict, checks and results of one testbench run."""
    found = []
    checks = []
    results = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise LogicError(f"garbled case line: {line!r}")
            found.append((match.group(1), match.group(2) == "PASS", int(match.group(3))))
        elif line.startswith("check "):
            match = CHECK_LINE.match(line)
            if not match:
                raise LogicError(f"garbled check line: {line!r}")
            checks.append((match.group(1) == "pass", match.group(2)))
        elif line.startswith("result "):
            match = RESULT_LINE.match(line)
            if not match:
                raise LogicError(f"garbled result line: {line!r}")
            results.setdefault(match.group(1), []).append(match.group(2).strip())
    if len(found) != 1:
        raise LogicError(f"expected one case line, found {len(found)}")
    name, passed, misses = found[0]
    failed = sum(1 for ok, _ in checks if not ok)
    if failed != misses or passed != (misses == 0):
        raise LogicError(f"case {name}: verdict and checks disagree ({failed} failed, {misses} reported)")
    return {"name": name, "passed": passed, "checks": checks, "results": results}


def result_number(run, key, index=-1):
    values = run["results"].get(key)
    if not values:
        raise LogicError(f"case {run['name']}: no result {key}")
    try:
        return float(values[index])
    except ValueError:
        raise LogicError(f"case {run['name']}: result {key} is not a number: {values[index]!r}") from None


def result_numbers(run, key, index=-1):
    values = run["results"].get(key)
    if not values:
        raise LogicError(f"case {run['name']}: no result {key}")
    try:
        return [int(field) for field in values[index].split()]
    except ValueError:
        raise LogicError(f"case {run['name']}: result {key} is not a list of integers") from None


def parse_figure(text, name):
    """The single `name = integer` line of a tool's output."""
    values = [int(match.group(2)) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def parse_cells(log_text):
    """Cell count of the last statistics in a Yosys log."""
    counts = re.findall(r"^\s*(\d+)\s+cells\s*$", log_text, re.M)
    if not counts:
        raise LogicError("no cell count in the Yosys log")
    return int(counts[-1])


def latch_cells(log_text):
    """Latch cells named in the last statistics of a Yosys log."""
    start = log_text.rfind("Printing statistics")
    if start < 0:
        raise LogicError("no statistics in the Yosys log")
    return sum(int(count) for count, cell in re.findall(r"^\s*(\d+)\s+\$_?(\w*latch\w*|sr\w*)\s*$",
                                                         log_text[start:], re.M | re.I))


# ------------------------------------------------------------------------------
# Model arithmetic
# ------------------------------------------------------------------------------

def codes_of(params, delay=64, taps=(0, 0, 0), h1=0):
    unity = int(round(params["unity_code"]))
    return {"delay": int(delay), "taps": [int(w) for w in taps], "victim": unity, "canceller": unity, "h1": h1}


def h1_code(params):
    """DFE threshold code from the victim's first post-cursor at the data instant."""
    codes = codes_of(params)
    first, values = superpose.cursors(params, codes, params["aggressor_delay_ps"])
    main = superpose.main_cursor(params, codes) - first
    return int(round(1e3 * values[main + 1] / params["thr_lsb_mv"]))


def register_args(params):
    """Plusargs of the codes that the host writes from a parameter file before a bring-up."""
    unity = int(round(params["unity_code"]))
    return [f"+h1={h1_code(params)}", f"+victim_code={unity}", f"+canceller_code={unity}",
            f"+train_code={training_code(params)}"]


def training_gain(params, bits=2000):
    """NEXT gain of the adaptation's samples against the quiet victim path.

    The adaptation samples the monitor on a one after a one, across the UI,
    where the victim path compresses and passes the NEXT at less than its
    quiet gain. The gain is the least-squares ratio of the NEXT as the
    compressed path passes it to the NEXT at the victim's own VGA gain.
    """
    codes = codes_of(params)
    victim_bits = np.array(patterns.prbs7(bits, seed=0x7F))
    aggressor = 2.0 * np.array(patterns.prbs31(bits, seed=0x2545F491)) - 1.0
    victim = 2.0 * victim_bits - 1.0
    main = superpose.main_cursor(params, codes)
    decisions = np.arange(200, bits)
    ones = (victim_bits[decisions - main] == 1) & (victim_bits[decisions - main - 1] == 1)
    quiet = superpose.gain(params, "victim_gain", codes["victim"])
    passed = linear = 0.0
    for tau in FIT_TAU_PS:
        streams = superpose.stream_cursors(params, codes, params["aggressor_delay_ps"], tau)
        own = superpose.superposed(*streams["victim"], victim, bits)
        next_v = superpose.superposed(*streams["next"], aggressor, bits)
        silent = np.zeros(bits)
        through = (superpose.slicer_input(params, codes, own, next_v, silent)
                   - superpose.slicer_input(params, codes, own, silent, silent))[decisions][ones]
        reference = quiet * next_v[decisions][ones]
        passed += float(np.dot(through, reference))
        linear += float(np.dot(reference, reference))
    if linear <= 0.0:
        raise LogicError("no NEXT at the adaptation's samples")
    return passed / linear


def training_code(params):
    """Canceller VGA code for the delay search and the adaptation (TRAINGAIN).

    The largest code whose gain against the unity code's is at most the
    training samples' NEXT gain. Rounding down was kept because the
    adaptation also settles a little short of the least-squares weights.
    """
    table = np.asarray(params["victim_gain"], dtype=float)
    if table.shape != (63,) or not np.all(np.isfinite(table)):
        raise LogicError("victim_gain must hold 63 finite values")
    unity = int(round(params["unity_code"]))
    ratio = training_gain(params)
    fits = [code for code in range(1, 32) if table[code + 31] <= ratio * table[unity + 31]]
    if not fits:
        raise LogicError(f"no canceller code at or below {ratio:.3f} of the unity gain")
    return max(fits)


def aggressor_cursors(params, delay, taps, tau):
    codes = codes_of(params, delay, taps)
    return superpose.cursors(params, codes, params["aggressor_delay_ps"], tau, aggressor=True)[1]


def weight_codes(params, gains):
    """Tap codes whose weight gains lie nearest the given gains in LSB."""
    table = np.asarray(params["weight_gain"], dtype=float)
    gains = np.atleast_1d(np.asarray(gains, dtype=float))
    if table.shape != (63,) or not np.all(np.isfinite(table)):
        raise LogicError("weight_gain must hold 63 finite values")
    if not np.all(np.isfinite(gains)):
        raise LogicError("a weight gain is not finite")
    return np.array([int(np.argmin(np.abs(table - gain))) - 31 for gain in gains])


def fitted_weights(params, delay):
    """Least-squares tap weights against the NEXT over instants across the UI."""
    rows, target = [], []
    for tau in FIT_TAU_PS:
        base = aggressor_cursors(params, delay, (0, 0, 0), tau)
        units = []
        for tap in range(3):
            taps = [0, 0, 0]
            taps[tap] = 1
            units.append(aggressor_cursors(params, delay, taps, tau) - base)
        rows.append(np.stack(units, axis=1))
        target.append(-base)
    weights, *_ = np.linalg.lstsq(np.concatenate(rows), np.concatenate(target), rcond=None)
    return weights


def suppression(params, delay, taps):
    """NEXT energy over the UI against the residual with these codes, in dB.

    Every cursor at every instant across the UI counts, so the figure does
    not hang on where one instant falls against the NEXT pulse.
    """
    base = residual = 0.0
    for tau in UI_TAU_PS:
        base += float(np.sum(aggressor_cursors(params, delay, (0, 0, 0), tau) ** 2))
        residual += float(np.sum(aggressor_cursors(params, delay, taps, tau) ** 2))
    if base <= 0 or residual <= 0:
        raise LogicError("no NEXT or no residual in the model")
    return 10 * math.log10(base / residual)


def fit_problem(params, delay):
    """Residual energy over the UI as a quadratic in the three tap gains.

    Returns (A, b, c) with energy(g) = g A g + 2 b g + c, g in LSB of weight
    gain, over the cursors at every instant of UI_TAU_PS.
    """
    unit = float(pf_code_table(params, 1))
    if unit <= 0:
        raise LogicError("weight gain of code 1 is not positive")
    rows, target = [], []
    for tau in UI_TAU_PS:
        base = aggressor_cursors(params, delay, (0, 0, 0), tau)
        units = []
        for tap in range(3):
            taps = [0, 0, 0]
            taps[tap] = 1
            units.append((aggressor_cursors(params, delay, taps, tau) - base) / unit)
        rows.append(np.stack(units, axis=1))
        target.append(base)
    matrix, base = np.concatenate(rows), np.concatenate(target)
    return matrix.T @ matrix, matrix.T @ base, float(base @ base)


def pf_code_table(params, code):
    table = np.asarray(params["weight_gain"], dtype=float)
    if table.shape != (63,) or not np.all(np.isfinite(table)):
        raise LogicError("weight_gain must hold 63 finite values")
    return table[code + 31]


def problem_db(problem, gains):
    matrix, vector, constant = problem
    gains = np.asarray(gains, dtype=float)
    residual = float(gains @ matrix @ gains + 2 * vector @ gains + constant)
    if constant <= 0 or residual <= 0:
        raise LogicError("no NEXT or no residual in the model")
    return 10 * math.log10(constant / residual)


def box_optimum(problem, low, high):
    """Gains that minimise the quadratic inside the box [low, high] on each tap.

    Every choice of free taps and taps held at either bound is solved, and the
    feasible choice of least energy is kept.
    """
    matrix, vector, _ = problem
    best = None
    for pattern in np.ndindex(3, 3, 3):
        gains = np.zeros(3)
        free = [tap for tap in range(3) if pattern[tap] == 0]
        for tap in range(3):
            if pattern[tap] == 1:
                gains[tap] = low
            elif pattern[tap] == 2:
                gains[tap] = high
        if free:
            held = [tap for tap in range(3) if tap not in free]
            rhs = -vector[free] - matrix[np.ix_(free, held)] @ gains[held]
            try:
                gains[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs)
            except np.linalg.LinAlgError:
                continue
        if np.any(gains < low - 1e-9) or np.any(gains > high + 1e-9):
            continue
        energy = float(gains @ matrix @ gains + 2 * vector @ gains)
        if best is None or energy < best[0]:
            best = (energy, gains)
    if best is None:
        raise LogicError("no box optimum")
    return best[1]


def optimum_codes(params, delay):
    """Integer least-squares optimum of the tap codes within the -31..31 rail.

    Codes map to gains through the model's weight gain table. The search
    starts at the codes nearest the box optimum and moves its window until
    the best set lies inside it.
    """
    table = np.asarray(params["weight_gain"], dtype=float)
    weight_codes(params, [0.0])
    problem = fit_problem(params, delay)
    centre = weight_codes(params, box_optimum(problem, table[0], table[62]))
    for _ in range(8):
        spans = [range(max(-31, code - SEARCH_SPAN), min(31, code + SEARCH_SPAN) + 1) for code in centre]
        best = None
        for codes in itertools.product(*spans):
            figure = problem_db(problem, table[np.array(codes) + 31])
            if best is None or figure > best[0]:
                best = (figure, np.array(codes))
        inside = all(abs(code - middle) < SEARCH_SPAN or abs(code) == 31
                     for code, middle in zip(best[1], centre))
        if inside:
            return best[1], best[0]
        centre = best[1]
    raise LogicError(f"the integer optimum at code {delay} did not settle")


def best_delay(params):
    """Delay code of the model's integer optimum, with its suppression and codes."""
    best = None
    for delay in range(128):
        codes, figure = optimum_codes(params, delay)
        if best is None or figure > best[1]:
            best = (delay, figure, codes)
    return best


# ------------------------------------------------------------------------------
# Quiet suppression
# ------------------------------------------------------------------------------
# The training cases are judged by the figure of the suppression row as the
# model gives it: NEXT peak to peak over one PRBS7 period with the victim
# quiet, at the trained codes against the weights zeroed, with both VGAs at
# the unity code.

def quiet_codes(params, delay, taps):
    codes = codes_of(params, delay, taps, h1_code(params))
    codes["peak"] = int(params["ctle_peak"])
    return codes


def quiet_suppression(params, delay, taps):
    return superpose.model_suppression(params, quiet_codes(params, delay, taps))[2]


def quiet_problem(params):
    """The NEXT waveform with the weights zeroed and each tap's waveform per LSB at the reference line.

    A tap's waveform at another delay code is the same periodic waveform
    later by the line's extra delay.
    """
    symbols = 2 * np.asarray(patterns.prbs7(127, seed=superpose.SUPPRESSION_SEED), dtype=float) - 1
    reference = int(params["tap_ref_delay_code"])
    time_ps, off = superpose.aggressor_waveform(params, quiet_codes(params, reference, (0, 0, 0)), symbols)
    unit = float(pf_code_table(params, 1))
    taps = []
    for tap in range(3):
        weights = [0, 0, 0]
        weights[tap] = 1
        _, wave = superpose.aggressor_waveform(params, quiet_codes(params, reference, weights), symbols)
        taps.append((wave - off) / unit)
    return time_ps, off, np.array(taps)


def quiet_search(params, problem, delay, span=2):
    """Integer codes within the rail of the least peak-to-peak residual at one delay code.

    The search covers span codes either side of the codes nearest the
    least-squares gains, each clipped to -31..31.
    """
    time_ps, off, taps = problem
    period = time_ps[-1] - time_ps[0] + (time_ps[1] - time_ps[0])
    line = params["delay_ps"][delay] - params["delay_ps"][int(params["tap_ref_delay_code"])]
    shifted = np.array([np.interp(time_ps - line, time_ps, wave, period=period) for wave in taps]).T
    gains, *_ = np.linalg.lstsq(shifted, -off, rcond=None)
    table = np.asarray(params["weight_gain"], dtype=float)
    centre = weight_codes(params, np.clip(gains, table[0], table[62]))
    spans = [range(max(-31, code - span), min(31, code + span) + 1) for code in centre]
    sets = np.array(list(itertools.product(*spans)))
    residual = off[:, None] + shifted @ table[sets + 31].T
    spread = np.ptp(residual, axis=0)
    best = int(np.argmin(spread))
    return sets[best], 20 * math.log10(np.ptp(off) / spread[best])


def best_quiet_delay(params, refine=3):
    """Delay code and codes of the model's best quiet suppression, within the rail.

    Every code is searched on the shifted waveforms, and the best few are
    measured again by the model's own figure.
    """
    problem = quiet_problem(params)
    found = sorted(((quiet_search(params, problem, delay)[1], delay) for delay in range(128)), reverse=True)
    best = None
    for _, delay in found[:refine]:
        codes, _ = quiet_search(params, problem, delay)
        figure = quiet_suppression(params, delay, codes)
        if best is None or figure > best[1]:
            best = (delay, figure, codes)
    return best, problem


def quiet_optimum_at(params, problem, delay):
    codes, _ = quiet_search(params, problem, delay)
    return codes, quiet_suppression(params, delay, codes)


def shifted_params(params, shift_ps):
    """The same slice with the coupled path shift_ps later."""
    moved = dict(params)
    moved["next_t0_ps"] = params["next_t0_ps"] + shift_ps
    return moved


def tap_scaled_params(params, factor):
    """The same slice with the three tap responses scaled by factor."""
    scaled = dict(params)
    for tap in range(3):
        scaled[f"tap{tap}_pulse"] = np.asarray(params[f"tap{tap}_pulse"], dtype=float) * factor
    return scaled


def apart_delay(params, best, best_db):
    """Delay code nearest the best whose least-squares weights all clear APART_GAIN.

    Only codes whose integer optimum lies within APART_WINDOW_DB of the best
    count. Returns the code, its least-squares gains, its optimum codes and
    their suppression.
    """
    found = None
    for delay in range(128):
        gains = fitted_weights(params, delay)
        if np.min(np.abs(gains)) < APART_GAIN:
            continue
        codes, figure = optimum_codes(params, delay)
        if figure < best_db - APART_WINDOW_DB:
            continue
        if found is None or abs(delay - best) < abs(found[0] - best):
            found = (delay, gains, codes, figure)
    if found is None:
        raise LogicError("no delay code needs all three weights apart from zero")
    return found


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run_tool(command, folder, log_name, cwd=None):
    result = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    return result.returncode, text


def synthesise(folder):
    code, text = run_tool(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(ROOT / "rtl" / "synth.ys")],
                          folder, "yosys.out", cwd=ROOT)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    if code != 0:
        raise LogicError(f"Yosys failed (exit {code}), see {folder / 'yosys.out'}")
    if re.search(r"^ERROR", log, re.M):
        raise LogicError("Yosys log holds an error")
    latches = latch_cells(log)
    if latches:
        raise LogicError(f"synthesis left {latches} latch cells")
    return parse_cells(log)


def reset_test(folder):
    sources = [str(ROOT / "benches" / "logic" / "reset_test.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    code, _ = run_tool(["iverilog", "-g2012", "-o", str(folder / "reset_test.vvp"), "-s", "reset_test"] + sources,
                       folder, "iverilog.log")
    if code != 0:
        raise LogicError(f"Icarus compile failed, see {folder / 'iverilog.log'}")
    code, text = run_tool(["vvp", "-n", str(folder / "reset_test.vvp")], folder, "reset_test.log")
    if code != 0 or "error" in text.lower():
        raise LogicError(f"reset test failed, see {folder / 'reset_test.log'}")
    if parse_figure(text, "output_bits") < 300:
        raise LogicError("reset test watched too few output bits")
    return parse_figure(text, "unknown_outputs")


def build_bench(folder):
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    sources += [str(ROOT / "model" / "vx_model.sv"), str(ROOT / "benches" / "logic" / "tb_logic.sv")]
    command = ["verilator", "--binary", "-O3", "--x-assign", "fast", "--x-initial", "fast", "--build-jobs", "2", "--timing", "--timescale", "1ps/1ps", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-I" + str(ROOT / "model"), "--top-module", "tb_logic", "-Mdir", str(folder / "obj"), "-o", "tb_logic",
               "-CFLAGS", "-O2"] + sources
    code, _ = run_tool(command, folder, "verilator.log")
    binary = folder / "obj" / "tb_logic"
    if code != 0 or not binary.is_file():
        raise LogicError(f"Verilator build failed, see {folder / 'verilator.log'}")
    return binary


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, binary, params_dir, seed=SEED):
        self.folder = folder
        self.binary = binary
        self.params_dir = params_dir
        self.seed = seed
        self.outcomes = []

    def params_path(self, key):
        path = self.params_dir / PARAMS[key]
        if not path.is_file():
            raise LogicError(f"no model parameter file {path}")
        return path

    def derived(self, name, params, note):
        path = self.folder / f"{name}_params.txt"
        pf.write(path, params, header=[f"written by benches/logic.py: {note}"])
        return path

    def simulate(self, case, tb_case, params_path, *plusargs, seed=None):
        seed = self.seed if seed is None else seed
        command = [str(self.binary), f"+case={tb_case}", f"+seed={seed}", f"+params={params_path}", *plusargs]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{case}.log").write_text(" ".join(command) + "\n" + text)
        if result.returncode != 0:
            raise LogicError(f"testbench exited with {result.returncode}")
        if re.search(r"%(Error|Fatal)", text):
            raise LogicError("testbench or model reported an error")
        return parse_run(text)

    def record(self, case, function):
        notes = []
        try:
            passed = function(notes)
        except (LogicError, ValueError, KeyError) as error:
            passed = False
            notes.append(str(error))
        self.outcomes.append((case, passed, notes))
        print(f"case {case}: {'pass' if passed else 'FAIL'}" + (f" ({'; '.join(notes)})" if notes else ""))
        sys.stdout.flush()


def tb_verdict(run, notes):
    for ok, text in run["checks"]:
        if not ok:
            notes.append(text)
    return run["passed"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--out", help="run folder, when not run by signoff")
    parser.add_argument("--params-dir", default=str(CASES_DIR), help="folder of the model parameter files")
    parser.add_argument("--seed", type=int, default=SEED, help="model seed of the cases that do not set their own")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        raise SystemExit("logic.py: no run folder (SIGNOFF_DIR or --out)")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # synthesis and reset test
    cells = synthesise(folder)
    unknown = reset_test(folder)
    binary = build_bench(folder)
    bench = Bench(folder, binary, Path(args.params_dir), args.seed)
    record = bench.record

    # ----------------------------------------------------------------------
    # Cases without the model's loops
    # ----------------------------------------------------------------------

    # Every case runs the testbench, which holds the model, so a missing
    # typical-corner file leaves every case as a miss. The tracking case
    # alone reads the cold and hot files, and misses without them.
    missing = [PARAMS["tt"]] if not (bench.params_dir / PARAMS["tt"]).is_file() else []
    if missing:
        for case in CASE_NAMES:
            bench.outcomes.append((case, False, [f"no model parameter file {', '.join(missing)}"]))
            print(f"case {case}: FAIL (no model parameter file {', '.join(missing)} in {bench.params_dir})")
        report(bench, cells, unknown, None, started)
        return 1

    tt_path = bench.params_path("tt")
    tt = pf.read(tt_path)
    h1 = register_args(tt)

    for name in ("prbs7", "prbs31", "gearbox_monitor", "timeouts_early"):
        record(name, lambda notes, name=name: tb_verdict(bench.simulate(name, name, tt_path), notes))

    # ----------------------------------------------------------------------
    # Calibration and time-outs around the model
    # ----------------------------------------------------------------------

    record("calibration", lambda notes: tb_verdict(bench.simulate("calibration", "calibration", tt_path, seed=5),
                                                   notes))

    def calibration_fail(notes):
        beyond = 1.5 * TRIM_LOW * tt["trim_lsb_mv"]
        run = bench.simulate("calibration_fail", "calibration_fail", tt_path, f"+offset2_mv={beyond:.2f}")
        ok = tb_verdict(run, notes)
        if result_number(run, "fail_unit") != 2:
            notes.append("wrong failing unit")
            ok = False
        return ok

    record("calibration_fail", calibration_fail)

    # Offsets near both ends of the trim range. The monitor's walk to the low
    # end is the longest of the search, so the case guards TO_OFFSET.
    def calibration_wide(notes):
        lsb = tt["trim_lsb_mv"]
        offsets = [WIDE_FRACTION * lsb * code for code in (TRIM_HIGH, -TRIM_LOW, TRIM_HIGH, -TRIM_LOW, -TRIM_LOW)]
        forced = [f"+offset{unit}_mv={offset:.2f}" for unit, offset in enumerate(offsets)]
        run = bench.simulate("calibration_wide", "calibration", tt_path, *forced, seed=5)
        ok = tb_verdict(run, notes)
        trims = [int(result_number(run, f"unit{unit}_trim")) for unit in range(5)]
        notes.append(f"trims {trims} in {result_number(run, 'calibration_us'):.1f} us "
                     f"of {result_number(run, 'offset_timeout_us'):.1f}")
        return ok

    record("calibration_wide", calibration_wide)
    record("timeouts_training", lambda notes: tb_verdict(
        bench.simulate("timeouts_training", "timeouts_training", tt_path, *h1), notes))

    # Design review R24: restarts after every state's time-out, and codes
    # written by hand in mission with tracking off
    record("restart", lambda notes: tb_verdict(bench.simulate("restart", "restart", tt_path, *h1), notes))
    record("hand_write", lambda notes: tb_verdict(bench.simulate("hand_write", "hand_write", tt_path, *h1), notes))

    # ----------------------------------------------------------------------
    # Lag at the window ends and at several start states
    # ----------------------------------------------------------------------

    def lag_case(name, seed, end):
        def body(notes):
            agg_lag = 0
            if end:
                probe = bench.simulate(f"{name}_probe", "probe", tt_path, seed=seed)
                lags = [int(value) for value in probe["results"].get("probe_lag", [])]
                if not lags:
                    raise LogicError("probe found no NEXT cursor")
                agg_lag = LAG_WINDOW - max(lags) if end > 0 else -LAG_WINDOW - min(lags)
                notes.append(f"agg_lag {agg_lag}")
            run = bench.simulate(name, "bringup", tt_path, *h1, "+stop_state=5", f"+agg_lag={agg_lag}", seed=seed)
            notes.append(f"lag {int(result_number(run, 'lag_found'))}")
            return tb_verdict(run, notes)
        record(name, body)

    lag_case("lag_low_end", 11, -1)
    lag_case("lag_high_end", 12, +1)
    for seed in (6, 7, 8):
        lag_case(f"lag_seed{seed}", seed, 0)

    # ----------------------------------------------------------------------
    # Coupled-path delay, weights, the rail and tracking at every seed
    # ----------------------------------------------------------------------
    # Each case's parameters and integer optimum are found once, and the
    # same case then runs at each seed of SEEDS.

    base_code, _, _ = best_delay(tt)
    setups = {}
    for name, target in DELAY_TARGETS.items():
        shift = tt["delay_ps"][target] - tt["delay_ps"][base_code]
        params = shifted_params(tt, shift)
        quiet, problem = best_quiet_delay(params)
        setups[name] = (bench.derived(name, params, f"coupled path {shift:+.1f} ps from the typical file"),
                        params, quiet, problem, register_args(params))
    train_runs = []

    def judge(notes, run, params, problem, best, best_db, chosen, taps):
        """The trained codes against the integer optimum, within TOLERANCE_DB."""
        _, chosen_db = quiet_optimum_at(params, problem, chosen)
        trained_db = quiet_suppression(params, chosen, taps)
        notes.append(f"code {chosen} against best {best}, {trained_db:.1f} dB trained, "
                     f"{chosen_db:.1f} at the code's optimum, {best_db:.1f} at the best")
        ok = True
        if chosen_db < best_db - TOLERANCE_DB:
            notes.append("the chosen code's optimum misses the tolerance")
            ok = False
        if trained_db < best_db - TOLERANCE_DB:
            notes.append("the trained codes miss the tolerance")
            ok = False
        return ok, chosen_db, trained_db

    def delay_case(name, seed):
        def body(notes):
            path, params, (best, best_db, best_codes), problem, codes = setups[name]
            run = bench.simulate(f"{name}_seed{seed}", "bringup", path, *codes, f"+run_us={RUN_US}", QUICK, seed=seed)
            train_runs.append(run)
            ok = tb_verdict(run, notes)
            chosen = int(result_number(run, "delay_code", 0))
            taps = result_numbers(run, "taps", 0)
            judged, chosen_db, trained_db = judge(notes, run, params, problem, best, best_db, chosen, taps)
            print(f"result {name}_seed{seed} best_code = {best} best_codes = {best_codes.tolist()} "
                  f"best_db = {best_db:.2f} chosen_code = {chosen} chosen_optimum_db = {chosen_db:.2f} "
                  f"taps = {taps} trained_db = {trained_db:.2f}")
            return ok and judged
        record(f"{name}_seed{seed}", body)

    # Design review R3: every weight must move away from zero. The case runs
    # at the code nearest the middle case's best where the least-squares
    # optimum needs all three weights, with that code the only candidate.
    middle_path, middle, _, middle_problem, middle_codes = setups["delay_middle"]
    middle_best, middle_db, _ = best_delay(middle)
    apart = apart_delay(middle, middle_best, middle_db)
    apart_codes, apart_db = quiet_optimum_at(middle, middle_problem, apart[0])

    def weights_apart(seed):
        def body(notes):
            delay, gains = apart[:2]
            codes, figure = apart_codes, apart_db
            run = bench.simulate(f"weights_apart_seed{seed}", "bringup", middle_path, *middle_codes,
                                 f"+delay_code={delay}", f"+run_us={RUN_US}", QUICK, seed=seed)
            train_runs.append(run)
            ok = tb_verdict(run, notes)
            taps = result_numbers(run, "taps", 0)
            trained_db = quiet_suppression(middle, delay, taps)
            print(f"result weights_apart_seed{seed} code = {delay} fitted = {' '.join(f'{gain:.2f}' for gain in gains)} "
                  f"optimum_codes = {codes.tolist()} optimum_db = {figure:.2f} taps = {taps} trained_db = {trained_db:.2f}")
            notes.append(f"code {delay}, weights {taps} against {codes.tolist()}, {trained_db:.1f} against {figure:.1f} dB")
            if int(result_number(run, "delay_code", 0)) != delay:
                notes.append("the delay code moved")
                ok = False
            if min(abs(weight) for weight in taps) < APART_LEAST:
                notes.append("a weight stayed near zero")
                ok = False
            if trained_db < figure - TOLERANCE_DB:
                notes.append("the trained weights miss the tolerance")
                ok = False
            return ok
        record(f"weights_apart_seed{seed}", body)

    # Design review R18: at the best code a weight dithers on its rail. The
    # tap responses are scaled down so that the optimum passes code 31's gain
    # at the normal NEXT, because more NEXT closes the victim eye before PRBS
    # lock. The optimum that judges it keeps every code within the rail.
    target = RAIL_EXCESS * float(pf.code_table(tt, "weight_gain", 31))
    factor = float(np.max(np.abs(fitted_weights(tt, base_code)))) / target
    rail_params = tap_scaled_params(tt, factor)
    rail_path = bench.derived("weight_rail", rail_params, f"tap responses scaled by {factor:.4f}")
    rail_best, rail_problem = best_quiet_delay(rail_params)
    rail_codes = register_args(rail_params)

    def weight_rail(seed):
        def body(notes):
            best, best_db, best_codes = rail_best
            run = bench.simulate(f"weight_rail_seed{seed}", "bringup", rail_path, *rail_codes, f"+run_us={RUN_US}",
                                 QUICK, seed=seed)
            train_runs.append(run)
            ok = tb_verdict(run, notes)
            chosen = int(result_number(run, "delay_code", 0))
            taps = result_numbers(run, "taps", 0)
            largest = int(result_number(run, "largest_weight"))
            judged, chosen_db, trained_db = judge(notes, run, rail_params, rail_problem, best, best_db, chosen, taps)
            print(f"result weight_rail_seed{seed} best_code = {best} best_codes = {best_codes.tolist()} "
                  f"best_db = {best_db:.2f} chosen_code = {chosen} chosen_optimum_db = {chosen_db:.2f} "
                  f"taps = {taps} trained_db = {trained_db:.2f} largest_weight = {largest}")
            if largest < 31:
                notes.append("no weight reached its rail")
                ok = False
            return ok and judged
        record(f"weight_rail_seed{seed}", body)

    # Trained at 0 C, run at 100 C, and judged against the optimum of the hot
    # parameters.
    cold_path, hot_path = bench.params_path("cold"), bench.params_path("hot")
    cold, hot = pf.read(cold_path), pf.read(hot_path)
    hot_best, hot_problem = best_quiet_delay(hot)
    cold_codes = register_args(cold)

    def tracking(seed):
        def body(notes):
            best, best_db, best_codes = hot_best
            run = bench.simulate(f"tracking_seed{seed}", "bringup", cold_path, *cold_codes,
                                 f"+params_hot={hot_path}", f"+hot_at_us={HOT_AT_US}", f"+run_us={TRACK_RUN_US}",
                                 QUICK, seed=seed)
            ok = tb_verdict(run, notes)
            entry = float(result_number(run, "mission_entry_us"))
            if entry >= HOT_AT_US:
                notes.append("the lane was not in mission before the hot parameters")
                ok = False
            trained = (int(result_number(run, "delay_code", 0)), result_numbers(run, "taps", 0))
            final = (int(result_number(run, "delay_code", -1)), result_numbers(run, "taps", -1))
            cold_db = quiet_suppression(cold, *trained)
            untracked_db = quiet_suppression(hot, *trained)
            tracked_db = quiet_suppression(hot, *final)
            print(f"result tracking_seed{seed} cold_db = {cold_db:.2f} hot_untracked_db = {untracked_db:.2f} "
                  f"hot_tracked_db = {tracked_db:.2f} hot_best_code = {best} hot_best_codes = {best_codes.tolist()} "
                  f"hot_best_db = {best_db:.2f} codes {trained} -> {final}")
            notes.append(f"{cold_db:.1f} dB cold, {tracked_db:.1f} dB hot against the hot optimum's {best_db:.1f}")
            if tracked_db < best_db - TOLERANCE_DB:
                notes.append("the tracked codes miss the tolerance")
                ok = False
            return ok
        record(f"tracking_seed{seed}", body)

    for seed in SEEDS:
        delay_case("delay_early", seed)
    for seed in SEEDS:
        delay_case("delay_middle", seed)
    for seed in SEEDS:
        delay_case("delay_late", seed)
    for seed in SEEDS:
        weights_apart(seed)
    for seed in SEEDS:
        weight_rail(seed)
    for seed in SEEDS:
        tracking(seed)

    if [case for case, _, _ in bench.outcomes] != CASE_NAMES:
        raise LogicError("the cases run differ from the bench's list")
    report(bench, cells, unknown, train_runs, started)
    return 0


def report(bench, cells, unknown, train_runs, started):
    failures = sum(1 for _, passed, _ in bench.outcomes if not passed)
    for case, passed, _ in bench.outcomes:
        if not passed:
            print(f"miss {case}")
    times = [result_number(run, "train_us") for run in train_runs or [] if run["results"].get("train_us")]
    if times:
        print(f"train_us_max = {max(times):.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(bench.outcomes)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cells = {cells}")
    print(f"cpu_s = {sim.child_cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
