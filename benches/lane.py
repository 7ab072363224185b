#!/usr/bin/env python3
# ==============================================================================
# lane.py  whole-lane bench: PRBS7 through channel and transistor lane
# ==============================================================================
"""Run the lane at one corner and print its figures.

The deck is built here: far-end and aggressor transmitters, the channel
model, the 5 GHz clock, the reference current, the codes and the lane
itself. Afterwards the 32-bit words are read on clk312 and compared with the
bits sent, the slicer-input eye is taken at the comparators' sampling
instants, and the supply currents give the energy per bit.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import lanecheck as lc
from benches import patterns, sim, waves

ROOT = Path(__file__).resolve().parent.parent
LANE = ROOT / "spice/levels/lane.sp"
LEVELS = ["delay_line", "monitor_delay", "fir", "canceller", "dfe", "demux_hbt", "monitor", "lane"]
BEHAVIOURAL = ROOT / "spice/behavioural"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)

BITRATE = 10e9
UI = 1 / BITRATE
EDGE = 30e-12
GROUPS = ["front", "canc", "sum", "clk", "slice", "demux", "conv"]

# A word launched before FILL can hold bits from before the first one sent,
# the source's idle level, because bits reach the word 2.7 ns after they are
# sent and a word spans 3.2 ns. The spare bits leave room for the eighth
# word's read at any word clock phase.
FILL = 6e-9
SPARE_BITS = 36

# The simulator gives the latches no mismatch, so the dividers and the demux
# latches, which hold no data at power-up, start balanced. When the demux
# tail line came up, about 2 ns into the power-up, they resolved from
# round-off within one pseudo-transient step and the Newton iteration
# diverged. A small current into one side of each divider and of each demux
# latch output sets their state while the supplies rise, as mismatch would.
DEMUX_LATCHES = ["ea1", "ea", "eb", "oa1", "oa", "ob", "eaa1", "eba1", "oaa1", "oba1"]
KICKED = (["xlane.xdmx.qlp", "xlane.c125lp"] + [f"xlane.xdmx.{name}p" for name in DEMUX_LATCHES]
          + [f"xlane.d{k}p" for k in range(8)])


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def bits_of(value, width, signed):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {width} bits")
    value &= (1 << width) - 1
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def sign_magnitude(value, width):
    if abs(value) >= 1 << width:
        raise ValueError(f"weight {value} does not fit {width} bits and a sign")
    return [int(value < 0)] + bits_of(abs(value), width, signed=False)


def code_levels(codes):
    """Map every code port of the lane to 0 or 1."""
    levels = {}

    def put(names, values):
        for name, value in zip(names, values):
            levels[name] = value

    put(["peak1", "peak0"], bits_of(codes["ctle"]["peak"], 2, signed=False))
    put([f"dly{k}" for k in range(6, -1, -1)], bits_of(codes["canceller"]["delay"], 7, signed=False))
    for tap, weight in enumerate(codes["canceller"]["taps"]):
        put([f"w{tap}s"] + [f"w{tap}c{k}" for k in range(4, -1, -1)], sign_magnitude(weight, 5))
    put(["vws"] + [f"vwc{k}" for k in range(4, -1, -1)], sign_magnitude(codes["summation"]["victim"], 5))
    put([f"cwc{k}" for k in range(4, -1, -1)], bits_of(codes["summation"]["canceller"], 5, signed=False))

    h1 = codes["dfe"]["h1"]
    thresholds = {"evp": h1, "evn": -h1, "odp": h1, "odn": -h1, "mnt": codes["monitor"]["threshold"]}
    trims = dict(zip(["evp", "evn", "odp", "odn"], codes["dfe"]["trim"]))
    trims["mnt"] = codes["monitor"]["trim"]
    for unit in thresholds:
        threshold = bits_of(thresholds[unit], 8, signed=True)
        trim = bits_of(trims[unit], 7, signed=True)
        put([f"{unit}_thr{k}" for k in range(7, -1, -1)], threshold)
        put([f"{unit}_trim{k}" for k in range(6, -1, -1)], trim)
        put([f"{unit}_thr{k}_b" for k in range(7, -1, -1)], [1 - bit for bit in threshold])
        put([f"{unit}_trim{k}_b" for k in range(6, -1, -1)], [1 - bit for bit in trim])
    put([f"mdl{k}" for k in range(6, -1, -1)], bits_of(codes["monitor"]["delay"], 7, signed=False))
    return levels


def lane_ports():
    text = LANE.read_text()
    match = re.search(r"^\.subckt\s+lane\s+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise sim.BenchError(f"{LANE} holds no .subckt lane")
    return match.group(1).replace("+", " ").split()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CLOCK_PERIOD = 200e-12
CLOCK_EDGE = 25e-12


def following_power(name, node, raw):
    """Source line that holds `node` at the voltage of `raw` times the power node."""
    return f"b{name} {node} 0 v=v({sim.POWER})*v({raw})"


def clock_sources(delay, terms=0):
    """Source lines of the 5 GHz clock, each side 0.6 V around vcc - 0.2.

    With terms = 0 each side is a trapezoid that starts rising at delay, with
    25 ps edges. Otherwise each side is the sum of the first `terms` odd
    harmonics of that trapezoid, with the same mid-edge crossings. Either is
    built on ck0p_raw and ck0n_raw and scaled by the power node.
    """
    if terms < 0:
        raise ValueError("clock harmonics must not be negative")
    scaled = [following_power("ckp", "ck0p", "ck0p_raw"), following_power("ckn", "ck0n", "ck0n_raw")]
    if terms == 0:
        return [f"vckp ck0p_raw 0 PULSE({{vcc-0.5}} {{vcc+0.1}} {delay:.4g} 25p 25p 75p 200p)",
                f"vckn ck0n_raw 0 PULSE({{vcc+0.1}} {{vcc-0.5}} {delay:.4g} 25p 25p 75p 200p)"] + scaled
    crossing = delay + CLOCK_EDGE / 2
    lines = []
    for side, sign in (("p", 0.0), ("n", 180.0)):
        node = f"ck0{side}_raw"
        for index in range(terms):
            order = 2 * index + 1
            angle = np.pi * order * CLOCK_EDGE / CLOCK_PERIOD
            amplitude = 4 * 0.3 / (order * np.pi) * np.sin(angle) / angle
            phase = (sign - 360.0 * order * crossing / CLOCK_PERIOD) % 360.0
            offset = "{vcc-0.2}" if index == 0 else "0"
            below = "0" if index == terms - 1 else f"ck{side}_h{order + 2}"
            lines.append(f"vck{side}{order} {node} {below} SIN({offset} {amplitude:.6g} "
                         f"{order / CLOCK_PERIOD:.6g} 0 0 {phase:.6g})")
            node = below
    return lines + scaled


def pwl_source(name, node_p, node_n, bits, amplitude, common, delay, breakpoints=True):
    """Differential NRZ source, as PWL voltage sources or as expression sources.

    Both carry the same corners and follow the power node. A PWL source makes
    ngspice step onto every corner and restart there at a tenth of its step,
    while the expression source leaves the step to the truncation error
    control.
    """
    bits = [int(bit) for bit in bits]
    if breakpoints:
        raw = patterns.differential_pwl(bits, UI, EDGE, amplitude, common, delay,
                                        names=(f"v{name}p", f"v{name}n"),
                                        nodes=((f"{node_p}_raw", "0"), (f"{node_n}_raw", "0")))
        return (raw + following_power(f"{name}p", node_p, f"{node_p}_raw") + "\n"
                + following_power(f"{name}n", node_n, f"{node_n}_raw") + "\n")
    half = amplitude / 4
    points = patterns.nrz_points(bits, UI, EDGE, -half, half, delay)
    pairs = [f"{time:.12g},{value:.12g}" for time, value in points]
    body = "\n".join("+ " + ",".join(pairs[start:start + 4]) + ("," if start + 4 < len(pairs) else "")
                     for start in range(0, len(pairs), 4))
    return (f"b{name}p {node_p} 0 v=v({sim.POWER})*({{{common}}}+pwl(time,\n{body}))\n"
            f"b{name}n {node_n} 0 v=v({sim.POWER})*({{{common}}}-pwl(time,\n{body}))\n")


def deck(codes, victim, aggressor, stop, op_time=15e-9, max_step=4e-12, clock_terms=2, breakpoints=False):
    bench = codes["bench"]
    levels = code_levels(codes)
    ports = lane_ports()
    lines = ["* lane bench, written by lane.py"]
    lines += [f".include $ROOT/spice/levels/{name}.sp" for name in LEVELS]
    lines += [".include $ROOT/channel/backplane.sp", ".options noinit method=gear maxord=2 klu", ""]

    lines += ["* power-up network, supplies and one ammeter for each supply group"]
    lines += sim.power_up()
    lines += [f"evcc vcc 0 {sim.POWER} 0 {{vcc}}", f"evdd vdd 0 {sim.POWER} 0 {{vdd}}"]
    # Each group is fed through 0.25 Ohm of package and board path with 20 pF
    # of decoupling, so the switching of the CMOS 1:4 sees a real supply.
    for port in ports:
        if port.startswith(("vcc_", "vdd_")):
            lines += [f"vi_{port} {port.split('_')[0]} {port}_s 0",
                      f"rs_{port} {port}_s {port} 0.25",
                      f"cd_{port} {port} 0 20p"]

    # ngspice restarts at a tenth of its step on every corner of a PWL or
    # PULSE source, which cost about a third of the lane's time points, so
    # the clock is a sum of harmonics and the data come from expression
    # sources, and neither sets breakpoints.
    lines += ["", "* far-end transmitter and channel"]
    lines.append(pwl_source("far", "farp", "farn", victim, 1.0, "vcc-0.25", 0.0, breakpoints))
    lines += ["rfarp farp txp 50", "rfarn farn txn 50"]
    lines.append("xchannel txp txn padp padn aggtxp aggtxn channel")

    lines += ["", "* local aggressor: serialiser copy into the canceller, driver into the connector"]
    delay = bench["aggressor_delay_ps"] * 1e-12
    driver = delay + bench["tx_latency_ps"] * 1e-12
    lines.append(pwl_source("agt", "agtp", "agtn", aggressor, 1.0, "vcc-0.25", driver, breakpoints))
    lines += ["ragtp agtp aggtxp 50", "ragtn agtn aggtxn 50"]
    lines.append(pwl_source("ags", "agsp", "agsn", aggressor, 0.6, "vcc-0.15", delay, breakpoints))
    lines += ["ragsp agsp aggp 50", "ragsn agsn aggn 50"]

    lines += ["", "* 5 GHz clock, 1.2 Vppd open circuit through 50 Ohm per side, reference current"]
    lines += clock_sources(bench["clock_delay_ps"] * 1e-12, clock_terms)
    lines += ["rckp ck0p ckp 50", "rckn ck0n ckn 50",
              f"giref vcc iref {sim.POWER} 0 100u", "riref vcc iref 1meg"]

    lines += ["", "* register codes"]
    for port in ports:
        if port in levels:
            if levels[port]:
                lines.append(f"ec_{port} {port} 0 {sim.POWER} 0 {{vdd}}")
            else:
                lines.append(f"vc_{port} {port} 0 0")

    code_port = re.compile(r"peak\d|dly\d|w\d(s|c\d)|vw(s|c\d)|cwc\d|(evp|evn|odp|odn|mnt)_(thr|trim)\d(_b)?|mdl\d")
    missing = [port for port in ports if code_port.fullmatch(port) and port not in levels]
    if missing:
        raise sim.BenchError(f"no code for lane ports {missing}")

    nets = ["0" if port == "gnd" else port for port in ports]
    lines += ["", "* lane", "xlane " + " ".join(nets) + " lane"]
    lines += [sim.power_up_kick(f"kick{index}", node) for index, node in enumerate(KICKED)] + [""]
    probes = ["v(clk312)"] + [f"v(word{k})" for k in range(32)] + [f"v(mon{k})" for k in range(4)]
    probes += ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.ckep)", "v(xlane.cken)"]
    probes += [f"v(xlane.vbn_{group})" for group in GROUPS] + ["v(xlane.vcas)"]
    probes += [f"i(vi_{p})" for p in ports if p.startswith(("vcc_", "vdd_"))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12",
              f"save {' '.join(probes)}",
              # A Newton operating point of the whole lane fails in gmin and
              # source stepping, so the pseudo-transient runs alone. It
              # powers the lane up and lasts about twice the slowest bias
              # line's settling on the bias bench.
              sim.start(op_time),
              f"tran 0.5p {stop:.4g} 0 {max_step:.4g}",
              f"wrdata lane.txt {' '.join(probes)}",
              "rusage all",
              "echo \"figure: done = 1\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

RUSAGE = (("timepoints", r"^Transient timepoints\s*=\s*(\d+)\s*$"),
          ("iterations", r"^Transient iterations\s*=\s*(\d+)\s*$"),
          ("analysis_s", r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$"),
          ("transient_s", r"^Transient analysis time\s*=\s*(\S+)\s*$"),
          ("load_s", r"^Transient load time\s*=\s*(\S+)\s*$"))


def accounting(log_text):
    """Time points, Newton iterations and seconds from ngspice's rusage report.

    op_s is the analysis time spent before the transient, which is the
    pseudo-transient operating point.
    """
    found = {}
    for key, pattern in RUSAGE:
        match = re.search(pattern, log_text, re.M)
        if not match:
            raise sim.BenchError(f"ngspice printed no {key} in its rusage report")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            found[key] = float("nan")
        if not np.isfinite(found[key]):
            raise sim.BenchError(f"rusage {key} is not a number: {match.group(1)}")
    found["op_s"] = found["analysis_s"] - found["transient_s"]
    if found["op_s"] < 0 or found["load_s"] > found["transient_s"]:
        raise sim.BenchError("rusage times do not add up")
    return found


def measure(table, victim, ports, vdd, vcc):
    time = table["time"]
    bus = [table[f"v(word{k})"] for k in range(32)]
    stream, window = lc.word_bits(time, table["v(clk312)"], bus, vdd / 2, start=FILL, span=True)
    offset, errors, bits = lc.compare(stream, victim)

    clock = table["v(xlane.ckep)"] - table["v(xlane.cken)"]
    instants = np.sort(np.concatenate([waves.crossings(time, clock, 0.0, True),
                                       waves.crossings(time, clock, 0.0, False)]))
    instants = instants[(instants > FILL) & (instants < time[-1] - UI)]
    slicer = table["v(xlane.slp)"] - table["v(xlane.sln)"]
    samples = lc.sample(time, slicer, instants)
    first = int(round(instants[0] / UI))
    lag = lc.latency(samples, victim, 40, first=first)
    index = first + np.arange(samples.size) - lag
    eye = lc.eye_inner(samples, victim[index], victim[index - 1])

    figures = {"errors": errors, "bits": bits, "eye_inner_mv": 1e3 * eye}
    currents, volts = {}, {}
    for port in ports:
        if port.startswith(("vcc_", "vdd_")):
            currents[port] = table[f"i(vi_{port})"]
            volts[port] = vcc if port.startswith("vcc_") else vdd
    figures["energy_pj_per_bit"] = 1e12 * lc.energy_per_bit(time, currents, volts, BITRATE, window[0])
    figures.update({"word_offset": offset, "slicer_lag_ui": lag})

    # First and last quarter of the compared words. The CMOS 1:4 draws its
    # current in data-dependent edges, and a group under 0.1 mA is mostly
    # leakage, so neither is judged.
    drift = {}
    for port, current in currents.items():
        early, late = lc.quarter_means(time, current, *window)
        average = lc.mean_over(time, current, *window)
        figures[f"ma_{port}"] = 1e3 * average
        figures[f"ma_{port}_first"], figures[f"ma_{port}_last"] = 1e3 * early, 1e3 * late
        if port != "vdd_cmos" and abs(average) >= 1e-4:
            drift[port] = lc.drift_pct(early, late)
    if not drift:
        raise lc.MeasureError("no supply group draws current")
    figures["current_drift_pct"] = max(drift.values())
    lines = {}
    for name in [f"vbn_{group}" for group in GROUPS] + ["vcas"]:
        early, late = lc.quarter_means(time, table[f"v(xlane.{name})"], *window)
        figures[f"mv_{name}"] = 1e3 * late
        lines[name] = lc.drift_pct(early, late)
    figures["bias_drift_pct"] = max(lines.values())

    keep = time >= window[0]
    return figures, {"instants": instants, "samples": samples, "current": victim[index],
                     "previous": victim[index - 1], "time": time[keep], "slicer": slicer[keep]}


# ------------------------------------------------------------------------------
# Behavioural stand-ins
# ------------------------------------------------------------------------------

def subcircuits(text):
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(text)}


def mixed_netlist(netlist, behavioural, target):
    """Cell netlist with the named cells replaced by their behavioural stand-ins.

    behavioural is a set of cell names, or {"all"}; "rest" alone keeps every
    transistor cell given and fills in the others. Support subcircuits of the
    stand-ins (names that are no lane cell) are always kept.
    """
    transistor = subcircuits(Path(netlist).read_text())
    stand_in = {}
    for path in sorted(BEHAVIOURAL.glob("*.sp")):
        stand_in.update(subcircuits(path.read_text()))
    chosen = set(stand_in) if "all" in behavioural else set(behavioural) - {"rest"}
    unknown = chosen - set(stand_in)
    if unknown:
        raise sim.BenchError(f"no behavioural stand-in for {sorted(unknown)}")
    parts = ["* cell netlist with behavioural stand-ins for " + ", ".join(sorted(chosen))]
    for name, text in stand_in.items():
        if name in chosen or name not in transistor:
            parts.append(text)
    for name, text in transistor.items():
        if name not in chosen:
            parts.append(text)
    Path(target).write_text("\n".join(parts) + "\n")
    return Path(target)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=Path, required=True, help="codes file of the run")
    parser.add_argument("--bits", type=int, default=256, help="bits to compare")
    parser.add_argument("--op-ns", type=float, default=15.0, help="operating-point pseudo-transient")
    parser.add_argument("--max-step-ps", type=float, default=4.0, help="largest transient time step")
    parser.add_argument("--stimulus", choices=["pwl", "expression"], default="expression",
                        help="data sources as PWL voltage sources or as expression sources")
    parser.add_argument("--clock-terms", type=int, default=2,
                        help="odd harmonics of the clock, or 0 for a trapezoid")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells run as behavioural stand-ins, or all")
    args = parser.parse_args(argv)
    path = args.codes
    try:
        codes = tomllib.loads(path.read_text())
        folder, header, netlist = sim.environment()
        count = args.bits + int(FILL / UI) + SPARE_BITS
        victim = np.array(patterns.prbs7(count, seed=codes["bench"]["victim_seed"]))
        aggressor = np.array(patterns.prbs31(count, seed=codes["bench"]["aggressor_seed"]))
        stop = count * UI
        template = folder / "lane_template.sp"
        template.write_text(deck(codes, victim, aggressor, stop, args.op_ns * 1e-9, args.max_step_ps * 1e-12,
                                 args.clock_terms, args.stimulus == "pwl"))
        if args.behavioural:
            chosen = {name.strip() for name in args.behavioural.split(",") if name.strip()}
            netlist = mixed_netlist(netlist, chosen, folder / "cells_mixed.spice")
        before = sim.child_cpu_seconds()
        sim.run(template, name="lane", netlist=netlist)
        cpu = sim.child_cpu_seconds() - before
        table = waves.transient(folder / "lane.txt")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        figures, eye = measure(table, victim, lane_ports(), vdd, vcc)
        figures.update(accounting((folder / "lane.log").read_text()))
        figures["cpu_s"] = cpu
        figures["cpu_s_per_bit"] = cpu / figures["bits"]
        figures["simulated_bits"] = count
        np.savez(folder / "eye.npz", **eye)
    except KeyError as error:
        print(f"lane.py: missing key {error} in {path} or the run's waveforms", file=sys.stderr)
        return 1
    except (sim.BenchError, lc.MeasureError, OSError, ValueError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
