#!/usr/bin/env python3
# ==============================================================================
# budget.py  cursor, canceller, training and energy budget
# ==============================================================================
"""Budget of the slice from the channel model, the CTLE and a lane run."""

import argparse
import os
import re
import resource
import string
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import lane, sim, waves

ROOT = Path(__file__).resolve().parent.parent

DECK = Path(__file__).resolve().parent / "deck.sp"
LIMITS = ROOT / "signoff" / "vanext.limits.toml"
CODES = ROOT / "lane" / "lane_tt_codes.toml"
CORNERS = ["tt", "slow", "fast"]

UI = 100e-12
BITRATE = 1 / UI
STEP = 1e-12                 # resampling grid
SAMPLES = round(UI / STEP)
LAUNCH = 0.3e-9
STOP = 10.3e-9
SOURCE_EDGE = 30e-12         # transmitters, 0 to 100 %
RAMP_PER_EDGE = 1 / 0.6      # linear ramp over its 20 to 80 % time
REPLICA_STEP = 0.1           # Vppd, about one tap's share at the FIR load
DAC_CODES = 31               # 5 bits and a sign
SPACINGS_PS = np.arange(17, 36)
PLAN_EDGE_PS = 30.0          # 20 to 80 %

# Tap steps of the two-stage tap cells (first and second cell, at the code
# where the worse one is printed) and the slowest tap edge (20 to 80 %) at
# code 64, from the delay bench at each corner on the tree of this file.
BUILT_TAPS = {
    "tt":   {"steps_ps": (25.26, 23.58), "edge_ps": 33.07},
    "slow": {"steps_ps": (31.73, 28.99), "edge_ps": 38.98},
    "fast": {"steps_ps": (21.47, 20.00), "edge_ps": 28.56},
}

TRAINING_CLOCK = 156.25e6
TRAINING_PLAN_US = {"offset calibration": 35, "lag search": 70, "delay search": 150,
                    "tap adaptation, five phases": 150}
TIMEOUTS = {"offset calibration": "to_offset", "lag search": "to_lag", "delay search": "to_delay",
            "tap adaptation, five phases": "to_adapt"}
TRAINING_LIMIT_US = 1000
ENERGY_LIMIT = 22.0          # pJ/bit
SUPPRESSION_DB = (12, 20)


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    table = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise BudgetError(f"{limits} has no corner {missing}")
    return table


def corner_header(corner, kit):
    """Kit model sections, temperature and supplies of one corner of the limits."""
    models = f"{kit}/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}"]
    lines += [f".lib {models}/corner{key.upper()}.lib {key}_{corner.get(key, 'typ')}"
              for key in ("res", "cap", "hbt")]
    lines += [f".lib {models}/cornerDIO.lib dio_{process}", f".include {models}/sg13g2_bondpad.lib",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param vcc={corner['params']['vcc']}"]
    return "\n".join(lines)


def step_source(name, plus, minus, swing, edge):
    """Differential step of `swing` peak to peak, open circuit, at LAUNCH."""
    low, high = f"{{vcc-0.25-{swing / 4:g}}}", f"{{vcc-0.25+{swing / 4:g}}}"
    times = f"0 {{}} {LAUNCH:.4g} {{}} {LAUNCH + edge:.4g} {{}}"
    return (f"v{name}p {plus} 0 pwl({times.format(low, low, high)})\n"
            f"v{name}n {minus} 0 pwl({times.format(high, high, low)})")


def deck(corner_name, corner, kit, peaking):
    built_ramp = BUILT_TAPS[corner_name]["edge_ps"] * 1e-12 * RAMP_PER_EDGE
    return string.Template(DECK.read_text()).substitute(
        corner=corner_name, header=corner_header(corner, kit), root=ROOT, stop=f"{STOP:.4g}",
        peak1=(peaking >> 1) & 1, peak0=peaking & 1,
        victim_source=step_source("far", "vsp", "vsn", 1.0, SOURCE_EDGE),
        aggressor_source=step_source("agg", "asp", "asn", 1.0, SOURCE_EDGE),
        plan_source=step_source("rplan", "r0p", "r0n", REPLICA_STEP, PLAN_EDGE_PS * 1e-12 * RAMP_PER_EDGE),
        built_source=step_source("rbuilt", "r1p", "r1n", REPLICA_STEP, built_ramp))


def simulate(folder, peaking):
    """Step responses at every corner, two ngspice runs at a time."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    table, decks = corners(), []
    for name in CORNERS:
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        (work / "steps.txt").unlink(missing_ok=True)
        sim.spiceinit(work)
        decks.append(sim.write_deck(work, "budget", deck(name, table[name], kit, peaking)))
    steps = {}
    for name, path, run in zip(CORNERS, decks, sim.run_decks(decks, jobs=2)):
        if run.returncode != 0 or not sim.figures(run.text):
            raise BudgetError(f"ngspice failed at {name}; see {path.with_suffix('.log')}")
        steps[name] = waves.transient(folder / name / "steps.txt").columns()
    return steps


# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------

def uniform(time, wave):
    """Step response on the STEP grid from 0, less its level before LAUNCH."""
    if time[0] > 0 or time[-1] < LAUNCH + 20 * UI:
        raise BudgetError("step response does not cover the launch and 20 UI after it")
    return np.interp(np.arange(0.0, time[-1], STEP), time, wave) - np.interp(LAUNCH - 10 * STEP, time, wave)


def pulse_of_step(step, width=SAMPLES):
    """Response to one bit: the step less itself one bit later."""
    step = np.asarray(step, dtype=float)
    return step - np.concatenate([np.zeros(width), step[:-width]])


def vertical(pulse, width=SAMPLES):
    """h0, h1, residual ISI and inner eye at the phase of the widest inner eye.

    The pulse answers one bit of the full source swing, so each cursor is
    half of it. The DFE removes h1 and every other cursor closes the eye by
    its magnitude: residual = 2 sum |h_n| over n other than 0 and 1, and
    inner eye = 2 h0 - residual.
    """
    pulse = np.asarray(pulse, dtype=float)
    peak = int(np.argmax(pulse))
    if peak < width or peak + 3 * width > pulse.size:
        raise BudgetError("pulse response too short around its peak")
    best = None
    for main in range(peak - width // 2, peak + width // 2):
        cursors, index = pulse[main % width::width] / 2, main // width
        residual = 2 * np.sum(np.abs(np.delete(cursors, [index, index + 1])))
        eye = 2 * cursors[index] - residual
        if best is None or eye > best["eye"]:
            best = {"h0": cursors[index], "h1": cursors[index + 1], "residual": residual, "eye": eye}
    return best


def worst_peak_to_peak(pulse, width=SAMPLES):
    """Peak to peak of the worst bit pattern at the worst phase, max over phase of sum |p|."""
    pulse = np.asarray(pulse, dtype=float)
    padded = np.concatenate([pulse, np.zeros(-pulse.size % width)])
    return float(np.max(np.sum(np.abs(padded.reshape(-1, width)), axis=0)))


# ------------------------------------------------------------------------------
# Canceller fit
# ------------------------------------------------------------------------------

def trapezoid(count, ramp, width=SAMPLES):
    """One bit from sample 0 with linear edges of `ramp` samples."""
    index = np.arange(count)
    return np.clip(index / ramp, 0, 1) - np.clip((index - width) / ramp, 0, 1)


def correlation(first, second):
    """sum_t first(t) second(t - lag) for lag from 1 - len(second) to len(first) - 1."""
    size = first.size + second.size
    circular = np.fft.irfft(np.fft.rfft(first, size) * np.conj(np.fft.rfft(second, size)), size)
    return np.concatenate([circular[size - second.size + 1:], circular[:first.size]])


def fit_taps(target, tap, delays, codes=None):
    """Shift, weights and residual of three taps `delays` samples apart.

    The residual is e(t) = target(t) + sum_k w_k tap(t - shift - d_k), and
    its energy is least where G w = -c, with G_jk = R_tap(d_k - d_j) and
    c_k = R_target,tap(shift + d_k). With `codes` the largest weight sits at
    full code and each other is rounded down or up, whichever leaves less
    energy. The shift is searched over 3 UI either side of the best match.
    """
    target, tap, delays = (np.asarray(x, dtype=float) for x in (target, tap, delays))
    lags = np.arange(1 - tap.size, target.size)
    cross = correlation(target, tap)
    gram = np.interp(delays[None, :] - delays[:, None], np.arange(1 - tap.size, tap.size), correlation(tap, tap))
    if np.linalg.cond(gram) > 1e9:
        raise BudgetError("tap responses are linearly dependent")

    centre = lags[int(np.argmax(np.abs(cross)))]
    shifts = np.arange(centre - 3 * SAMPLES, centre + 3 * SAMPLES + 1)
    c = np.interp(shifts[:, None] + delays[None, :], lags, cross)
    weights = -np.linalg.solve(gram, c.T).T
    options = [weights]
    if codes:
        lsb = np.max(np.abs(weights), axis=1, keepdims=True) / codes
        options = [np.clip(np.floor(weights / lsb) + np.array(up), -codes, codes) * lsb
                   for up in np.ndindex(*(2,) * delays.size)]
    energy = np.array([2 * np.sum(w * c, axis=1) + np.einsum("sj,jk,sk->s", w, gram, w) for w in options])
    option, row = np.unravel_index(int(np.argmin(energy)), energy.shape)
    shift, chosen = float(shifts[row]), options[option][row]

    grid = np.arange(target.size)
    residual = target + sum(w * np.interp(grid - shift - d, np.arange(tap.size), tap, left=0, right=0)
                            for w, d in zip(chosen, delays))
    return shift, chosen, residual


def suppression_db(target, residual):
    before, after = worst_peak_to_peak(target), worst_peak_to_peak(residual)
    if before <= 0 or after <= 0:
        raise BudgetError("a NEXT waveform is flat")
    return 20 * np.log10(before / after)


# ------------------------------------------------------------------------------
# Energy and worst corner
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_figures(path):
    """Figures of a run printed as `name = number`, one a line; '#' lines are notes."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise BudgetError(f"{path}:{number}: not a figure: {line.strip()}")
        found[match.group(1)] = value
    return found


def energy(figures, groups, supplies):
    """Current (mA), supply (V) and pJ/bit of each group at BITRATE, and the total."""
    rows = {}
    for group in groups:
        if f"ma_{group}" not in figures:
            raise BudgetError(f"the lane run gives no current for {group}")
        volts = supplies[group.split("_")[0]]
        rows[group] = (figures[f"ma_{group}"], volts, figures[f"ma_{group}"] * 1e-3 * volts / BITRATE * 1e12)
    return rows, sum(row[2] for row in rows.values())


def worst(values, lowest=True):
    """Corner and value of the worst figure, the lowest or the highest."""
    if not values:
        raise BudgetError("no figure to pick from")
    corner = (min if lowest else max)(values, key=values.get)
    return corner, values[corner]


def timeouts(rtl):
    """Reset value of each training time-out in clock cycles.

    The sequencer counts its time-outs in units of a prescaler, whose last
    count it compares with a literal.
    """
    regs, sequencer = Path(rtl) / "vx_regs.sv", Path(rtl) / "vx_seq.sv"
    for path in (regs, sequencer):
        if not path.is_file():
            raise BudgetError(f"{path}: no such file")
    last = re.findall(r"prescale\s*==\s*\d+'d(\d+)", sequencer.read_text())
    if len(last) != 1:
        raise BudgetError(f"{sequencer}: no single prescaler compare")
    unit = int(last[0]) + 1
    text, cycles = regs.read_text(), {}
    for step, register in TIMEOUTS.items():
        values = re.findall(rf"^\s*{register}\s*<=\s*\d+'([dh])([0-9a-fA-F_]+)\s*;", text, re.M)
        if len(values) != 1:
            raise BudgetError(f"{regs}: no single reset value for {register}")
        base, digits = values[0]
        cycles[step] = unit * int(digits.replace("_", ""), 10 if base == "d" else 16)
    return cycles


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def corner_budget(steps, corner):
    pulse = {name: pulse_of_step(uniform(steps["time"], steps[name])) for name in steps if name != "time"}
    found = vertical(pulse["victim_ctle"])
    found["long"] = uniform(steps["time"], steps["victim_ctle"])[-1] / 2
    found["next_pad"] = worst_peak_to_peak(pulse["next_pad"])
    found["next_ctle"] = worst_peak_to_peak(pulse["next_ctle"])
    for db in SUPPRESSION_DB:
        found[f"eye_{db}"] = found["eye"] - found["next_ctle"] / 10 ** (db / 20)

    target = pulse["next_ctle"]
    built = BUILT_TAPS[corner]
    ramp = {"plan": PLAN_EDGE_PS, "built": built["edge_ps"]}
    delays = {"plan": SPACINGS_PS[:, None] * np.arange(3), "built": np.cumsum([[0.0, *built["steps_ps"]]], axis=1)}
    for kind in ("replica", "direct"):
        for taps in ("plan", "built"):
            tap = (pulse[f"replica_{taps}"] if kind == "replica"
                   else trapezoid(target.size, ramp[taps] * 1e-12 * RAMP_PER_EDGE / STEP))
            for weights, codes in (("ideal", None), ("coded", DAC_CODES)):
                found[f"{kind}_{weights}_{taps}"] = [
                    suppression_db(target, fit_taps(target, tap, spaced * 1e-12 / STEP, codes)[2])
                    for spaced in delays[taps]]
    return found


def table(found, peaking, limits, lane_path, lane_figures, lane_corner, supplies, groups, cpu):
    def line(label, cells, source=""):
        return f"{label:<50}" + "".join(f"{cell:>13}" for cell in cells) + f"   {source}"

    def corners_line(label, key, lowest, source="ngspice at each corner", scale=1e3):
        values = {c: scale * np.atleast_1d(found[c][key]) for c in CORNERS}
        cells = [f"{v[0]:.1f}" if v.size == 1 else f"{v.min():.1f} to {v.max():.1f}" for v in values.values()]
        if lowest is None:
            return line(label, cells + [""], source)
        where, value = worst({c: v.min() if lowest else v.max() for c, v in values.items()}, lowest)
        return line(label, cells + [f"{value:.1f} {where:<4}"], source)

    lines = ["Figures marked ngspice come from the budget's own deck (channel model, pads, termination, CTLE",
             "and replica on transistors) at the corner of their column. Plan figures are the architecture's.",
             "",
             line(f"Cursors at the CTLE output, peaking code {peaking}", CORNERS + ["worst"], "source"),
             corners_line("  h0 (mV)", "h0", True),
             corners_line("  h1 (mV)", "h1", None),
             corners_line("  long run (mV)", "long", None),
             corners_line("  residual ISI (mVppd)", "residual", False),
             corners_line("  inner eye, no NEXT (mVppd)", "eye", True),
             corners_line("  NEXT at the pad, worst pattern (mVppd)", "next_pad", False),
             corners_line("  NEXT at the CTLE output, worst pattern (mVppd)", "next_ctle", False)]
    lines += [corners_line(f"  inner eye, NEXT {db} dB down (mVppd)", f"eye_{db}", True,
                           f"ngspice at each corner, {db} dB assumed") for db in SUPPRESSION_DB]

    lines += ["", line("Canceller fit, suppression (dB)", CORNERS + ["worst"], "source"),
              f"  plan taps {SPACINGS_PS[0]} to {SPACINGS_PS[-1]} ps apart, "
              f"{PLAN_EDGE_PS:.0f} ps edges (20 to 80 %)"]
    names = {"replica": "CTLE replica", "direct": "no replica",
             "ideal": "ideal weights", "coded": "5 bits and sign"}
    for taps in ("plan", "built"):
        if taps == "built":
            source = "delay bench, CI run of the first lane"
            lines += ["  built taps",
                      line("    tap steps (ps)", [" + ".join(f"{s:.1f}" for s in BUILT_TAPS[c]["steps_ps"])
                                                  for c in CORNERS] + [""], source),
                      line("    tap edge, 20 to 80 % (ps)", [f"{BUILT_TAPS[c]['edge_ps']:.1f}" for c in CORNERS]
                           + [""], source)]
        for kind in ("replica", "direct"):
            for weights in ("ideal", "coded"):
                lines.append(corners_line(f"    {names[kind]}, {names[weights]}", f"{kind}_{weights}_{taps}",
                                          True, scale=1))

    period_us = 1e6 / TRAINING_CLOCK
    lines += ["", line(f"Training at {TRAINING_CLOCK / 1e6:.2f} MHz", ["plan us", "time-out us", "cycles", ""],
                       "source")]
    plan = dict(TRAINING_PLAN_US, total=sum(TRAINING_PLAN_US.values()))
    cycles = dict(limits, total=sum(limits.values())) if limits else None
    for step, us in plan.items():
        label = f"total, limit {TRAINING_LIMIT_US} us" if step == "total" else step
        cells = [f"{cycles[step] * period_us:.1f}", f"{cycles[step]}"] if cycles else ["", ""]
        lines.append(line(f"  {label}", [f"{us:.0f}", *cells, ""],
                          "plan, architecture section 9" + ("; logic's reset values" if cycles else "")))
    if not cycles:
        lines.append("  The logic is not built, so no register reset values are read.")

    rows, total = energy(lane_figures, groups, supplies)
    lines += ["", line(f"Energy at {BITRATE / 1e9:.0f} Gb/s, {lane_corner}", ["mA", "V", "pJ/bit", ""],
                       f"source: {lane_path}")]
    lines += [line(f"  {group}", [f"{ma:.2f}", f"{volts:.2f}", f"{pj:.2f}", ""], "lane run")
              for group, (ma, volts, pj) in rows.items()]
    lines.append(line(f"  total, limit {ENERGY_LIMIT:.0f} pJ/bit",
                      ["", "", f"{total:.2f}", "met" if total <= ENERGY_LIMIT else "over"], "lane run"))
    if "energy_pj_per_bit" in lane_figures:
        lines.append(line("  the lane's own figure", ["", "", f"{lane_figures['energy_pj_per_bit']:.2f}", ""],
                          "lane run"))
    lines += ["", f"ngspice CPU time of the three corners: {cpu:.1f} s"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", type=Path, required=True, help="printed figures of a lane run")
    parser.add_argument("--lane-corner", default="tt", help="corner of that lane run")
    parser.add_argument("--codes", type=Path, default=CODES, help="codes file holding the CTLE peaking code")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="logic sources with the time-outs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "budget", help="run folder")
    args = parser.parse_args(argv)
    try:
        lane_figures = read_figures(args.lane)
        corner = corners()[args.lane_corner]
        supplies = {"vcc": corner["params"]["vcc"], "vdd": corner["vdd"]}
        groups = [port for port in lane.lane_ports() if port.startswith(("vcc_", "vdd_"))]
        energy(lane_figures, groups, supplies)
        peaking = tomllib.loads(args.codes.read_text())["ctle"]["peak"]
        limits = timeouts(args.rtl) if args.rtl.exists() else None
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        steps = simulate(args.folder, peaking)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        found = {name: corner_budget(steps[name], name) for name in CORNERS}
        print(table(found, peaking, limits, args.lane, lane_figures, args.lane_corner, supplies, groups, cpu))
    except (BudgetError, sim.BenchError, OSError, KeyError, ValueError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
