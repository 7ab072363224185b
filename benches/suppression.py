#!/usr/bin/env python3
# ==============================================================================
# suppression.py  NEXT suppression and emulation timing on transistors
# ==============================================================================

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import lane, patterns, sim, waves

ROOT = Path(__file__).resolve().parent.parent

CODES = ROOT / "lane" / "model_codes.toml"
LEVELS = ["delay_line", "fir", "canceller"]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# The transient integrates by the trapezoidal rule, not the extraction's gear.
# At tt gear moved the emulation offset by 1.0 ps at a 2 ps largest step and
# by 4.6 ps at 4 ps, while the trapezoidal rule at 2 ps came within 0.01 dB
# and 0.01 ps of gear at 1 ps. At 4 ps it was 0.56 dB off and at 3 ps 0.12 dB
# and 0.6 ps, so 2 ps stays.
#
# In a run at tt with two periods on either side of the switch, windows
# starting 0.5 to 6 ns into the weights-zeroed part agreed within 0.5 mVppd.
# A start 0.5 ns after the aggressor's in place of 1.5 ns moved the
# suppression by 0.004 dB and the lag by 0.001 ps at tt.
# Windows starting 2, 4 and 12 ns after the switch gave 129.8, 129.8 and
# 128.1 mVppd and lags within 0.05 ps, so the weights-on part settles for 2 ns.
UI         = 100e-12
EDGE       = 30e-12
PERIOD     = 127 * UI
SETTLE_OFF = 0.5e-9
SETTLE_ON  = 2e-9
RAMP       = 20e-12
MAX_STEP   = 2e-12
OPTIONS    = ".options noinit klu"
OPTRAN     = "optran 0 0 0 20p 15n 0"

# emulation offset search
GRID   = 0.1e-12
SEARCH = 100e-12

PORTS = (["peak1", "peak0"] + [f"dly{k}" for k in range(6, -1, -1)]
         + [f"w{tap}{bit}" for tap in range(3) for bit in ["s", "c4", "c3", "c2", "c1", "c0"]]
         + ["vws"] + [f"vwc{k}" for k in range(4, -1, -1)] + [f"cwc{k}" for k in range(4, -1, -1)])
MODEL_KEYS = {"model_suppression_db": "suppression_db", "model_next_off_mvppd": "next_off_mvppd",
              "model_next_on_mvppd": "next_on_mvppd"}


class SuppressionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def corner_codes(path, corner):
    """The corner's table of a codes file."""
    path = Path(path)
    if not path.is_file():
        raise SuppressionError(f"{path}: no such codes file")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SuppressionError(f"{path}: {error}") from None
    if not isinstance(tables.get(corner), dict):
        raise SuppressionError(f"{path} holds no [{corner}] table")
    return tables[corner]


def parameters(codes):
    """Codes and timing of the NEXT path, checked against the code widths."""
    try:
        bench = codes["bench"]
        taps = codes["canceller"]["taps"]
        values = {
            "delay_code": codes["canceller"]["delay"],
            "peaking": codes["ctle"]["peak"],
            "unity": codes["summation"]["victim"],
            "canceller_unity": codes["summation"]["canceller"],
            "tx_latency_ps": bench["tx_latency_ps"],
            "aggressor_delay_ps": bench["aggressor_delay_ps"],
        }
    except (KeyError, TypeError) as error:
        raise SuppressionError(f"codes lack {error}") from None
    if not isinstance(taps, list) or len(taps) != 3:
        raise SuppressionError("the canceller needs exactly three tap weights")
    values.update({f"weight{tap}": weight for tap, weight in enumerate(taps)})
    if any(isinstance(value, bool) or not isinstance(value, int) for value in values.values()):
        raise SuppressionError("every code and time must be a whole number")

    lane.bits_of(values["delay_code"], 7, signed=False)
    lane.bits_of(values["peaking"], 2, signed=False)
    lane.bits_of(values["canceller_unity"], 5, signed=False)
    lane.sign_magnitude(values["unity"], 5)
    for tap in range(3):
        lane.sign_magnitude(values[f"weight{tap}"], 5)
    if values["aggressor_delay_ps"] < 0 or values["tx_latency_ps"] < 0:
        raise SuppressionError("the aggressor delay and transmitter latency must not be negative")
    return values


def model_figures(codes):
    """The model's NEXT figures at these codes, as its run printed them."""
    table = codes.get("model")
    if not isinstance(table, dict):
        raise SuppressionError("the codes file records no model table, so it predates the model's "
                               "suppression figure; run make model-codes on finished model runs")
    found = {}
    for name, key in MODEL_KEYS.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SuppressionError(f"the codes file's model table holds no number {key}")
        found[name] = float(value)
    if found["model_next_off_mvppd"] <= 0 or found["model_next_on_mvppd"] <= 0:
        raise SuppressionError("the model's NEXT figures must be positive")
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def timeline(values, settle_off=SETTLE_OFF, settle_on=SETTLE_ON):
    """Measured windows, weight switch and end of the run, in seconds."""
    start = values["aggressor_delay_ps"] * 1e-12 + settle_off
    switch = start + PERIOD
    on = switch + settle_on
    return {"off": (start, switch), "switch": switch, "on": (on, on + PERIOD), "stop": on + PERIOD}


def prbs7_points(low, high, delay=0.0, periods=1):
    """(time, value) corners of a repeated PRBS7 with 30 ps edges, launched at delay.

    Before delay the waveform holds the level of the period's last bit, so
    every period, the first included, follows the one before it.
    """
    bits = patterns.prbs7(127, seed=0x7F)
    level = (low, high)
    period = [(0.0, level[bits[-1]])]
    for index, bit in enumerate(bits):
        if bit != bits[index - 1]:
            if index:
                period.append((index * UI, level[bits[index - 1]]))
            period.append((index * UI + EDGE, level[bit]))
    period.append((PERIOD, level[bits[-1]]))
    points = [(0.0, period[0][1])] if delay > 0 else []
    for count in range(periods):
        points += [(delay + count * PERIOD + time, value) for time, value in period[1 if count else 0:]]
    return points


def aggressor_sources(values, stop):
    """Local driver (1.0 Vppd open circuit) and serialiser copy (0.6 Vppd) as expression sources.

    Expression sources set no breakpoints, where a PWL source makes ngspice
    restart at every corner. They carry on along their last segment, which
    is a level here because each period ends on a held bit.
    """
    serialiser = values["aggressor_delay_ps"] * 1e-12
    driver = serialiser + values["tx_latency_ps"] * 1e-12
    periods = math.ceil((stop - serialiser) / PERIOD) + 1
    lines = []
    for name, plus, minus, amplitude, common, delay in (("tx", "txsp", "txsn", 1.0, "vcc-0.25", driver),
                                                        ("ser", "serp", "sern", 0.6, "vcc-0.15", serialiser)):
        points = prbs7_points(-amplitude / 4, amplitude / 4, delay, periods)
        pairs = [f"{time:.12g},{value:.6g}" for time, value in points]
        body = ",\n".join("+ " + ",".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6))
        lines += [f"b{name}p {plus} 0 v={{{common}}}+pwl(time,\n{body})",
                  f"b{name}n {minus} 0 v={{{common}}}-pwl(time,\n{body})"]
    return lines


def stimulus_text():
    """The repeated aggressor as PWL sources timed by deck parameters, for hand-run decks."""
    rule = "* " + "=" * 78
    lines = [rule, "* next_stimulus.sp  repeated PRBS7 aggressor for hand-run NEXT decks", rule,
             "* Generated by benches/suppression.py --stimulus. Never edit by hand.",
             "* The including deck sets aggressor_delay_ps and tx_latency_ps."]
    sources = (("vtx", "txsp", "txsn", 1.0, "vcc-0.25", "{(aggressor_delay_ps+tx_latency_ps)*1e-12}"),
               ("vser", "serp", "sern", 0.6, "vcc-0.15", "{aggressor_delay_ps*1e-12}"))
    for name, plus, minus, amplitude, common, delay in sources:
        for side, node, sign in (("p", plus, 1), ("n", minus, -1)):
            points = prbs7_points(-sign * amplitude / 4, sign * amplitude / 4)
            pairs = [f"{1e12 * time:.6g}p {{{common}{value:+.6g}}}" for time, value in points]
            body = "\n".join("+ " + " ".join(pairs[first:first + 4]) for first in range(0, len(pairs), 4))
            lines.append(f"{name}{side} {node} 0 pwl(\n{body} ) td={delay} r=0")
    return "\n".join(lines) + "\n"


def code_sources(codes, switch, vdd):
    """Code sources with the tap magnitudes zeroed until switch, then at the codes.

    The tap signs keep their codes throughout, so only the magnitudes change.
    """
    on = lane.code_levels(codes)
    off = lane.code_levels(dict(codes, canceller=dict(codes["canceller"], taps=[0, 0, 0])))
    off.update({f"w{tap}s": on[f"w{tap}s"] for tap in range(3)})
    lines = []
    for port in PORTS:
        if on[port] == off[port]:
            lines.append(f"vc_{port} {port} 0 {vdd * on[port]:.4g}")
        else:
            lines.append(f"vc_{port} {port} 0 pwl(0 {vdd * off[port]:.4g} {switch:.6g} {vdd * off[port]:.4g} "
                         f"{switch + RAMP:.6g} {vdd * on[port]:.4g})")
    return lines


def deck(codes, values, vdd, times, max_step=MAX_STEP):
    lines = ["suppression testbench: NEXT at the summation node, weights zeroed then on",
             ".include $ROOT/channel/backplane.sp"]
    lines += [f".include $ROOT/spice/levels/{name}.sp" for name in LEVELS]
    lines += [OPTIONS, ".include $ROOT/benches/suppression.sp", ""]

    lines += ["* aggressor, one PRBS7 period repeated"] + aggressor_sources(values, times["stop"]) + [""]
    lines += ["* codes"] + code_sources(codes, times["switch"], vdd) + [""]
    # The five comparator preamps are the extraction's load too, so the model
    # and this bench see the same summation output. Their cascode bases on
    # vcc defeat a Newton operating point, so the run starts from a
    # pseudo-transient as the extraction does.
    lines += [".include $ROOT/model/decks/slicer_preamps.sp"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "save v(slp) v(sln)", OPTRAN,
              f"tran 1p {times['stop']:.6g} 0 {max_step * 1e12:g}p",
              "let next = v(slp) - v(sln)", "wrdata next.txt next", "rusage all",
              "echo \"figure: done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def waveform(path):
    """Time and differential output of a wrdata table."""
    try:
        table = waves.transient(path)
    except waves.WaveError as error:
        raise SuppressionError(str(error)) from None
    if "next" not in table:
        raise SuppressionError(f"{path} holds no column next")
    time, value = table["time"], table["next"]
    if time.size < 2:
        raise SuppressionError(f"{path}: fewer than two time points")
    return time, value


def checked(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SuppressionError("waveform needs one rising time axis")
    if not start < stop:
        raise SuppressionError("window must end after it starts")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise SuppressionError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"not the window {start:.4g} to {stop:.4g} s")
    return time, value


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of a waveform between start and stop, ends interpolated."""
    time, value = checked(time, value, start, stop)
    stop = min(stop, time[-1])
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    samples = np.concatenate([inside, ends])
    return float(samples.max() - samples.min())


def suppression_db(off, on):
    """NEXT with the weights zeroed over NEXT with them on, in dB."""
    if not (np.isfinite(off) and np.isfinite(on)) or off <= 0 or on <= 0:
        raise SuppressionError(f"NEXT must be positive, got {off} off and {on} on")
    return float(20 * np.log10(off / on))


def one_period(time, value, start, origin, grid=GRID, period=PERIOD):
    """Samples of a periodic waveform at origin + k grid, read from the whole period from start."""
    time, value = checked(time, value, start, start + period)
    count = int(round(period / grid))
    phase = np.arange(count) * grid
    return np.interp(start + np.mod(origin + phase - start, period), time, value)


def emulation_lag(off, on, grid=GRID, search=SEARCH):
    """Lag of the canceller's contribution against the NEXT, from one period of each.

    The contribution is c = on - off. The residual off(t) + c(t + lag) is
    smallest in mean square at the returned lag, which is positive when the
    emulation comes late. The mean square is used because its minimum is
    sharp and single, where the peak-to-peak is flat over a few picoseconds.
    """
    off = np.asarray(off, dtype=float)
    on = np.asarray(on, dtype=float)
    if off.shape != on.shape or off.ndim != 1 or off.size < 8:
        raise SuppressionError("the two periods must be sampled alike")
    contribution = on - off
    if np.sqrt(np.mean(contribution ** 2)) < 1e-9:
        raise SuppressionError("the weights add nothing, so the emulation has no timing")

    # mean square of off + c(t + lag) at every whole-sample lag
    spectrum = np.conj(np.fft.rfft(off)) * np.fft.rfft(contribution)
    cross = np.fft.irfft(spectrum, n=off.size)
    energy = (np.sum(off ** 2) + np.sum(contribution ** 2) + 2 * cross) / off.size
    reach = int(round(search / grid))
    if 2 * reach + 1 > off.size:
        raise SuppressionError("the search is wider than the period")
    lags = np.arange(-reach, reach + 1)
    window = energy[lags % off.size]
    best = int(np.argmin(window))
    if best in (0, window.size - 1):
        raise SuppressionError(f"the residual is smallest at the edge of the {1e12 * search:g} ps search")

    left, middle, right = window[best - 1:best + 2]
    curve = left - 2 * middle + right
    fraction = 0.5 * (left - right) / curve if curve > 0 else 0.0
    return float((lags[best] + fraction) * grid)


def next_figures(path, times, grid=GRID):
    time, value = waveform(path)
    off = peak_to_peak(time, value, *times["off"])
    on = peak_to_peak(time, value, *times["on"])
    origin = times["off"][0]
    lag = emulation_lag(one_period(time, value, times["off"][0], origin, grid),
                        one_period(time, value, times["on"][0], origin, grid), grid)
    return {"next_suppression_db": suppression_db(off, on), "next_off_mvppd": 1e3 * off,
            "next_on_mvppd": 1e3 * on, "emulation_offset_ps": 1e12 * lag,
            "emulation_offset_abs_ps": 1e12 * abs(lag)}


def model_error_db(model_db, transistor_db):
    """Size of the model's suppression error against the transistors', in dB."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise SuppressionError("a suppression figure is not finite")
    return abs(model_db - transistor_db)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=Path, default=CODES, help="codes file with one table a corner")
    parser.add_argument("--stimulus", type=Path,
                        help="write the aggressor include of hand-run decks and stop")
    args = parser.parse_args(argv)
    if args.stimulus:
        args.stimulus.write_text(stimulus_text())
        return 0
    try:
        folder, _, _ = sim.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise sim.BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        codes = corner_codes(args.codes, corner)
        values = parameters(codes)
        try:
            model, missing = model_figures(codes), None
        except SuppressionError as error:
            model, missing = {}, error
        times = timeline(values)
        template = folder / "suppression_template.sp"
        template.write_text(deck(codes, values, vdd, times))
        (folder / "next.txt").unlink(missing_ok=True)
        before = sim.child_cpu_seconds()
        sim.run(template, name="suppression")
        cpu = sim.child_cpu_seconds() - before
        figures = next_figures(folder / "next.txt", times)
        if model:
            figures["model_suppression_db"] = model["model_suppression_db"]
            figures["model_error_db"] = model_error_db(model["model_suppression_db"],
                                                       figures["next_suppression_db"])
        figures["timepoints"] = lane.accounting((folder / "suppression.log").read_text())["timepoints"]
    except (sim.BenchError, SuppressionError, OSError, KeyError, ValueError) as error:
        print(f"suppression.py: {error}", file=sys.stderr)
        return 1
    figures["aggressor_delay_ps"] = values["aggressor_delay_ps"]
    figures["cpu_s"] = cpu
    sim.print_figures(figures)
    if missing:
        print(f"suppression.py: {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
