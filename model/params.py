#!/usr/bin/env python3
# ==============================================================================
# params.py  model parameter file: reader, writer and checks
# ==============================================================================
"""One record a line, `key count v1 ... vcount`, `#` to the end of a line is a comment."""

import math
from pathlib import Path

import numpy as np


class ParamError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Keys and their counts
# ------------------------------------------------------------------------------
# None means any count of at least two (a sampled response).

SCALARS = [
    "ui_ps", "grid_ps", "clock_delay_ps", "aggressor_delay_ps", "tx_latency_ps", "aperture_ps",
    "victim_t0_ps", "next_t0_ps", "tap0_t0_ps", "tap1_t0_ps", "tap2_t0_ps", "tap_ref_delay_code",
    "mon_aperture_ps", "tap_spacing_ps", "unity_code", "trim_lsb_mv", "thr_lsb_mv", "linear_mv",
    "offset_sigma_mv", "ctle_peak", "compression_step_mv", "held_high_mv", "held_low_mv",
    "next_scale_high", "next_scale_low",
]
VECTORS = {
    "victim_pulse": None, "next_pulse": None, "tap0_pulse": None, "tap1_pulse": None,
    "tap2_pulse": None, "delay_ps": 128, "mon_delay_ps": 128, "weight_gain": 63, "victim_gain": 63,
    "compression_mv": None, "next_high_pulse": None, "next_low_pulse": None,
}
POSITIVE = ["ui_ps", "grid_ps", "trim_lsb_mv", "thr_lsb_mv", "linear_mv", "offset_sigma_mv",
            "compression_step_mv", "held_high_mv", "next_scale_high", "next_scale_low"]


def check(params):
    """Raise ParamError unless every key is present with its count and sane values."""
    if not isinstance(params.get("corner"), str) or not params["corner"]:
        raise ParamError("no corner name")
    for key in SCALARS:
        if key not in params:
            raise ParamError(f"missing key {key}")
        if not math.isfinite(float(params[key])):
            raise ParamError(f"{key} is not finite")
    for key, count in VECTORS.items():
        if key not in params:
            raise ParamError(f"missing key {key}")
        values = np.asarray(params[key], dtype=float)
        if values.ndim != 1 or (count is not None and values.size != count) or values.size < 2:
            raise ParamError(f"{key} holds {values.size} values")
        if not np.all(np.isfinite(values)):
            raise ParamError(f"{key} holds a value that is not finite")
    for key in POSITIVE:
        if params[key] <= 0:
            raise ParamError(f"{key} must be positive")
    for key in ("delay_ps", "mon_delay_ps"):
        if params[key][0] != 0:
            raise ParamError(f"{key} must be relative to code 0")
    if params["ui_ps"] != 100:
        raise ParamError("the unit interval must be 100 ps")
    if params["held_low_mv"] >= 0:
        raise ParamError("held_low_mv must be negative")
    table = np.asarray(params["compression_mv"], dtype=float)
    if table[0] != 0 or np.any(np.diff(table) <= 0):
        raise ParamError("compression_mv must start at 0 and rise")
    return params


# ------------------------------------------------------------------------------
# Text form
# ------------------------------------------------------------------------------

def _number(value):
    return f"{float(value):.7g}"


def dumps(params, header=()):
    check(params)
    lines = [f"# {line}" for line in header]
    lines.append(f"corner 1 {params['corner']}")
    for key in SCALARS:
        lines.append(f"{key} 1 {_number(params[key])}")
    for key in VECTORS:
        values = np.asarray(params[key], dtype=float)
        lines.append(f"{key} {values.size} " + " ".join(_number(value) for value in values))
    return "\n".join(lines) + "\n"


def loads(text):
    params = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) < 3:
            raise ParamError(f"line {number}: a record needs a key, a count and a value")
        key, count = line[0], line[1]
        if not count.isdigit() or int(count) < 1:
            raise ParamError(f"line {number}: bad count {count!r}")
        if len(line) - 2 != int(count):
            raise ParamError(f"line {number}: {key} announces {count} values but holds {len(line) - 2}")
        if key in params:
            raise ParamError(f"line {number}: {key} given twice")
        if key == "corner":
            params[key] = line[2]
            continue
        try:
            values = [float(field) for field in line[2:]]
        except ValueError:
            raise ParamError(f"line {number}: {key} holds a value that is not a number") from None
        params[key] = values[0] if key in SCALARS else np.array(values)
    return check(params)


def write(path, params, header=()):
    Path(path).write_text(dumps(params, header))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such file")
    return loads(path.read_text())


# ------------------------------------------------------------------------------
# Looking values up
# ------------------------------------------------------------------------------

def response_at(params, name, time_ps):
    """A sampled response at times on the lane's axis, zero outside its window."""
    values = np.asarray(params[f"{name}_pulse"], dtype=float)
    start = params[f"{name}_t0_ps"]
    axis = start + params["grid_ps"] * np.arange(values.size)
    return np.interp(time_ps, axis, values, left=0.0, right=0.0)


def compressed(params, linear_mv):
    """The victim path's output in mV for its linear value in mV, odd and flat past the table."""
    table = np.asarray(params["compression_mv"], dtype=float)
    position = np.abs(np.asarray(linear_mv, dtype=float)) / params["compression_step_mv"]
    index = np.minimum(np.floor(position).astype(int), table.size - 2)
    fraction = np.minimum(position - index, 1.0)
    return np.sign(linear_mv) * (table[index] + fraction * (table[index + 1] - table[index]))


def next_scale(params, victim_mv):
    """Scale of the NEXT with the victim path at victim_mv, 1 when quiet, held flat past the held levels."""
    victim_mv = np.asarray(victim_mv, dtype=float)
    high = np.interp(victim_mv, [0.0, params["held_high_mv"]], [1.0, params["next_scale_high"]])
    low = np.interp(victim_mv, [params["held_low_mv"], 0.0], [params["next_scale_low"], 1.0])
    return np.where(victim_mv >= 0, high, low)


def code_table(params, key, code):
    """weight_gain and victim_gain are tabled for codes -31..31."""
    if not -31 <= code <= 31:
        raise ParamError(f"{key} code {code} outside -31..31")
    return float(params[key][code + 31])
