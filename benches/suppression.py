#!/usr/bin/env python3
# ==============================================================================
# suppression.py  NEXT suppression at the summation node
# ==============================================================================
"""Run the canceller and summation node with the victim quiet, weights zeroed
and at the corner's codes, and compare the NEXT left at the summation output.

The circuit is the NEXT path that the canceller bench also uses. The codes
are the corner's table of the model's codes file, at the model's worst
aggressor phase.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "lane" / "model_codes.toml"
LEVELS = ["delay_line", "fir", "canceller"]

# NEXT is measured over one whole period of the repeated PRBS7 aggressor.
# With the weights on, windows starting 2, 4, 8 and 25 ns into the run gave
# residuals within 3 %, so that run settles for 4 ns first; with the weights
# zeroed 2 ns is enough. The step stays at 2 ps because a 4 ps
# step left about 3 mVppd more residual.
UI = 100e-12
PERIOD = 127 * UI
SETTLE = {"off": 2e-9, "on": 4e-9}
PERIODS = 1
MAX_STEP = "2p"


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
    """Deck parameters of the NEXT path, checked against the code widths."""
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


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def window(values, run, periods=PERIODS):
    """Start and end of the measured whole PRBS7 periods of one run."""
    start = values["aggressor_delay_ps"] * 1e-12 + SETTLE[run]
    return start, start + periods * PERIOD


def deck(values, periods=PERIODS):
    lines = ["suppression testbench: NEXT at the summation node, weights zeroed and on"]
    lines += [".include $ROOT/channel/backplane.sp"]
    lines += [f".include $ROOT/spice/levels/{name}.sp" for name in LEVELS]
    lines += [""] + [f".param {name} = {value}" for name, value in values.items()]
    lines += [".param weights_on = 0", "", ".include $ROOT/benches/suppression.sp", ""]

    def run(name):
        stop = window(values, name, periods)[1]
        return ["save v(sump) v(sumn)", f"tran 1p {stop:.6g} 0 {MAX_STEP}",
                "let next = v(sump) - v(sumn)", f"wrdata next_{name}.txt next"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    lines += run("off") + ["", "alterparam weights_on = 1", "reset"] + run("on")
    lines += ["", "echo \"figure: done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def waveform(path):
    """Time and differential output of a wrdata table."""
    if not Path(path).is_file():
        raise SuppressionError(f"{path}: no such table")
    try:
        table = lane.read_table(path)
    except (ValueError, sim.BenchError) as error:
        raise SuppressionError(f"{path}: {error}") from None
    if "next" not in table:
        raise SuppressionError(f"{path} holds no column next")
    time, value = table["time"], table["next"]
    if time.size < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SuppressionError(f"{path}: too few rows or a value that is not finite")
    return time, value


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of a waveform between start and stop, ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SuppressionError("waveform needs one rising time axis")
    if not start < stop:
        raise SuppressionError("window must end after it starts")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise SuppressionError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"not the window {start:.4g} to {stop:.4g} s")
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


def next_figures(off_path, on_path, off_window, on_window):
    off = peak_to_peak(*waveform(off_path), *off_window)
    on = peak_to_peak(*waveform(on_path), *on_window)
    return {"next_suppression_db": suppression_db(off, on),
            "next_off_mvppd": 1e3 * off, "next_on_mvppd": 1e3 * on}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=Path, default=CODES, help="codes file with one table a corner")
    args = parser.parse_args(argv)
    try:
        folder, _, _ = sim.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise sim.BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
        values = parameters(corner_codes(args.codes, corner))
        template = folder / "suppression_template.sp"
        template.write_text(deck(values))
        for name in ("next_off.txt", "next_on.txt"):
            (folder / name).unlink(missing_ok=True)
        before = sim.child_cpu_seconds()
        sim.run(template, name="suppression")
        cpu = sim.child_cpu_seconds() - before
        figures = next_figures(folder / "next_off.txt", folder / "next_on.txt",
                               window(values, "off"), window(values, "on"))
    except (sim.BenchError, SuppressionError, OSError, ValueError) as error:
        print(f"suppression.py: {error}", file=sys.stderr)
        return 1
    figures["aggressor_delay_ps"] = values["aggressor_delay_ps"]
    figures["cpu_s"] = cpu
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
