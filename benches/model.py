#!/usr/bin/env python3
# ==============================================================================
# model.py  model and lane benches: extraction, training, transistor lane
# ==============================================================================
"""Extract the model's parameters, train the logic on the model, and with
--lane run the transistor lane at the codes found and the worst aggressor phase.

Training with the comparator offsets drawn from the extracted sigma gives the
training time. A second training with zero offsets gives the codes for the
eye, the phase sweep and the lane, because the transistor lane carries no
mismatch and trim codes found against drawn offsets would inject them.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import lane, logic, patterns, sim
from benches import lanecheck as lc
from model import digest, extract
from model import params as pf
from model import superpose as sp

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [ROOT / "model" / "vx_model.sv", ROOT / "model" / "tb_model.sv"]
RTL = ROOT / "rtl"
SEED = 1
LIMIT_US = 2000.0
MISSION_US = 20.0
PHASE_STEP_PS = 10.0
RESET_VICTIM = 18
RESET_CANCELLER = 18
CORNER_PARAMS = ROOT / "model" / "corners"
RESULT = re.compile(r"^result:\s*(\w+)\s*=\s*(-?\d+(?:\.\d*)?)\s*$")


class ModelError(RuntimeError):
    pass


class TrainingError(ModelError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ------------------------------------------------------------------------------
# Verilator
# ------------------------------------------------------------------------------

def build(folder):
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "vx_ctrl.sv" for path in sources):
        raise ModelError("rtl/vx_ctrl.sv is missing, so there is no logic to train")
    target = folder / "obj_model"
    # The model and the logic run in the fast files, so only they are
    # optimised: the run library and the slow files at -O0 build in 70
    # against 83 CPU seconds and train at the same speed.
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O0 -j2", "--Mdir", str(target),
               "-I" + str(ROOT / "model"), "--top-module", "tb_model"] + [str(path) for path in SOURCES + sources]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "verilator.log").write_text(result.stdout)
    if result.returncode != 0 or not (target / "Vtb_model").is_file():
        raise ModelError(f"Verilator build failed; see {folder / 'verilator.log'}")
    return target / "Vtb_model"


def results(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("result:"):
            match = RESULT.match(line)
            if not match:
                raise ModelError(f"unparsed result line: {line.strip()}")
            found[match.group(1)] = float(match.group(2))
    if "trained" not in found:
        raise ModelError("the model run printed no result")
    return found


def register_codes(params, train_code):
    """Plusargs of the codes that the host writes from the extraction before a bring-up.

    The victim and canceller VGAs sit at the unity code and h1 at the
    victim's first post-cursor. The delay search and the adaptation run the
    canceller at the training code, and tracking stays off in mission,
    because it adapts at the unity code with the victim active and would
    pull the weights back to the compressed NEXT.
    """
    unity = int(round(params["unity_code"]))
    return [f"+victim_code={unity}", f"+canceller_code={unity}", f"+h1={logic.h1_code(params)}",
            f"+train_code={train_code}", "+tracking=0"]


def train(binary, folder, params_path, name, offsets, phase_ps, registers=()):
    arguments = [str(binary), f"+params={params_path}", f"+seed={SEED}", f"+offsets={offsets}",
                 f"+agg_phase_ps={phase_ps}", f"+limit_us={LIMIT_US}", f"+mission_us={MISSION_US}",
                 *registers]
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "%Error" in result.stdout:
        raise ModelError(f"model run {name} failed; see {folder / name}.log")
    found = results(result.stdout)
    match = re.search(r"vx_model: linear_violations = (\d+)", result.stdout)
    if not match:
        raise ModelError(f"model run {name} printed no linear-range count")
    found["linear_violations"] = int(match.group(1))
    return found


# Canceller codes held on the model for the consistency check, near those
# that the logic trains, so that the canceller, the compression and the NEXT
# scale all take part.
CHECK_CODES = {"delay": 96, "taps": [-5, -7, 14]}


def consistency(binary, folder, params_path, params):
    """Largest difference in mV between the SystemVerilog model and superpose.py.

    The first decisions are dumped without noise or jitter, with the
    canceller codes of CHECK_CODES held on the model and the logic's reset
    codes on the VGAs, and those from 100 to 200 ns are recomputed here.
    """
    dump = folder / "consistency.txt"
    held = [f"+hold_delay={CHECK_CODES['delay']}"] + [f"+hold_w{k}={w}" for k, w in enumerate(CHECK_CODES["taps"])]
    arguments = [str(binary), f"+params={params_path}", f"+seed={SEED}", "+offsets=0", "+noise_mv=0",
                 "+jitter_ps=0", "+limit_us=0.4", f"+dump={dump}", "+dump_bits=3000"] + held
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "consistency.log").write_text(result.stdout)
    if result.returncode != 0 or not dump.is_file():
        raise ModelError(f"the consistency run failed; see {folder / 'consistency.log'}")
    data = np.loadtxt(dump, ndmin=2)
    if data.shape[0] < 2000 or data.shape[1] != 3:
        raise ModelError(f"{dump}: too few decisions")
    index, values = data[:, 0].astype(int), data[:, 1]
    keep = (index >= 1000) & (index < 2000)
    count = int(index.max()) + 1
    bench = tomllib.loads(extract.LANE_CODES.read_text())["bench"]
    # The logic's register reset codes on the VGAs, which hold over the
    # compared window whatever unity code the extraction found (24 at slow,
    # 16 at fast).
    codes = dict(CHECK_CODES, victim=RESET_VICTIM, canceller=RESET_CANCELLER)
    victim = patterns.prbs7(count, seed=bench["victim_seed"])
    aggressor = patterns.prbs31(count, seed=bench["aggressor_seed"])
    expected = 1e3 * sp.samples(params, codes, params["aggressor_delay_ps"], victim, aggressor)
    return float(np.max(np.abs(expected[index[keep]] - values[keep])))


def codes_of(found):
    return {"delay": int(found["delay_code"]), "taps": [int(found[f"tap{k}"]) for k in range(3)],
            "victim": int(found["victim_code"]), "canceller": int(found["canceller_code"]),
            "h1": int(found["h1"]), "peak": int(found["ctle_peak"])}


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

def lane_codes(found, phase_ps):
    bench = tomllib.loads(extract.LANE_CODES.read_text())["bench"]
    bench = dict(bench, aggressor_delay_ps=phase_ps)
    codes = {"bench": bench, "ctle": {"peak": int(found["ctle_peak"])},
             "canceller": {"delay": int(found["delay_code"]), "taps": [int(found[f"tap{k}"]) for k in range(3)]},
             "summation": {"victim": int(found["victim_code"]), "canceller": int(found["canceller_code"])},
             "dfe": {"h1": int(found["h1"]), "trim": [int(found[f"trim{k}"]) for k in range(4)]},
             "monitor": {"threshold": int(found["mon_threshold"]), "trim": int(found["mon_trim"]),
                         "delay": int(found["mon_delay"])}}
    return codes


def toml_text(codes):
    lines = ["# Codes found by the logic trained on the model, aggressor at the worst phase.",
             "# Written by benches/model.py."]
    for section, values in codes.items():
        lines.append(f"\n[{section}]")
        for key, value in values.items():
            if isinstance(value, list):
                lines.append(f"{key} = [{', '.join(str(int(item)) for item in value)}]")
            elif isinstance(value, float) and not value.is_integer():
                lines.append(f"{key} = {value}")
            else:
                lines.append(f"{key} = {int(value)}")
    return "\n".join(lines) + "\n"


def model_inner_eye(params, codes, phase_ps, bench, bits):
    """Inner eye of the model over the lane bench's compared bits and instants."""
    count = bits + int(lane.FILL / lane.UI) + lane.SPARE_BITS
    victim = np.array(patterns.prbs7(count, seed=bench["victim_seed"]))
    aggressor = np.array(patterns.prbs31(count, seed=bench["aggressor_seed"]))
    values = sp.samples(params, codes, phase_ps, victim, aggressor)
    instants = sp.instant(params) * 1e-12 + np.arange(count) * lane.UI
    keep = (instants > lane.FILL) & (instants < count * lane.UI - lane.UI)
    first = int(np.nonzero(keep)[0][0])
    samples = values[keep]
    lag = lc.latency(samples, victim, 40, first=first)
    index = first + np.arange(samples.size) - lag
    return lc.eye_inner(samples, victim[index], victim[index - 1])


def run_lane(folder, codes_path, bits):
    command = [sys.executable, "-m", "benches.lane", "--codes", str(codes_path), "--bits", str(bits)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "lane_bench.log").write_text(result.stdout)
    if result.returncode != 0:
        raise ModelError(f"the lane run failed; see {folder / 'lane_bench.log'}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for key in ("errors", "bits", "eye_inner_mv", "energy_pj_per_bit", "cpu_s"):
        if key not in found:
            raise ModelError(f"the lane run printed no {key}")
    return found


def eye_error_pct(model_mv, lane_mv):
    if lane_mv <= 0:
        raise ModelError("the transistor lane's inner eye is closed")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_file(corner):
    return CORNER_PARAMS / f"model_params_{corner}.txt"


def committed_params(corner, temperature, netlist):
    """The corner's parameter file that make model-params wrote from an extraction of this netlist."""
    path = corner_file(corner)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if not path.is_file():
        raise ModelError(f"{shown} is missing; run make model-params")
    text = path.read_text()
    try:
        same = digest.recorded_netlist(text) == digest.netlist(Path(netlist).read_text())
    except digest.DigestError as error:
        raise ModelError(f"{shown}: {error}") from error
    if not same:
        raise ModelError(f"{shown} was not extracted from this bench's netlist; run make model-params")
    made_at = re.search(r"^#.* at corner (\w+), (-?\d+(?:\.\d+)?) C", text, re.M)
    if not made_at or made_at.group(1) != corner or float(made_at.group(2)) != temperature:
        raise ModelError(f"{shown} was not extracted at corner {corner}, {temperature:g} C")
    return pf.loads(text)


def bench(with_lane, bits, extracting):
    folder, header, netlist = sim.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    params_path = folder / "model_params.txt"
    if extracting:
        params, checks, cpu = extract.extract(folder, header, netlist, corner, temperature, vdd)
        figures["extract_cpu_s"] = sum(cpu.values())
        figures.update({f"extract_{name}_cpu_s": seconds for name, seconds in cpu.items()})
        pf.write(params_path, params, [f"written by model/extract.py at corner {corner}, {temperature:g} C"])
    else:
        params, checks = committed_params(corner, temperature, netlist), {}
        pf.write(params_path, params, [f"copied from {corner_file(corner).relative_to(ROOT)}"])
    figures.update(trim_lsb_mv=params["trim_lsb_mv"], thr_lsb_mv=params["thr_lsb_mv"],
                   offset_sigma_mv=params["offset_sigma_mv"], linear_mv=params["linear_mv"],
                   tap_spacing_ps=params["tap_spacing_ps"], delay_range_ps=params["delay_ps"][-1],
                   next_peak_mv=1e3 * float(np.max(np.abs(params["next_pulse"]))),
                   held_high_mv=params["held_high_mv"], held_low_mv=params["held_low_mv"], **checks)

    binary = build(folder)
    mismatch = consistency(binary, folder, params_path, params)
    figures["model_mismatch_mv"] = mismatch
    if mismatch > 0.01:
        raise ModelError(f"the SystemVerilog model and superpose.py differ by {mismatch:.3f} mV")
    nominal = params["aggressor_delay_ps"]
    figures["code_train_canceller"] = logic.training_code(params)
    registers = register_codes(params, figures["code_train_canceller"])
    drawn = train(binary, folder, params_path, "train_drawn", 1, nominal, registers)
    clean = train(binary, folder, params_path, "train_zero", 0, nominal, registers)
    for name, found in (("drawn", drawn), ("zero", clean)):
        if not found["trained"]:
            raise TrainingError(f"training with {name} offsets stopped in state {found['state']:.0f}, "
                                f"status {found['status']:.0f}, after {found['time_us']:.1f} us", figures)
    figures["train_time_us"] = drawn["time_us"]
    codes = codes_of(clean)
    figures.update(code_delay=codes["delay"], code_w0=codes["taps"][0], code_w1=codes["taps"][1],
                   code_w2=codes["taps"][2], code_victim=codes["victim"], code_h1=codes["h1"],
                   code_mon_delay=clean["mon_delay"], code_mon_threshold=clean["mon_threshold"])
    for k in range(4):
        figures[f"code_trim{k}"] = clean[f"trim{k}"]
    figures.update(model_errors=clean["errors"], model_bits=clean["bits"],
                   model_errors_drawn=drawn["errors"],
                   linear_violations=clean["linear_violations"] + drawn["linear_violations"])

    # The tap adaptation steps the monitor phase over the whole UI, so its
    # weights fit the residual waveform rather than one sampling instant, and
    # an aggressor phase change only moves the instants along that waveform.
    # The weights trained at the nominal phase are therefore swept unchanged.
    phases = nominal + np.arange(0.0, 100.0, PHASE_STEP_PS)
    worst, eyes = sp.worst_phase(params, codes, phases)
    figures["worst_phase_ps"] = worst
    figures["eye_worst_case_mv"] = 1e3 * min(eyes)
    off, on, ratio = sp.model_suppression(params, codes)
    figures.update(model_suppression_db=ratio, model_next_off_mvppd=1e3 * off, model_next_on_mvppd=1e3 * on)
    width, _, _ = sp.statistical_eye(params, codes, worst)
    figures["eye_width_ui"] = width

    codes_path = folder / "lane_codes.toml"
    lane_set = lane_codes(clean, worst)
    codes_path.write_text(toml_text(lane_set))
    figures["eye_model_mv"] = 1e3 * model_inner_eye(params, codes, worst, lane_set["bench"], bits)

    if with_lane:
        found = run_lane(folder, codes_path, bits)
        for key in ("errors", "bits", "eye_inner_mv", "energy_pj_per_bit"):
            figures[key] = found[key]
        figures["lane_cpu_s"] = found["cpu_s"]
        figures["eye_error_pct"] = eye_error_pct(figures["eye_model_mv"], found["eye_inner_mv"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane")
    parser.add_argument("--bits", type=int, default=256, help="bits the lane compares")
    parser.add_argument("--extract", action="store_true",
                        help="extract the blocks at this corner in place of reading model/corners")
    args = parser.parse_args(argv)
    try:
        figures = bench(args.lane, args.bits, args.extract)
    except TrainingError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sim.print_figures(dict(error.figures, cpu_s=sim.child_cpu_seconds()))
        return 1
    except (ModelError, logic.LogicError, extract.ExtractError, pf.ParamError, sp.EyeError, sim.BenchError,
            lc.MeasureError,
            OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        print(f"cpu_s = {sim.child_cpu_seconds():.1f}")
        return 1
    figures["cpu_s"] = sim.child_cpu_seconds()
    print("# eye_width_ui is an estimate at 1e-12 with 1 mV rms noise and 1 ps rms jitter")
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
