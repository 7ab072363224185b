#!/usr/bin/env python3
# ==============================================================================
# extract.py  model parameters from block simulations at one corner
# ==============================================================================
"""Block decks on transistors at the run's corner, reduced to the parameter file.

The decks are templates in model/decks. Their stimuli, code sources and
sweep steps are filled in here, and every deck takes the corner header and
the cell netlist that signoff gives. Stimuli follow the lane bench: victim bit n leaves the far-end source at
n * 100 ps, aggressor bit m leaves the serialiser copy at m * 100 ps plus the
aggressor delay and the local driver tx_latency_ps later, and the 5 GHz clock
rises at clock_delay_ps + k * 200 ps.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import lane, patterns, sim, waves
from model import params as pf

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "model" / "decks"

UI_PS = 100.0
GRID_PS = 2.0
EDGE = 30e-12
LANE_CODES = ROOT / "lane" / "lane_tt_codes.toml"

PEAK = 3                       # CTLE code of the lane
TAP_REF_DELAY = 64             # delay code of the tap responses
TAP_REF_WEIGHT = 16            # weight code of the tap responses
UNITY = 18                     # victim and canceller VGA code of the response runs
SERIALISER_SEED = 0x0D5A3C71   # tap stream, independent of the connector's aggressor stream

# Response runs, in bits. The canceller run holds the three tap segments
# with the victim quiet, and the victim run the victim's PRBS7 with the
# aggressor held and then the victim held high and low.
TAP_BITS = 32
HELD_BITS = 28
VICTIM_BITS = 57
FIRST_BIT = 10                 # first bit fitted after the start
STEP_BITS = 10                 # bits left out after each weight or level step

# The lane's gear integration at its 4 ps largest step put the taps 5 to 6 ps
# late against trapezoidal integration at 2 ps, and the NEXT 0.5 ps, because
# the lag adds up over the sixteen delay cells. With those taps the model's
# canceller led the NEXT by 0.3 ps at tt where the transistor suppression
# bench, trapezoidal at 2 ps, gave 5.2 ps. So the canceller run and the delay
# line take the suppression bench's integration, and the victim and clock
# runs keep the lane's, against which the model's eye is compared. The held
# segments ride on the victim run, at about half the cost a bit, because
# the model reads only gains and levels from them.
CANCELLER_STEP = "2p"
LANE_STEP = "4p"
COMPRESSION_PASSES = 3         # fits of the quiet NEXT, each on the output less the last one's compression

# The victim reaches the slicer about ten bits after it leaves the far end,
# and nothing of it arrives within its first VICTIM_CURSORS[0] bits, so its
# level steps are sent that much early. They then land at the start of the
# held segments and stay out of the victim's own segment.
VICTIM_LEAD = 6

# Fitted cursors of each response, first cursor and count.
VICTIM_CURSORS = (6, 30)
NEXT_CURSORS = (0, 16)
HELD_CURSORS = (0, 8)          # NEXT with the victim held, main lobes only
TAP_CURSORS = (0, 8)

DELAY_CODES = [0, 32, 64, 80, 96, 112, 127]
DELAY_LEAD = 1                 # bits before the first edge of the delay runs
MONITOR_CODES = [0, 48, 80, 112, 127]
SPAN_V = 3.0                   # DC sweep of the far-end source
SPAN_STEP_V = 0.05
GAIN_STEP_V = 0.02             # far-end offsets of the victim gain sweeps
WEIGHT_CODES = [0, 4, 8, 24, 31]
VICTIM_CODES = [8, 16, 20, 24, 31]
TRANSFER_WEIGHT = 16           # tap weight read in the transfer sweep, victim at UNITY
TRANSFER_STEP_MV = 5.0         # grid of the tabled compression
HOLD_BITS = 10                 # last level of every data source held this long
CLOCK_SPAN_PS = 1200.0         # clock runs, edges read after 400 ps
OPTIONS = ".options noinit method=gear maxord=2 klu"
CANCELLER_OPTIONS = ".options noinit klu"

# The slot is set by the retimer and CMOS 1:4 clocking, which no block deck
# here holds. In the transistor lane at tt with the hand-set codes
# (monitor delay 64, threshold 70), all 32 compared monitor bits matched the
# slicer input 930 to 1000 ps after the instant of data bit 8j against 150 mV,
# that is the decision of the fourth edge after bit 8j's (161 ps path plus
# 30 ps at code 64, plus four 200 ps periods), while no offset within 200 ps
# of the bit's own instant matched more than 27.
MONITOR_SLOT = 4

# Mismatch coefficients of the kit (sg13g2_moslv_mismatch.lib and
# sg13g2_hbt_mod_mismatch.lib, mm_ok = 1).
HBT_AREA_SIGMA = 0.1                      # npn13G2 qarea = agauss(1, 0.1, 1)
NMOS_VTH_MM = 0.0039                      # sg13g2_lv_nmos_delvto_mm, V um
NMOS_BETA_MM = 0.005                      # sg13g2_lv_nmos_factuo_mm, um
NMOS_DW_MM = 4e-9                         # sg13g2_lv_nmos_dw_mm, m
NMOS_DL_MM = 2e-9                         # sg13g2_lv_nmos_dl_mm, m
TAIL_W, TAIL_L, TAIL_M = 4e-6, 0.5e-6, 4  # comparator input pair tails


class ExtractError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def check_log(name, text):
    try:
        sim.check_log(text, strict=True)
    except sim.BenchError as error:
        raise ExtractError(f"{name}: {error}") from None


def records(text):
    """`record: key value...` lines of a log, as lists of floats by key."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "record:":
            try:
                found.setdefault(fields[1], []).append([float(value) for value in fields[2:]])
            except ValueError:
                raise ExtractError(f"unparsed record: {line.strip()}") from None
    return found


class Runner:
    """Runs decks in the run folder, two ngspice processes at a time.

    VANEXT_EXTRACT_JOBS=1 runs them one at a time, for a machine that runs
    another simulation beside the extraction. Jobs are started in the order
    given, so the longest deck goes first.
    """

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.jobs = 1 if os.environ.get("VANEXT_EXTRACT_JOBS") == "1" else 2
        sim.spiceinit(self.folder)
        self.logs = {}
        self.cpu_s = {}

    def run(self, jobs):
        """Run (name, template in model/decks, placeholder values) jobs."""
        decks = [sim.write_deck(self.folder, name, (TEMPLATES / template).read_text(), self.header, self.netlist,
                                values) for name, template, values in jobs]
        finished = sim.run_decks(decks, self.jobs)
        for (name, _, _), result in zip(jobs, finished):
            self.cpu_s[name] = result.cpu_s
        for (name, _, _), deck, result in zip(jobs, decks, finished):
            try:
                sim.checked(result, deck, strict=True)
            except sim.BenchError as error:
                raise ExtractError(f"{name}: {error}") from None
            if "record: done" not in result.text:
                raise ExtractError(f"{name} stopped before its end")
            self.logs[name] = result.text

    def table(self, name):
        try:
            return waves.transient(self.folder / name)
        except waves.WaveError as error:
            raise ExtractError(str(error)) from None


# ------------------------------------------------------------------------------
# Sources and codes
# ------------------------------------------------------------------------------

def bench_timing():
    bench = tomllib.loads(LANE_CODES.read_text())["bench"]
    return {key: float(bench[key]) for key in ("clock_delay_ps", "aggressor_delay_ps", "tx_latency_ps")}


def base_codes(unity=UNITY, delay=TAP_REF_DELAY, taps=(0, 0, 0), victim=None):
    return {"ctle": {"peak": PEAK}, "canceller": {"delay": delay, "taps": list(taps)},
            "summation": {"victim": unity if victim is None else victim, "canceller": unity},
            "dfe": {"h1": 0, "trim": [0, 0, 0, 0]}, "monitor": {"threshold": 0, "trim": 0, "delay": 0}}


FRONT_PORTS = (["peak1", "peak0"] + [f"dly{k}" for k in range(6, -1, -1)]
               + [f"w{t}{b}" for t in range(3) for b in ["s", "c4", "c3", "c2", "c1", "c0"]]
               + ["vws"] + [f"vwc{k}" for k in range(4, -1, -1)] + [f"cwc{k}" for k in range(4, -1, -1)])


def code_sources(codes, ports, vdd, segments=()):
    """DC code sources, PWL ones where segments [(start_ps, taps), ...] change the weights."""
    levels = lane.code_levels(codes)
    lines = []
    for port in ports:
        values = [levels[port]]
        for _, taps in segments:
            values.append(lane.code_levels(dict(codes, canceller=dict(codes["canceller"], taps=taps)))[port])
        if len(set(values)) == 1:
            lines.append(f"vc_{port} {port} 0 {vdd * values[0]:.4g}")
            continue
        points = [f"0 {vdd * values[0]:.4g}"]
        for (start, _), before, after in zip(segments, values, values[1:]):
            points.append(f"{start:.0f}p {vdd * before:.4g} {start + 20:.0f}p {vdd * after:.4g}")
        lines.append(f"vc_{port} {port} 0 pwl(" + " ".join(points) + ")")
    return lines


def set_code(prefix, value, vdd):
    """alter lines that put a sign-magnitude code on the deck's code sources."""
    lines = [f"alter vc_{prefix}s dc = {vdd if value < 0 else 0}"]
    for bit in range(4, -1, -1):
        lines.append(f"alter vc_{prefix}c{bit} dc = {vdd if (abs(value) >> bit) & 1 else 0}")
    return lines


def level_points(symbols, ui, edge, half, delay=0.0):
    """(time, value) corners of a waveform of symbols -1, 0 or +1 times half.

    As patterns.nrz_points: the first symbol's level holds from time 0 and a
    change takes exactly edge from the start of its bit, so a step to or
    from the quiet level 0 is half a full edge at the same slope time.
    """
    if len(symbols) == 0 or any(symbol not in (-1, 0, 1) for symbol in symbols):
        raise ExtractError("symbols must be -1, 0 or +1")
    symbols = [int(symbol) for symbol in symbols]
    points = [(0.0, symbols[0] * half)]
    for index in range(1, len(symbols)):
        if symbols[index] != symbols[index - 1]:
            start = delay + index * ui
            points += [(start, symbols[index - 1] * half), (start + edge, symbols[index] * half)]
    points.append((delay + (len(symbols) + HOLD_BITS) * ui, symbols[-1] * half))
    return points


def source(name, plus, minus, symbols, amplitude, common, delay_ps):
    """Differential expression source of symbols, amplitude open circuit, as in the lane bench.

    An expression source runs on along its last segment past its last
    corner, so a corner HOLD_BITS after the last bit holds its level.
    """
    points = level_points(symbols, UI_PS * 1e-12, EDGE, amplitude / 4, delay_ps * 1e-12)
    pairs = [f"{time:.12g},{value:.12g}" for time, value in points]
    body = ",\n".join("+ " + ",".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4))
    return (f"b{name}p {plus} 0 v={{{common}}}+pwl(time,\n{body})\n"
            f"b{name}n {minus} 0 v={{{common}}}-pwl(time,\n{body})\n")


def symbols_of(bits):
    return [2 * int(bit) - 1 for bit in bits]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Every deck is a template in model/decks whose placeholders are filled
# here: stimuli, code sources and the per-code steps of the sweeps.

def aggressor_values(timing, aggressor=None, serialiser=None):
    """Local driver into the connector and serialiser copy into the canceller, held low without symbols."""
    aggressor = aggressor if aggressor is not None else [-1]
    serialiser = serialiser if serialiser is not None else aggressor
    driver = timing["aggressor_delay_ps"] + timing["tx_latency_ps"]
    return {"AGGRESSOR": source("agt", "agtp", "agtn", aggressor, 1.0, "vcc-0.25", driver),
            "SERIALISER": source("ags", "agsp", "agsn", serialiser, 0.6, "vcc-0.15",
                                 timing["aggressor_delay_ps"])}


def front_deck(purpose, codes, vdd, timing, victim, aggressor, serialiser, stop_bits, step, table,
               segments=(), options=OPTIONS):
    """Channel, front end, canceller and summation node on the comparator inputs, one transient.

    victim, aggressor and serialiser are symbol lists of the far-end source,
    the local driver into the connector and the serialiser copy into the
    canceller.
    """
    values = {"PURPOSE": purpose, "OPTIONS": options,
              "FAR_END": source("far", "farp", "farn", victim, 1.0, "vcc-0.25", 0.0),
              "CODES": "\n".join(code_sources(codes, FRONT_PORTS, vdd, segments)),
              "STOP": f"{stop_bits * UI_PS * 1e-3:.4g}n", "STEP": step, "TABLE": table}
    return "front.sp", dict(values, **aggressor_values(timing, aggressor, serialiser))


def canceller_streams():
    """Victim, connector and serialiser symbols of the canceller run, and its segment starts."""
    bench = tomllib.loads(LANE_CODES.read_text())["bench"]
    count = 3 * TAP_BITS
    victim = [0] * count
    aggressor = symbols_of(patterns.prbs31(count, seed=bench["aggressor_seed"]))
    serialiser = symbols_of(patterns.prbs31(count, seed=SERIALISER_SEED))
    starts = {"taps": [k * TAP_BITS for k in range(3)], "end": count}
    return victim, aggressor, serialiser, starts


def victim_streams():
    """Victim, connector and serialiser symbols of the victim run, and its segment starts.

    The victim's PRBS7 runs with the aggressor held, and the held segments
    follow with the aggressor and the serialiser on, weights at zero. Their
    streams go on from the end of the canceller run's streams.
    """
    bench = tomllib.loads(LANE_CODES.read_text())["bench"]
    count = VICTIM_BITS + 2 * HELD_BITS
    prbs = symbols_of(patterns.prbs7(VICTIM_BITS, seed=bench["victim_seed"]))
    victim = prbs[:VICTIM_BITS - VICTIM_LEAD] + [1] * HELD_BITS + [-1] * (HELD_BITS + VICTIM_LEAD)
    skip, held = 3 * TAP_BITS, 2 * HELD_BITS
    aggressor = [-1] * VICTIM_BITS + symbols_of(patterns.prbs31(skip + held, seed=bench["aggressor_seed"])[skip:])
    serialiser = [-1] * VICTIM_BITS + symbols_of(patterns.prbs31(skip + held, seed=SERIALISER_SEED)[skip:])
    starts = {"victim": 0, "high": VICTIM_BITS, "low": VICTIM_BITS + HELD_BITS, "end": count}
    return victim, aggressor, serialiser, starts


def tap_weights(tap):
    taps = [0, 0, 0]
    taps[tap] = TAP_REF_WEIGHT
    return taps


def canceller_deck(vdd, timing):
    victim, aggressor, serialiser, starts = canceller_streams()
    segments = [(starts["taps"][1] * UI_PS, tap_weights(1)), (starts["taps"][2] * UI_PS, tap_weights(2))]
    return front_deck("NEXT and taps with the victim quiet", base_codes(taps=tap_weights(0)), vdd, timing,
                      victim, aggressor, serialiser, starts["end"] + 2, CANCELLER_STEP, "canceller.txt",
                      segments, CANCELLER_OPTIONS)


def victim_deck(vdd, timing):
    victim, aggressor, serialiser, starts = victim_streams()
    return front_deck("victim pulse with the aggressor held, NEXT with the victim held", base_codes(), vdd,
                      timing, victim, aggressor, serialiser, starts["end"] + 2, LANE_STEP, "victim.txt")


def gain_deck(vdd, timing):
    # Each analysis is a DC sweep of the far-end source by two points about
    # zero, which gives the victim VGA's gain at one code and the FIR output
    # at one tap weight, because only the first point of a sweep needs gmin
    # stepping (about 7 s here). Code sweeps were tried and met gmin stepping
    # at every code. Both VGAs are sign-magnitude, and the negative codes
    # mirrored the positive ones within 0.1 % in earlier runs of every code.
    sweeps = []
    for weight, victim in zip(WEIGHT_CODES, VICTIM_CODES):
        sweeps += set_code("w1", weight, vdd) + set_code("vw", victim, vdd)
        sweeps += [f"dc vdiff {-GAIN_STEP_V} {GAIN_STEP_V} {2 * GAIN_STEP_V}"] + gain_records(weight, victim, 0, 1)
    # The last pair's sweep runs on as the transfer, victim at UNITY. The path
    # is differential and was symmetric within 0.1 mV at 1 dB compression, so
    # one polarity is swept.
    sweeps += set_code("w1", TRANSFER_WEIGHT, vdd) + set_code("vw", UNITY, vdd)
    sweeps += [f"dc vdiff {-SPAN_STEP_V} {SPAN_V} {SPAN_STEP_V}"] + gain_records(TRANSFER_WEIGHT, UNITY, 0, 2)
    values = {"CODES": "\n".join(code_sources(base_codes(), FRONT_PORTS, vdd)), "SWEEPS": "\n".join(sweeps),
              "UNITY": UNITY}
    return "gains.sp", dict(values, **aggressor_values(timing))


def gain_records(weight, victim, low, high):
    return ["let fir = v(xcanc.firp) - v(xcanc.firn)", "let out = v(slp) - v(sln)", "let ct = v(ctp) - v(ctn)",
            "let wg = fir[0]", f"let vg = (out[{high}] - out[{low}])/(ct[{high}] - ct[{low}])",
            f"echo \"record: weight {weight} $&wg\"", f"echo \"record: victim {victim} $&vg\""]


def delay_deck(vdd):
    """Aggressor buffer and delay line on a 5 GHz pattern, tap followers as load."""
    bits = [0] * DELAY_LEAD + [1, 0] * 3
    stop = (len(bits) * UI_PS + 400) * 1e-3
    sweep = []
    for code in DELAY_CODES:
        for bit in range(7):
            sweep.append(f"alter vc_c{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        sweep += [f"tran 0.5p {stop:.3f}n 0 {CANCELLER_STEP}", "let tap0 = v(t0p) - v(t0n)",
                  "let tap1 = v(t1p) - v(t1n)", "let tap2 = v(t2p) - v(t2n)", "let source = v(agsp) - v(agsn)",
                  f"wrdata delay_{code}.txt source tap0 tap1 tap2"]
    return "delay.sp", {"SOURCE": source("ags", "agsp", "agsn", symbols_of(bits), 0.6, "vcc-0.15", 0.0),
                        "SWEEP": "\n".join(sweep)}


def dfe_nets():
    match = re.search(r"^xdfe\s+(.*?)^(?!\+)", lane.LANE.read_text(), re.M | re.S)
    if not match:
        raise ExtractError("the lane netlist holds no DFE instance")
    return match.group(1).replace("+", " ").split()[:-1]


def clock_deck(vdd, timing):
    """Clock buffer with the lane's DFE and first divider as its load."""
    nets = dfe_nets()
    levels = lane.code_levels(base_codes())
    supply = {"gnd": "0", "vcc_slice": "vcc"}
    codes = [f"vc_{net} {net} 0 {vdd * levels[net]:.4g}" for net in nets if net in levels]
    return "clock.sp", {"PHASE": f"{timing['clock_delay_ps']:.4g}p", "CODES": "\n".join(codes),
                        "DFE_NETS": " ".join(supply.get(net, net) for net in nets),
                        "STOP": f"{CLOCK_SPAN_PS * 1e-3:.3f}n", "STEP": LANE_STEP}


def monitor_deck(vdd, timing):
    """Monitor phase delay, clock follower and slicer on the 5 GHz clock, every code in turn."""
    thresholds = [f"thr{bit}" for bit in range(7, -1, -1)]
    trims = [f"trim{bit}" for bit in range(6, -1, -1)]
    codes = trims + [f"{name}_b" for name in trims] + thresholds + [f"{name}_b" for name in thresholds]
    sweep = []
    for code in MONITOR_CODES:
        sweep += [f"alter vc_mdl{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
        sweep += [f"tran 0.5p {CLOCK_SPAN_PS * 1e-3:.3f}n 0 {LANE_STEP}", "let clock = v(ckp) - v(ckn)",
                  "let monitor = v(mckp) - v(mckn)", f"wrdata monitor_{code}.txt clock monitor"]
    return "monitor.sp", {"PHASE": f"{timing['clock_delay_ps']:.4g}p",
                          "CODES": "\n".join(f"vc_{name} {name} 0 {vdd if name.endswith('_b') else 0}"
                                             for name in codes),
                          "SWEEP": "\n".join(sweep)}


def simulate(runner, timing, vdd):
    # The canceller run is the longest, so it starts first and the other
    # decks share the second process.
    jobs = [("canceller", *canceller_deck(vdd, timing)), ("victim", *victim_deck(vdd, timing)),
            ("gains", *gain_deck(vdd, timing)), ("delay", *delay_deck(vdd)), ("monitor", *monitor_deck(vdd, timing)),
            ("clock", *clock_deck(vdd, timing)), ("comparator", "comparator.sp", {})]
    runner.run(jobs)


# ------------------------------------------------------------------------------
# Pulse fits
# ------------------------------------------------------------------------------

def symbols_at(symbols, index):
    """Symbols at index; a source holds its first symbol before it and its last one after it."""
    symbols = np.asarray(symbols, dtype=float)
    return symbols[np.clip(index, 0, symbols.size - 1)]


def pulse_fit(time_ps, value, terms, segments, grid_ps=GRID_PS, ui_ps=UI_PS):
    """Least-squares pulse responses of symbol streams in one waveform.

    Symbol n of a term adds s_n * p(t - n UI), with p sampled on the grid
    from first * UI over span UI. segments [(first_bit, last_bit), ...] are
    the fitted bits, last_bit None for the waveform's end, and each carries
    a constant of its own. A term (symbols, first, span, where) acts on the
    segments listed in where, or on all with where None. At each grid offset
    g within a UI the samples at g + k UI are fitted together. Returns the
    pulses and the constants.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_ps.size < 2 or time_ps.shape != value.shape:
        raise ExtractError("a pulse fit needs a waveform")
    steps = int(round(ui_ps / grid_ps))
    end = int((time_ps[-1] - ui_ps) // ui_ps)
    rows = []
    for first, last in segments:
        last = end if last is None else last
        if last > end:
            raise ExtractError("a pulse fit runs past the end of its waveform")
        if last <= first:
            raise ExtractError("a pulse fit segment holds no bits")
        rows.append(np.arange(first, last))
    k = np.concatenate(rows)
    if np.unique(k).size != k.size:
        raise ExtractError("pulse fit segments overlap")
    owner = np.concatenate([np.full(row.size, index) for index, row in enumerate(rows)])
    unknowns = sum(span for _, _, span, _ in terms) + len(segments)
    if 2 * k.size < 3 * unknowns:
        raise ExtractError(f"{k.size} bits for {unknowns} unknowns in a pulse fit")
    for index, _ in enumerate(segments):
        own = sum(span for _, _, span, where in terms if where is not None and index in where) + 1
        if 2 * rows[index].size < 3 * own:
            raise ExtractError(f"{rows[index].size} bits for {own} unknowns in pulse fit segment {index}")

    columns, slices = [], []
    for symbols, first, span, where in terms:
        if len(symbols) <= k.max():
            raise ExtractError("a symbol stream ends before the waveform")
        inside = np.ones(k.size, dtype=bool) if where is None else np.isin(owner, list(where))
        slices.append(slice(len(columns), len(columns) + span))
        for d in range(first, first + span):
            columns.append(np.where(inside, symbols_at(symbols, k - d), 0.0))
    for index, _ in enumerate(segments):
        columns.append((owner == index).astype(float))
    matrix = np.array(columns).T
    if np.linalg.matrix_rank(matrix) < unknowns:
        raise ExtractError("the symbol streams do not separate the cursors")

    pulses = [np.zeros((part.stop - part.start) * steps) for part in slices]
    constants = np.zeros((steps, len(segments)))
    for g in range(steps):
        samples = np.interp(k * ui_ps + g * grid_ps, time_ps, value)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        for pulse, part in zip(pulses, slices):
            pulse[g::steps] = solution[part]
        constants[g] = solution[-len(segments):]
    return pulses, constants.mean(axis=0)


def waveform_of(time_ps, terms, pulses, grid_ps=GRID_PS, ui_ps=UI_PS):
    """Sum of the terms' symbols times their pulses at the given times (the fit's model)."""
    time_ps = np.asarray(time_ps, dtype=float)
    total = np.zeros(time_ps.size)
    for (symbols, first, span, _), pulse in zip(terms, pulses):
        axis = first * ui_ps + grid_ps * np.arange(pulse.size)
        last = int(np.ceil(time_ps.max() / ui_ps))
        for n in range(-(first + span) - 1, last + 1):
            total += symbols_at(symbols, n) * np.interp(time_ps - n * ui_ps, axis, pulse, left=0.0, right=0.0)
    return total


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def transfer(drive, out, step_mv=TRANSFER_STEP_MV):
    """Tabled compression of a DC transfer swept from zero outward.

    The output is referred to its own small-signal slope, so the table gives
    the path's output against the output it would have if linear, on a grid
    from 0 in step_mv, in mV. The path is differential and symmetric, so the
    table holds the positive side alone. It ends where the output's slope
    falls below a hundredth of its small-signal slope, and the model holds
    that level beyond.
    """
    drive = np.asarray(drive, dtype=float)
    out = np.asarray(out, dtype=float)
    if drive.size < 4 or abs(drive[0]) > 1e-9 or np.any(np.diff(np.abs(drive)) <= 0):
        raise ExtractError("transfer sweep must rise from zero")
    drive = np.abs(drive - drive[0])
    if not np.all(np.isfinite(out)):
        raise ExtractError("the transfer holds a value that is not finite")
    out = np.abs(out - out[0])
    small_signal = out[1] / drive[1]
    if not small_signal > 0:
        raise ExtractError("the transfer has no gain")
    flat = np.nonzero(np.diff(out) / np.diff(drive) < 0.01 * small_signal)[0]
    last = flat[0] + 1 if flat.size else out.size
    if last < 4:
        raise ExtractError("the transfer stops rising within its first points")
    linear_mv = 1e3 * small_signal * drive[:last]
    out_mv = 1e3 * out[:last]
    grid = np.arange(0.0, linear_mv[-1], step_mv)
    return np.interp(grid, linear_mv, out_mv)


def compress(table, step_mv, linear_mv):
    """Output of a tabled compression at linear values in mV, as the model applies it."""
    return pf.compressed({"compression_mv": table, "compression_step_mv": step_mv}, linear_mv)


def expand_compression(table, step_mv):
    """The linear value in mV for outputs in mV, the inverse of compress."""
    grid = step_mv * np.arange(table.size)

    def inverse(out_mv):
        out_mv = np.asarray(out_mv, dtype=float)
        if np.any(np.abs(out_mv) >= table[-1]):
            raise ExtractError("an output lies beyond the measured transfer")
        return np.sign(out_mv) * np.interp(np.abs(out_mv), table, grid)
    return inverse


def rescaled(table, step_mv, scale):
    """The compression of the same path with its gain after the compression scaled by scale."""
    grid = step_mv * np.arange(table.size)
    limit = scale * grid[-1]
    return scale * np.interp(np.arange(0.0, limit, step_mv) / scale, grid, table)


def compression_level(drive, out):
    """Output at 1 dB gain compression of a DC transfer swept from zero outward."""
    drive = np.asarray(drive, dtype=float)
    out = np.asarray(out, dtype=float) - out[0]
    if drive.size < 4 or abs(drive[1]) <= 0:
        raise ExtractError("transfer sweep too short")
    slope = out[1] / drive[1]
    ratio = out[1:] / (slope * drive[1:])
    below = np.nonzero(ratio < 10 ** (-1 / 20))[0]
    if below.size == 0:
        raise ExtractError("no 1 dB compression within the sweep")
    k = below[0] + 1
    r0, r1 = ratio[k - 2] if k >= 2 else 1.0, ratio[k - 1]
    fraction = (r0 - 10 ** (-1 / 20)) / (r0 - r1) if r0 != r1 else 1.0
    return abs(out[k - 1] + fraction * (out[k] - out[k - 1]))


def slope(values, reference):
    """Regression slope of values on reference."""
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float) - np.mean(reference)
    return float(np.dot(values - values.mean(), reference) / np.dot(reference, reference))


def next_gain(table, step_mv, victim_mv, next_mv, scale):
    """The model's gain on the NEXT with the victim at victim_mv, NEXT next_mv scaled by scale.

    The victim path passes both as compress(victim + scale * next), and the
    gain is the regression slope of what the NEXT adds on the NEXT itself.
    """
    victim_mv = np.asarray(victim_mv, dtype=float)
    next_mv = np.asarray(next_mv, dtype=float)
    added = compress(table, step_mv, victim_mv + scale * next_mv) - compress(table, step_mv, victim_mv)
    return slope(added, next_mv)


def next_scale(table, step_mv, victim_mv, next_mv, measured):
    """Scale of the NEXT that gives the model the measured gain, by bisection over 0 to 3."""
    if not np.ptp(next_mv) > 0:
        raise ExtractError("no NEXT to scale")
    low, high = 0.0, 3.0
    if not next_gain(table, step_mv, victim_mv, next_mv, low) <= measured \
            <= next_gain(table, step_mv, victim_mv, next_mv, high):
        raise ExtractError(f"a held NEXT gain of {measured:.3f} lies outside the model's reach")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if next_gain(table, step_mv, victim_mv, next_mv, middle) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Delay and clock reductions
# ------------------------------------------------------------------------------

def edge_delays(table, count):
    """Mean delay of each tap after the source over the last count edges."""
    time_ps = table["time"] * 1e12
    source_edges = waves.crossings(time_ps, table["source"])
    delays = []
    for tap in ("tap0", "tap1", "tap2"):
        out = waves.crossings(time_ps, table[tap])
        if out.size != source_edges.size:
            raise ExtractError(f"{tap}: {out.size} edges for {source_edges.size} at the source")
        delays.append(float(np.mean(out[-count:] - source_edges[-count:])))
    return delays


def clock_instants(table, name, after_ps):
    rising = waves.crossings(table["time"] * 1e12, table[name], rising=True, after=after_ps)
    if rising.size < 2:
        raise ExtractError(f"{name} has fewer than two rising edges")
    return rising


def periodic_mean(times, period):
    """Mean position of edges within a period, in 0 to period."""
    angle = np.asarray(times, dtype=float) * 2 * np.pi / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * period / (2 * np.pi)) % period


def sweep_table(path, columns=("out",)):
    """Sweep column and the named columns of a DC wrdata file."""
    try:
        table = waves.read(path, header=True, rows=4)
        return (table.data[:, 0],) + tuple(table[name] for name in columns)
    except waves.WaveError as error:
        raise ExtractError(str(error)) from None


def monotone_curve(codes, values, low, high):
    """A value for every code from low to high by monotone cubic interpolation.

    Delay against code bends sharply toward the top of the range, where
    straight lines between codes 32 apart were off by up to 4 ps, so the
    measured codes are joined by a shape-preserving cubic (Fritsch and
    Carlson).
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if codes.size < 3 or np.any(np.diff(codes) <= 0):
        raise ExtractError("a curve needs three distinct codes")
    step = np.diff(codes)
    slope = np.diff(values) / step
    tangent = np.zeros(codes.size)
    for k in range(1, codes.size - 1):
        if slope[k - 1] * slope[k] > 0:
            w1, w2 = 2 * step[k] + step[k - 1], step[k] + 2 * step[k - 1]
            tangent[k] = (w1 + w2) / (w1 / slope[k - 1] + w2 / slope[k])

    def end(h0, h1, d0, d1):
        value = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(value) != np.sign(d0):
            return 0.0
        if np.sign(d0) != np.sign(d1) and abs(value) > abs(3 * d0):
            return 3 * d0
        return value

    tangent[0] = end(step[0], step[1], slope[0], slope[1])
    tangent[-1] = end(step[-1], step[-2], slope[-1], slope[-2])
    at = np.arange(low, high + 1, dtype=float)
    k = np.clip(np.searchsorted(codes, at, side="right") - 1, 0, step.size - 1)
    t = (at - codes[k]) / step[k]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[k] + (t ** 3 - 2 * t ** 2 + t) * step[k] * tangent[k]
            + (-2 * t ** 3 + 3 * t ** 2) * values[k + 1] + (t ** 3 - t ** 2) * step[k] * tangent[k + 1])


def offset_sigma(found, temperature_c):
    """Input offset sigma of a comparator from the kit's mismatch coefficients.

    The input pair gives sqrt(2) Vt sigma(area), since qarea scales Is. Each
    tail's current varies by sigma(I)/I = sqrt((gm/Id sigma_vth)^2 +
    sigma_beta^2 + (sigma_w/w)^2 + (sigma_l/l)^2), with sigma_vth =
    delvto_mm / sqrt(m l w) and sigma_beta = factuo_mm / sqrt(m l w) (l, w in
    um), and the difference of the two tails reaches the input through the
    measured offset of a current injected at one emitter. The loads, cascodes
    and DAC units are left out.
    """
    thermal = 1.380649e-23 * (temperature_c + 273.15) / 1.602176634e-19
    pair = math.sqrt(2) * thermal * HBT_AREA_SIGMA
    area = TAIL_M * TAIL_W * TAIL_L * 1e12
    relative = math.sqrt((found["tail_gm_over_id"] * NMOS_VTH_MM / math.sqrt(area)) ** 2
                         + (NMOS_BETA_MM / math.sqrt(area)) ** 2
                         + (NMOS_DW_MM / TAIL_W) ** 2 + (NMOS_DL_MM / TAIL_L) ** 2)
    per_amp = abs(found["injected_a"] / 1e-6 / found["preamp_gm"])
    tails = per_amp * math.sqrt(2) * found["tail_a"] * relative
    return math.hypot(pair, tails)


def mirrored(rows, zero=None):
    """Code-value rows of the positive codes with the negative codes added by sign-magnitude symmetry.

    With zero None the code 0 value is read from the rows; otherwise it is zero.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or np.any(rows[:, 0] < 0):
        raise ExtractError("gain rows must be (code >= 0, value) pairs")
    if zero is None:
        if 0 not in rows[:, 0]:
            raise ExtractError("no gain at code 0")
        zero = rows[rows[:, 0] == 0, 1][0]
    positive = rows[rows[:, 0] > 0]
    positive = positive[np.argsort(positive[:, 0])]
    negative = np.column_stack([-positive[:, 0], 2 * zero - positive[:, 1]])
    return np.vstack([negative[::-1], [[0.0, zero]], positive])


def expand(codes, values, low, high):
    """A value for every code from low to high by linear interpolation."""
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(codes)
    return np.interp(np.arange(low, high + 1), codes[order], np.asarray(values, dtype=float)[order])


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def reduce_gains(runner):
    found = records(runner.logs["gains"])
    weight = np.array(found.get("weight", []))
    victim = np.array(found.get("victim", []))
    if weight.shape != (len(WEIGHT_CODES) + 1, 2) or victim.shape != (len(VICTIM_CODES) + 1, 2):
        raise ExtractError("the gain run printed too few records")
    weight, victim = mirrored(weight), mirrored(victim, zero=0.0)
    # The tap VGA compresses toward full scale, so one LSB is the slope about
    # code 0 and weight_gain(31) falls well short of 31.
    zero = np.interp(0, *weight.T)
    lsb = (np.interp(4, *weight.T) - np.interp(-4, *weight.T)) / 8
    weight_gain = expand(weight[:, 0], (weight[:, 1] - zero) / lsb, -31, 31)
    signal = np.array(found.get("signal", []))
    if signal.shape != (1, 2) or signal[0, 0] != UNITY:
        raise ExtractError("the gain run printed no gain at signal frequencies")
    absolute = expand(victim[:, 0], victim[:, 1], -31, 31)
    absolute *= signal[0, 1] / absolute[UNITY + 31]
    unity = int(np.argmin(np.abs(absolute[32:] - 1.0))) + 1
    victim_gain = absolute / absolute[unity + 31]
    if not np.all(np.diff(weight_gain) > 0) or not np.all(np.diff(victim_gain) > 0):
        raise ExtractError("a gain does not rise with its code")
    return weight_gain, victim_gain, unity


def fit_samples(rows):
    """Times of every grid offset of the given bits."""
    rows = np.asarray(rows)
    return (rows[:, None] * UI_PS + GRID_PS * np.arange(int(UI_PS / GRID_PS))[None, :]).ravel()


def reduce_responses(canceller, victim_run, scale, table_mv, reference):
    """Pulses, held NEXT and its scale from the two response runs, all at the unity code.

    table_mv is the compression at the runs' own code and reference the tap
    weight gain of TAP_REF_WEIGHT. Returns a dict of parameter entries and
    the figures of the runs' checks.
    """
    _, aggressor, serialiser, starts = canceller_streams()
    time_ps = canceller["time"] * 1e12
    out_mv = 1e3 * canceller["out"]

    # NEXT and taps with the victim quiet. The NEXT alone reaches about
    # 150 mV, where the victim path compresses it by 1 to 3 %, and the
    # model compresses it again, so the fit is repeated on the output less
    # the compression of the NEXT found so far.
    tap_segments = [(starts["taps"][0] + FIRST_BIT, starts["taps"][1])]
    tap_segments += [(starts["taps"][k] + STEP_BITS, starts["taps"][k] + TAP_BITS) for k in (1, 2)]
    next_term = (aggressor, *NEXT_CURSORS, None)
    terms = [next_term] + [(serialiser, *TAP_CURSORS, {k}) for k in range(3)]
    corrected = out_mv
    for _ in range(COMPRESSION_PASSES):
        (next_pulse, *tap_pulses), _ = pulse_fit(time_ps, corrected, terms, tap_segments)
        quiet = waveform_of(time_ps, [next_term], [next_pulse])
        corrected = out_mv - compress(table_mv, TRANSFER_STEP_MV, quiet) + quiet

    # victim, fitted on the linear values behind the compression
    victim, aggressor, _, starts = victim_streams()
    time_ps = victim_run["time"] * 1e12
    out_mv = 1e3 * victim_run["out"]
    victim_part = time_ps < (starts["high"] + 2) * UI_PS
    inverse = expand_compression(table_mv, TRANSFER_STEP_MV)
    (victim_pulse,), _ = pulse_fit(time_ps[victim_part], inverse(out_mv[victim_part]),
                                   [(victim, *VICTIM_CURSORS, None)], [(FIRST_BIT, starts["high"])])

    # NEXT with the victim held: the measured pulse, and the scale that
    # gives the model the measured gain on top of its own victim waveform
    victim_term = (victim, *VICTIM_CURSORS, None)
    next_term = (aggressor, *NEXT_CURSORS, None)
    held, figures = {}, {}
    for name in ("high", "low"):
        first, last = starts[name] + STEP_BITS, starts[name] + HELD_BITS
        (pulse,), _ = pulse_fit(time_ps, out_mv, [(aggressor, *HELD_CURSORS, None)], [(first, last)])
        at = fit_samples(np.arange(first, last))
        quiet = waveform_of(at, [next_term], [next_pulse])
        level = waveform_of(at, [victim_term], [victim_pulse])
        measured = np.interp(at, time_ps, out_mv) - compress(table_mv, TRANSFER_STEP_MV, level)
        gain = slope(measured, quiet)
        held[name] = {"pulse": pulse, "level": float(level.mean()),
                      "scale": next_scale(table_mv, TRANSFER_STEP_MV, level, quiet, gain)}
        figures[f"next_gain_{name}"] = gain
        figures[f"next_scale_{name}"] = held[name]["scale"]

    result = {"victim_t0_ps": VICTIM_CURSORS[0] * UI_PS, "victim_pulse": 1e-3 * scale * victim_pulse,
              "next_t0_ps": NEXT_CURSORS[0] * UI_PS, "next_pulse": 1e-3 * scale * next_pulse,
              "next_high_pulse": 1e-3 * scale * held["high"]["pulse"],
              "next_low_pulse": 1e-3 * scale * held["low"]["pulse"],
              "held_high_mv": scale * held["high"]["level"], "held_low_mv": scale * held["low"]["level"],
              "next_scale_high": held["high"]["scale"], "next_scale_low": held["low"]["scale"]}
    for tap in range(3):
        result[f"tap{tap}_t0_ps"] = TAP_CURSORS[0] * UI_PS
        result[f"tap{tap}_pulse"] = 1e-3 * scale * tap_pulses[tap] / reference
    return result, figures


def reduce(runner, timing, corner, temperature_c):
    weight_gain, victim_gain, unity = reduce_gains(runner)
    codes = np.arange(-31, 32)
    scale = np.interp(unity, codes, victim_gain) / np.interp(UNITY, codes, victim_gain)
    drive, out = sweep_table(runner.folder / "linear.txt")
    drive, out = drive[1:], out[1:]
    linear = compression_level(drive, out)
    run_table = transfer(drive, out)

    reference = np.interp(TAP_REF_WEIGHT, codes, weight_gain)
    responses, figures = reduce_responses(runner.table("canceller.txt"), runner.table("victim.txt"), scale,
                                          run_table, reference)

    # delay line
    line = np.array([edge_delays(runner.table(f"delay_{code}.txt"), 4) for code in DELAY_CODES])
    delay_ps = monotone_curve(DELAY_CODES, line[:, 0] - line[0, 0], 0, 127)
    spacing = float(np.mean(np.concatenate([line[:, 1] - line[:, 0], line[:, 2] - line[:, 1]])))

    # clocks
    phase = timing["clock_delay_ps"]
    aperture = periodic_mean(clock_instants(runner.table("clock.txt"), "clock", 400.0) - phase, 200.0)
    monitor = []
    for code in MONITOR_CODES:
        edges = clock_instants(runner.table(f"monitor_{code}.txt"), "monitor", 400.0)
        monitor.append(periodic_mean(edges - phase, 200.0))
    # The retimer and the CMOS 1:4 pair mon[j] with the monitor decision of
    # the clock edge MONITOR_SLOT periods after the edge of data bit 8j.
    first = monitor[0] + MONITOR_SLOT * 200.0
    # A delay that runs past one clock period would show as a jump of -200 ps.
    monitor = np.unwrap((np.array(monitor) - monitor[0]) * 2 * np.pi / 200.0) * 200.0 / (2 * np.pi)
    mon_delay = monotone_curve(MONITOR_CODES, monitor, 0, 127)

    # comparator
    comp = {key: value[0][0] for key, value in records(runner.logs["comparator"]).items()}
    for key in ("preamp_gm", "tail_a", "threshold_unit_a", "trim_unit_a", "injected_a", "tail_gm_over_id"):
        if key not in comp:
            raise ExtractError(f"the comparator run printed no {key}")
    thr_lsb = abs(2 * comp["threshold_unit_a"] / comp["preamp_gm"])
    trim_lsb = abs(2 * comp["trim_unit_a"] / comp["preamp_gm"])

    result = {
        "corner": corner, "ui_ps": UI_PS, "grid_ps": GRID_PS, **timing, "aperture_ps": aperture,
        "tap_ref_delay_code": TAP_REF_DELAY, "delay_ps": delay_ps, "mon_delay_ps": mon_delay,
        "mon_aperture_ps": first, "tap_spacing_ps": spacing, "weight_gain": weight_gain,
        "victim_gain": victim_gain, "unity_code": unity, "trim_lsb_mv": 1e3 * trim_lsb,
        "thr_lsb_mv": 1e3 * thr_lsb, "linear_mv": 1e3 * scale * linear,
        "offset_sigma_mv": 1e3 * offset_sigma(comp, temperature_c), "ctle_peak": PEAK,
        "compression_step_mv": TRANSFER_STEP_MV,
        "compression_mv": rescaled(run_table, TRANSFER_STEP_MV, scale), **responses,
    }
    return pf.check(result), figures


DECKS = ["canceller", "victim", "gains", "delay", "monitor", "clock", "comparator"]


def extract(folder, header, netlist, corner, temperature_c, vdd, rerun=True):
    """Parameters, the figures of the extraction's own checks, and each deck's CPU seconds."""
    timing = bench_timing()
    runner = Runner(folder, header, netlist)
    if rerun:
        simulate(runner, timing, vdd)
    else:
        for name in DECKS:
            path = runner.folder / f"{name}.log"
            if not path.is_file():
                raise ExtractError(f"{path}: no such log")
            text = path.read_text()
            check_log(name, text)
            runner.logs[name] = text
    params, figures = reduce(runner, timing, corner, temperature_c)
    return params, figures, dict(runner.cpu_s)


def main(argv=None):
    folder, header, netlist = sim.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rerun = "--reduce" not in (argv or sys.argv[1:])
    try:
        result, _, _ = extract(folder, header, netlist, corner, temperature, vdd, rerun)
    except (ExtractError, pf.ParamError, sim.BenchError, waves.WaveError, OSError, KeyError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    pf.write(folder / "model_params.txt", result, [f"written by model/extract.py at corner {corner}, {temperature:g} C"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
