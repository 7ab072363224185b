#!/usr/bin/env python3
# ==============================================================================
# write_codes.py  lane codes of the model bench at every corner
# ==============================================================================
"""Collect the codes, worst aggressor phase and predicted suppression of
finished model or lane runs into lane/model_codes.toml, one table a corner.

Each run folder is given on the command line, or found under build/signoff
when exactly one finished run of the corner lies there. The file's head
records the digest of the sources that the runs read, taken when the file is
written, so it must be written from runs of the tree it is written in.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from model import digest

ROOT = Path(__file__).resolve().parent.parent

TARGET = ROOT / "lane" / "model_codes.toml"
CORNERS = ("tt", "slow", "fast")
SECTIONS = {"bench": ["victim_seed", "aggressor_seed", "clock_delay_ps", "aggressor_delay_ps",
                      "tx_latency_ps"],
            "ctle": ["peak"], "canceller": ["delay", "taps"], "summation": ["victim", "canceller"],
            "dfe": ["h1", "trim"], "monitor": ["threshold", "trim", "delay"]}
FINISHED = ("worst_phase_ps", "train_time_us", "eye_width_ui", "cpu_s")
MODEL = {"suppression_db": "model_suppression_db", "next_off_mvppd": "model_next_off_mvppd",
         "next_on_mvppd": "model_next_on_mvppd"}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CodesError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(text):
    """Printed `name = number` figures of a run log; any other `name = ...` line fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise CodesError(f"unparsed figure line: {line.strip()}")
        if name in found and found[name] != float(value):
            raise CodesError(f"figure {name} printed twice with different values")
        found[name] = float(value)
    return found


def corner_of(folder):
    params = folder / "model_params.txt"
    if not params.is_file():
        raise CodesError(f"{folder} holds no model_params.txt")
    match = re.search(r"^corner 1 (\w+)\s*$", params.read_text(), re.M)
    if not match:
        raise CodesError(f"{params} names no corner")
    return match.group(1)


def model_figures(printed, log):
    """The model's NEXT figures at the trained codes, checked against each other."""
    model = {}
    for key, name in MODEL.items():
        if name not in printed:
            raise CodesError(f"{log} holds no {name}, so the model bench that made it predates "
                             "the model's suppression figure")
        model[key] = printed[name]
    if model["next_off_mvppd"] <= 0 or model["next_on_mvppd"] <= 0:
        raise CodesError(f"{log}: the model's NEXT figures must be positive")
    ratio = 20 * math.log10(model["next_off_mvppd"] / model["next_on_mvppd"])
    if abs(ratio - model["suppression_db"]) > 0.01:
        raise CodesError(f"{log}: model_suppression_db {model['suppression_db']} dB does not match "
                         f"its NEXT figures ({ratio:.3f} dB)")
    return model


def stale_source(log, patterns=digest.TRAINING, root=ROOT):
    """A source that changed after the run ended, or None."""
    finished = log.stat().st_mtime
    for path in digest.files(patterns, root):
        if path.stat().st_mtime > finished:
            return path
    return None


def read_run(folder):
    """Corner, codes and model figures of one finished run, checked against its printed figures."""
    folder = Path(folder)
    found = sorted(folder.glob("**/lane_codes.toml"))
    if len(found) != 1:
        raise CodesError(f"{folder} holds {len(found)} lane_codes.toml files")
    folder = found[0].parent
    log = folder / "command.log"
    if not log.is_file():
        raise CodesError(f"{folder} holds no command.log")
    printed = figures(log.read_text())
    for key in FINISHED:
        if key not in printed:
            raise CodesError(f"{log} holds no {key}, so the run did not finish")
    model = model_figures(printed, log)
    try:
        codes = tomllib.loads(found[0].read_text())
    except tomllib.TOMLDecodeError as error:
        raise CodesError(f"{found[0]}: {error}") from None
    for section, keys in SECTIONS.items():
        for key in keys:
            if key not in codes.get(section, {}):
                raise CodesError(f"{found[0]} lacks {section}.{key}")
    phase = codes["bench"]["aggressor_delay_ps"]
    if phase != printed["worst_phase_ps"]:
        raise CodesError(f"{found[0]}: aggressor phase {phase} but the run printed "
                         f"{printed['worst_phase_ps']}")
    checks = {"delay": ("canceller", "delay"), "victim": ("summation", "victim"), "h1": ("dfe", "h1")}
    for name, (section, key) in checks.items():
        if printed.get(f"code_{name}") != codes[section][key]:
            raise CodesError(f"{found[0]}: {section}.{key} differs from the printed code_{name}")
    return corner_of(folder), codes, model, folder


# ------------------------------------------------------------------------------
# Codes file
# ------------------------------------------------------------------------------

def whole(value, name):
    if isinstance(value, bool) or not float(value).is_integer():
        raise CodesError(f"{name} = {value} is not a whole number")
    return int(value)


def value_text(section, key, value):
    if isinstance(value, list):
        return "[" + ", ".join(str(whole(item, f"{section}.{key}")) for item in value) + "]"
    number = whole(value, f"{section}.{key}")
    return f"0x{number:X}" if key.endswith("_seed") else str(number)


def text_of(runs, stamp):
    lines = ["# Generated by model/write_codes.py (make model-codes) from the model or lane bench runs",
             stamp]
    lines += [f"#   {corner}: {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"
              for corner, (_, _, folder) in runs.items()]
    lines += ["# Codes found by the logic trained on the model with zero offsets, the worst aggressor",
              "# phase as bench.aggressor_delay_ps, and the model's NEXT at those codes and phase",
              "# under model. Never edit by hand."]
    for corner, (codes, model, _) in runs.items():
        for section, keys in SECTIONS.items():
            lines.append(f"\n[{corner}.{section}]")
            lines += [f"{key} = {value_text(section, key, codes[section][key])}" for key in keys]
        lines.append(f"\n[{corner}.model]")
        lines += [f"{key:<14} = {model[key]:.6g}" for key in MODEL]
    return "\n".join(lines) + "\n"


def found_runs(base):
    """Finished runs under base, by corner."""
    runs = {}
    found = list(base.glob("*.sim.model/**/lane_codes.toml")) + list(base.glob("*.sim.lane/**/lane_codes.toml"))
    for path in sorted(found):
        try:
            corner, _, _, _ = read_run(path.parent)
        except CodesError:
            continue
        runs.setdefault(corner, []).append(path.parent)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="write lane/model_codes.toml from finished runs")
    parser.add_argument("runs", nargs="*", type=Path, help="finished run folders, one for each corner")
    parser.add_argument("--out", type=Path, default=TARGET)
    args = parser.parse_args(argv)
    try:
        folders = list(args.runs)
        if not folders:
            candidates = found_runs(ROOT / "build" / "signoff")
            for corner in CORNERS:
                if len(candidates.get(corner, [])) != 1:
                    count = len(candidates.get(corner, []))
                    raise CodesError(f"{count} finished model or lane runs at {corner} under build/signoff; "
                                     "name the run folders")
                folders.append(candidates[corner][0])
        runs = {}
        for folder in folders:
            corner, codes, model, where = read_run(folder)
            if corner in runs:
                raise CodesError(f"two runs at {corner}")
            changed = stale_source(where / "command.log")
            if changed:
                raise CodesError(f"{changed.relative_to(ROOT)} changed after the run in {where} ended")
            runs[corner] = (codes, model, where.resolve())
        missing = [corner for corner in CORNERS if corner not in runs]
        if missing:
            raise CodesError(f"no run at {', '.join(missing)}")
        ordered = {corner: runs[corner] for corner in CORNERS}
        text = text_of(ordered, digest.stamp(digest.TRAINING))
        tomllib.loads(text)
    except (CodesError, digest.DigestError, OSError) as error:
        print(f"write_codes.py: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
