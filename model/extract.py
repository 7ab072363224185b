#!/usr/bin/env python3
# ==============================================================================
# extract.py  model parameters from block simulations at one corner
# ==============================================================================
"""Block decks on transistors at the run's corner, reduced to the parameter file.

Every deck takes the corner header and the cell netlist that signoff gives.
Stimuli follow the lane bench: victim bit n leaves the far-end source at
n * 100 ps, aggressor bit m leaves the serialiser copy at m * 100 ps plus the
aggressor delay and the local driver tx_latency_ps later, and the 5 GHz clock
rises at clock_delay_ps + k * 200 ps.
"""

import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import lane  # noqa: E402
import params as pf  # noqa: E402
import patterns  # noqa: E402
import sim  # noqa: E402

UI_PS = 100.0
GRID_PS = 2.0
EDGE = 30e-12
LANE_CODES = ROOT / "lane" / "lane_tt_codes.toml"

PEAK = 3                       # CTLE code of the lane
TAP_REF_DELAY = 64             # delay code of the tap responses
TAP_REF_WEIGHT = 16            # weight code of the tap responses
UNITY = 18                     # victim and canceller VGA code of the response runs
SERIALISER_SEED = 0x0D5A3C71   # tap stream, independent of the connector's aggressor stream
BASE_BITS = 110                # bits of victim PRBS7, every weight at zero
TAP_BITS = 50                  # bits with one tap at TAP_REF_WEIGHT, taps 0, 1, 2 in turn, victim quiet
FIRST_BIT = 20                 # first bit fitted after the start
STEP_BITS = 15                 # bits left out after each weight step
VICTIM_SPAN = 35               # cursors fitted for a victim bit
AGGRESSOR_SPAN = 30            # cursors fitted for an aggressor bit through the connector
TAP_SPAN = 12                  # cursors fitted for an aggressor bit through one tap
DELAY_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
MONITOR_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
WEIGHT_CODES = [0, 4, 8, 16, 24, 31]
VICTIM_CODES = [8, 16, 17, 18, 19, 20, 24, 31]
SPAN_V = 3.0                   # DC sweep of the far-end source
HOLD_BITS = 10                 # last level of every data source held this long
CLOCK_SPAN_PS = 1200.0         # clock run at each monitor code, edges read after 400 ps
OPTRAN = "optran 0 0 0 20p 15n 0"
MONITOR_OPTRAN = "optran 0 0 0 20p 15n 0"
OPTIONS = ".options noinit method=gear maxord=2 klu"
DC_OPTIONS = ".options noinit method=gear maxord=2"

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

LOG_FAILURES = sim.FAILURES + (re.compile(r"singular matrix", re.I), re.compile(r"no convergence", re.I))


def check_log(name, text):
    for line in text.splitlines():
        if line.lstrip().startswith(("record:", "figure:")):
            continue
        for pattern in LOG_FAILURES:
            if pattern.search(line):
                raise ExtractError(f"{name}: ngspice reported: {line.strip()}")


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
    another simulation beside the extraction.
    """

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.jobs = 1 if os.environ.get("VANEXT_EXTRACT_JOBS") == "1" else 2
        sim.spiceinit(self.folder)
        self.logs = {}
        self.cpu_s = {}

    def run(self, jobs):
        decks = []
        for name, text in jobs:
            template = self.folder / f"{name}.in"
            template.write_text(text)
            deck = self.folder / f"{name}.sp"
            deck.write_text(sim.compose(template, self.header, self.netlist))
            decks.append((name, deck))
        with ThreadPoolExecutor(self.jobs) as pool:
            finished = list(pool.map(lambda job: (job[0], sim.ngspice(job[1])), decks))
        for name, result in finished:
            self.cpu_s[name] = result.cpu_s
        for name, result in finished:
            if result.returncode != 0:
                raise ExtractError(f"ngspice exited with {result.returncode} on {name}")
            check_log(name, result.text)
            if "record: done" not in result.text:
                raise ExtractError(f"{name} stopped before its end")
            self.logs[name] = result.text

    def table(self, name):
        return lane.read_table(self.folder / name)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_timing():
    bench = tomllib.loads(LANE_CODES.read_text())["bench"]
    return {key: float(bench[key]) for key in ("clock_delay_ps", "aggressor_delay_ps", "tx_latency_ps")}


def code_sources(codes, ports, vdd, segments=()):
    """DC code sources, or PWL ones where segments [(start_ps, taps), ...] change the weights."""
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


def base_codes(unity=UNITY, delay=TAP_REF_DELAY, taps=(0, 0, 0), victim=None):
    return {"ctle": {"peak": PEAK}, "canceller": {"delay": delay, "taps": list(taps)},
            "summation": {"victim": unity if victim is None else victim, "canceller": unity},
            "dfe": {"h1": 0, "trim": [0, 0, 0, 0]}, "monitor": {"threshold": 0, "trim": 0, "delay": 0}}


FRONT_PORTS = (["peak1", "peak0"] + [f"dly{k}" for k in range(6, -1, -1)]
               + [f"w{t}{b}" for t in range(3) for b in ["s", "c4", "c3", "c2", "c1", "c0"]]
               + ["vws"] + [f"vwc{k}" for k in range(4, -1, -1)] + [f"cwc{k}" for k in range(4, -1, -1)])

SUPPLIES = """vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
"""

SLICER_LOAD = """* five comparator input stages and 50 fF of wire on the summation output
.subckt slicer_input inp inn vbn vcc gnd
xqa  ca  inp  e  gnd npn13G2 Nx=1                         ; as the comparator input device
xqb  cb  inn  e  gnd npn13G2 Nx=1
xrla vcc ca   gnd rppd w=1u l=2u                          ; collector load in place of the cascode
xrlb vcc cb   gnd rppd w=1u l=2u
xmt  e   vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=8    ; both comparator tails
.ends slicer_input
xsl1 slp sln vbn_slice vcc 0 slicer_input
xsl2 slp sln vbn_slice vcc 0 slicer_input
xsl3 slp sln vbn_slice vcc 0 slicer_input
xsl4 slp sln vbn_slice vcc 0 slicer_input
xsl5 slp sln vbn_slice vcc 0 slicer_input
cwsp slp 0 50f                                            ; wire estimate, sum node to five slicers
cwsn sln 0 50f                                            ; wire estimate, sum node to five slicers
"""


def pwl(name, plus, minus, bits, amplitude, common, delay_ps):
    """Differential NRZ expression source, as in the lane bench.

    An expression source runs on along its last segment past its last
    corner, so a corner HOLD_BITS after the last bit holds its level.
    """
    half = amplitude / 4
    delay = delay_ps * 1e-12
    points = patterns.nrz_points([int(bit) for bit in bits], UI_PS * 1e-12, EDGE, -half, half, delay)
    points.append((delay + (len(bits) + HOLD_BITS) * UI_PS * 1e-12, points[-1][1]))
    pairs = [f"{time:.12g},{value:.12g}" for time, value in points]
    body = ",\n".join("+ " + ",".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4))
    return (f"b{name}p {plus} 0 v={{{common}}}+pwl(time,\n{body})\n"
            f"b{name}n {minus} 0 v={{{common}}}-pwl(time,\n{body})\n")


def front_deck(codes, vdd, victim_bits, aggressor_bits, timing, control, slicers=False, segments=(),
               serialiser_bits=None):
    """Channel, front end, canceller and summation node with their sources.

    With slicers the summation node drives the lane's own DFE and monitor,
    whose emitter-follower load sets the pulse's tail; otherwise it drives
    copies of the comparator input stage, enough for DC and 100 MHz gains.
    The serialiser copy carries serialiser_bits, by default the aggressor
    bits. Data sources are expression sources, as in the lane bench.
    """
    lines = ["model extraction: channel, front end, canceller and summation node",
             ".include $ROOT/channel/backplane.sp"]
    lines += [f".include $ROOT/spice/levels/{name}.sp" for name in ("delay_line", "fir", "canceller")]
    # KLU met singular matrices in the DC analyses of the gain run, which
    # keeps the default solver.
    lines += [OPTIONS if victim_bits is not None else DC_OPTIONS, SUPPLIES]
    if victim_bits is None:
        lines += ["* far-end source for the DC sweep and the AC gain",
                  "vfarcm farcm 0 {vcc-0.25}", "vdiff dd 0 dc 0 ac 1",
                  "efarp farp farcm dd 0 0.5", "efarn farn farcm dd 0 -0.5"]
    else:
        lines.append(pwl("far", "farp", "farn", victim_bits, 1.0, "vcc-0.25", 0.0))
    lines += ["rfarp farp txp 50", "rfarn farn txn 50",
              "xchannel txp txn padp padn aggtxp aggtxn channel"]
    driver = timing["aggressor_delay_ps"] + timing["tx_latency_ps"]
    lines.append(pwl("agt", "agtp", "agtn", aggressor_bits, 1.0, "vcc-0.25", driver))
    lines += ["ragtp agtp aggtxp 50", "ragtn agtn aggtxn 50"]
    serialiser = aggressor_bits if serialiser_bits is None else serialiser_bits
    lines.append(pwl("ags", "agsp", "agsn", serialiser, 0.6, "vcc-0.15", timing["aggressor_delay_ps"]))
    lines += ["ragsp agsp aggp 50", "ragsn agsn aggn 50", ""]
    lines += code_sources(codes, FRONT_PORTS, vdd, segments)
    lines += ["xpadp padp corep vcc 0 pad_esd", "xpadn padn coren vcc 0 pad_esd",
              "xterm corep coren vcc 0 rx_term",
              "xctle corep coren ctp ctn peak1 peak0 vbn_front vcas vcc vdd 0 ctle",
              "xcanc aggp aggn cap can cctlp cctln dly6 dly5 dly4 dly3 dly2 dly1 dly0",
              "+ w0s w0c4 w0c3 w0c2 w0c1 w0c0 w1s w1c4 w1c3 w1c2 w1c1 w1c0 w2s w2c4 w2c3 w2c2 w2c1 w2c0",
              "+ cwc4 cwc3 cwc2 cwc1 cwc0 peak1 peak0 vbn_canc vcas vcc vdd 0 canceller",
              "xvw vws vwc4 vwc3 vwc2 vwc1 vwc0 vctlp vctln vbn_sum vcas vcc vdd 0 weight_dac",
              "xsum ctp ctn cap can vctlp vctln cctlp cctln slp sln vbn_sum vcas vcc 0 sumnode"]
    if slicers:
        lines += SLICER_INCLUDES + slicer_block(vdd, timing, codes, monitor_code=64, clock_held=True)
    else:
        lines.append(SLICER_LOAD)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    lines += control + ["echo \"record: done 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(stop_ns, table):
    # The comparators' latches defeat a Newton operating point, so it is
    # found by a pseudo-transient as in the lane bench.
    return ["save v(slp) v(sln)", OPTRAN, f"tran 0.5p {stop_ns:.4g}n 0 4p",
            "let out = v(slp) - v(sln)", f"wrdata {table} out", "rusage all"]


def set_code(prefix, value, vdd, signed=True, width=5):
    """alter lines that put a code on the deck's code sources."""
    lines = []
    if signed:
        lines.append(f"alter vc_{prefix}s dc = {vdd if value < 0 else 0}")
    for bit in range(width - 1, -1, -1):
        lines.append(f"alter vc_{prefix}c{bit} dc = {vdd if (abs(value) >> bit) & 1 else 0}")
    return lines


def gain_control(vdd):
    # Every op here needs gmin stepping, about 6 s, so only the positive codes
    # are run. Both VGAs are sign-magnitude, and the negative codes mirrored
    # the positive ones within 0.1 % in earlier runs of every code.
    lines = ["save all"]
    for code in WEIGHT_CODES:
        lines += set_code("w1", code, vdd) + ["op", "let g = v(xcanc.firp) - v(xcanc.firn)",
                                              f"echo \"record: weight {code} $&g\""]
    lines += set_code("w1", 0, vdd)
    for code in VICTIM_CODES:
        lines += set_code("vw", code, vdd) + [
            "ac lin 1 100meg 100meg",
            "let g = real((v(slp) - v(sln))/(v(ctp) - v(ctn)))",
            f"echo \"record: victim {code} $&g\""]
    # The path is differential and was symmetric within 0.1 mV at 1 dB
    # compression, so one polarity is swept.
    lines += [f"dc vdiff 0 {SPAN_V} 0.05", "let out = v(slp) - v(sln)", "wrdata linear.txt out", "rusage all"]
    return lines


def gain_deck(vdd, timing):
    return front_deck(base_codes(), vdd, None, [0] * 20, timing, gain_control(vdd))


def delay_deck(vdd):
    """Aggressor buffer and delay line on a 5 GHz pattern, tap followers as load."""
    bits = [0] * 3 + [1, 0] * 5
    # KLU met a singular matrix in this deck's operating point at the slow
    # corner and failed it at the fast one, so the default solver runs here.
    lines = ["model extraction: alignment delay line against code",
             ".include $ROOT/spice/levels/delay_line.sp", DC_OPTIONS,
             SUPPLIES, pwl("ags", "agsp", "agsn", bits, 0.6, "vcc-0.15", 0.0),
             "ragsp agsp aggp 50", "ragsn agsn aggn 50"]
    lines += [f"vc_c{k} c{k} 0 0" for k in range(7)]
    lines += ["xline aggp aggn t0p t0n t1p t1n t2p t2n c6 c5 c4 c3 c2 c1 c0 vbn_canc vcas vcc vdd 0 delay_line",
              ".subckt tap_load inp inn vbn vcas vcc gnd",
              "xqfp vcc inp  efp gnd npn13G2 Nx=1                   ; tap VGA input follower",
              "xqfn vcc inn  efn gnd npn13G2 Nx=1",
              "xqcp efp vcas cfp gnd npn13G2 Nx=1",
              "xqcn efn vcas cfn gnd npn13G2 Nx=1",
              "xmfp cfp vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5 ; follower tail as in the FIR",
              "xmfn cfn vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5",
              "xqlp colp efp ep gnd npn13G2 Nx=2                    ; degenerated lower pair of the tap VGA",
              "xqln coln efn en gnd npn13G2 Nx=2",
              "xrep ep   tail gnd rppd w=1u l=2u                    ; VGA degeneration",
              "xren en   tail gnd rppd w=1u l=2u",
              "xmtl tail vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=10 ; VGA tail",
              "xrcp vcc  colp gnd rppd w=1u l=3.6u                  ; stands in for the quad's drop",
              "xrcn vcc  coln gnd rppd w=1u l=3.6u",
              ".ends tap_load",
              "xload0 t0p t0n vbn_canc vcas vcc 0 tap_load",
              "xload1 t1p t1n vbn_canc vcas vcc 0 tap_load",
              "xload2 t2p t2n vbn_canc vcas vcc 0 tap_load",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(agsp) v(agsn)"]
    stop = (len(bits) * UI_PS + 400) * 1e-3
    for code in DELAY_CODES:
        for bit in range(7):
            lines.append(f"alter vc_c{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"tran 0.5p {stop:.3f}n 0 4p", "let tap0 = v(t0p) - v(t0n)", "let tap1 = v(t1p) - v(t1n)",
                  "let tap2 = v(t2p) - v(t2n)", "let source = v(agsp) - v(agsn)",
                  f"wrdata delay_{code}.txt source tap0 tap1 tap2"]
    lines += ["rusage all", "echo \"record: done 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def dfe_nets():
    match = re.search(r"^xdfe\s+(.*?)^(?!\+)", lane.LANE.read_text(), re.M | re.S)
    if not match:
        raise ExtractError("the lane netlist holds no DFE instance")
    return match.group(1).replace("+", " ").split()[:-1]


SLICER_INCLUDES = [".include $ROOT/spice/levels/dfe.sp", ".include $ROOT/spice/levels/monitor.sp",
                   ".include $ROOT/spice/levels/monitor_delay.sp"]


def slicer_block(vdd, timing, codes, monitor_code=None, clock_held=False):
    """The lane's clock buffer, DFE, first divider and monitor on slp and sln.

    With monitor_code None the monitor delay code is left to the caller
    (sources vc_mdl0 to vc_mdl6). With clock_held the clock stays high, which
    keeps the comparators' input load and costs no switching: their kickback
    on the summation node was under 0.1 mVpp in a clocked run.
    """
    nets = dfe_nets()
    levels = lane.code_levels(codes)
    code_nets = [net for net in nets if net in levels]
    mon_codes = [net.replace("evp", "mnt") for net in code_nets if net.startswith("evp_")]
    phase = timing["clock_delay_ps"]
    supply = {"gnd": "0", "vcc_slice": "vcc"}
    if clock_held:
        lines = ["vckp ck0p 0 {vcc+0.1}", "vckn ck0n 0 {vcc-0.5}"]
    else:
        lines = [f"vckp ck0p 0 PULSE({{vcc-0.5}} {{vcc+0.1}} {phase:.4g}p 25p 25p 75p 200p)",
                 f"vckn ck0n 0 PULSE({{vcc+0.1}} {{vcc-0.5}} {phase:.4g}p 25p 25p 75p 200p)"]
    lines += ["rckp ck0p ckp 50", "rckn ck0n ckn 50",
             "* the 1.25 GHz retimer clock held still",
             "vc125p c125p 0 {vcc-0.1}", "vc125n c125n 0 {vcc-0.3}"]
    lines += [f"vc_{net} {net} 0 {vdd * levels[net]:.4g}" for net in code_nets + mon_codes]
    if monitor_code is not None:
        lines += [f"vc_mdl{bit} mdl{bit} 0 {vdd * ((monitor_code >> bit) & 1):.4g}" for bit in range(7)]
    lines += ["xckb ckp ckn ckep cken vbn_clk vcas vcc 0 clk_buf",
              "xdfe " + " ".join(supply.get(net, net) for net in nets) + " dfe",
              "xdiv ckep cken ip in qp qn qlp qln vbn_demux vcas vcc 0 div2 itail=0.4m ifollow=0.25m",
              "xmon slp sln ckp ckn c125p c125n mcmos " + " ".join(mon_codes)
              + " mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0 vbn_slice vcas vcc vdd 0 monitor"]
    return lines


def clock_deck(vdd, timing, code):
    """Clock buffer with the DFE and first divider as its load, and the monitor path at one code."""
    lines = ["model extraction: clock buffer and monitor clock at one code"] + SLICER_INCLUDES + [
             OPTIONS, SUPPLIES,
             "* slicer inputs held at the summation node's level",
             "vslp slps 0 {vcc-1.05}", "vsln slns 0 {vcc-1.05}", "rslp slps slp 50", "rsln slns sln 50"]
    lines += slicer_block(vdd, timing, base_codes(), monitor_code=code)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save v(ckep) v(cken) v(xmon.mckp) v(xmon.mckn)",
              OPTRAN, f"tran 0.5p {CLOCK_SPAN_PS * 1e-3:.3f}n 0 4p", "let clock = v(ckep) - v(cken)",
              "let monitor = v(xmon.mckp) - v(xmon.mckn)", "wrdata clock.txt clock monitor", "rusage all",
              "echo \"record: done 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monitor_deck(vdd, timing):
    """Monitor phase delay, clock follower and slicer on the 5 GHz clock, every code in turn.

    Each code starts from its own pseudo-transient, after which the delay
    DAC's tuning node has settled, and the clock deck keeps code 0 for the
    absolute instants.
    """
    phase = timing["clock_delay_ps"]
    thresholds = [f"thr{bit}" for bit in range(7, -1, -1)]
    trims = [f"trim{bit}" for bit in range(5, -1, -1)]
    codes = trims + [f"{name}_b" for name in trims] + thresholds + [f"{name}_b" for name in thresholds]
    lines = ["model extraction: monitor clock delay against code", ".include $ROOT/spice/levels/monitor_delay.sp"]
    lines += [OPTIONS, SUPPLIES,
              f"vckp ck0p 0 PULSE({{vcc-0.5}} {{vcc+0.1}} {phase:.4g}p 25p 25p 75p 200p)",
              f"vckn ck0n 0 PULSE({{vcc+0.1}} {{vcc-0.5}} {phase:.4g}p 25p 25p 75p 200p)",
              "rckp ck0p ckp 50", "rckn ck0n ckn 50",
              "* slicer inputs held at the summation node's level, codes at zero",
              "vslp slps 0 {vcc-1.05}", "vsln slns 0 {vcc-1.05}", "rslp slps slp 50", "rsln slns sln 50"]
    lines += [f"vc_{name} {name} 0 {vdd if name.endswith('_b') else 0}" for name in codes]
    lines += [f"vc_mdl{bit} mdl{bit} 0 0" for bit in range(7)]
    lines += ["xdelay ckp ckn dckp dckn mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0 vbn_slice vcas vcc vdd 0 monitor_delay",
              "xshift dckp dckn mckp mckn vbn_slice vcas vcc 0 clk_follower",
              "xslicer slp sln mckp mckn sqp sqn " + " ".join(codes) + " vbn_slice vcas vcc 0 comparator",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save v(ckp) v(ckn) v(mckp) v(mckn)", MONITOR_OPTRAN]
    for code in MONITOR_CODES:
        lines += [f"alter vc_mdl{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
        lines += [f"tran 0.5p {CLOCK_SPAN_PS * 1e-3:.3f}n 0 4p", "let clock = v(ckp) - v(ckn)",
                  "let monitor = v(mckp) - v(mckn)", f"wrdata monitor_{code}.txt clock monitor"]
    lines += ["rusage all", "echo \"record: done 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck():
    """A copy of the comparator's preamp at DC: transconductance, DAC units, offset sensitivities."""
    lines = ["model extraction: comparator preamp gain, DAC units and mismatch sensitivities",
             ".options noinit", SUPPLIES,
             "vcm cm 0 {vcc-1.05}", "vin inp cm 0", "rinn cm inn 1",
             "vlp vcc lp 0", "vln vcc ln 0",
             "xrlp lp pre_p 0 rppd w=1u l=0.85u                 ; preamp load",
             "xrln ln pre_n 0 rppd w=1u l=0.85u",
             "xqcp pre_p vcc cas_p 0 npn13G2 Nx=1                ; preamp cascode",
             "xqcn pre_n vcc cas_n 0 npn13G2 Nx=1",
             "xqip cas_n inp emit_p 0 npn13G2 Nx=1               ; input pair",
             "xqin cas_p inn emit_n 0 npn13G2 Nx=1",
             "xrdeg emit_p emit_n 0 rppd w=1u l=3.55u            ; degeneration",
             "xmtp emit_p vbn_slice 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; tail",
             "xmtn emit_n vbn_slice 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4",
             "iinj emit_p 0 0",
             "* one tail alone with its gate moved, and one unit of each DAC",
             "vgt vbn_slice gt 0", "vdt dt 0 {vcc-1.9}",
             "xmgt dt gt 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4     ; copy of one tail",
             "vdth dth 0 {vcc-1.7}",
             "xith dth vbn_slice 0 0 sg13_lv_nmos w=0.35u l=4u m=1 ; threshold unit",
             "vdtr dtr 0 {vcc-1.7}",
             "xitr dtr vbn_slice 0 0 sg13_lv_nmos w=0.4u l=3.2u m=1 ; trim unit",
             ".control", "set num_threads=1", "option numdgt=10",
             "dc vin -2m 2m 1m",
             "let idiff = i(vlp) - i(vln)",
             "let gm = (idiff[4] - idiff[0])/4m",
             "let tail = -i(vdt)[2]",
             "echo \"record: preamp_gm $&gm\"",
             "echo \"record: tail_a $&tail\"",
             "op",
             "let ithr = -i(vdth)",
             "let itrim = -i(vdtr)",
             "echo \"record: threshold_unit_a $&ithr\"",
             "echo \"record: trim_unit_a $&itrim\"",
             "dc iinj 0 1u 1u",
             "let idiff = i(vlp) - i(vln)",
             "let injected = idiff[1] - idiff[0]",
             "echo \"record: injected_a $&injected\"",
             "dc vgt -2m 2m 1m",
             "let slope = abs((i(vdt)[4] - i(vdt)[0])/4m/i(vdt)[2])",
             "echo \"record: tail_gm_over_id $&slope\"",
             "echo \"record: done 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

def symbols_at(bits, index):
    """+-1 of bits at index; before the first bit the source holds the first bit's level."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    return symbols[np.clip(index, 0, None)]


def segment_pulses(table, shared, segments, grid_ps=GRID_PS, ui_ps=UI_PS):
    """Least-squares pulse responses of independent bit streams in one waveform.

    Stream s's bit n adds p_s(t - n UI) to the output, with p_s on the lane's
    axis from 0 to its span in UI. The shared streams [(bits, span), ...]
    act over the whole waveform. Each segment (first_bit, last_bit,
    streams) fits the samples of bits first_bit up to last_bit (the
    waveform's end if None) and adds its own streams and a constant there.
    At each grid offset g within a UI the samples at g + k UI are fitted
    together, so each pulse is returned on the grid from 0. Returns the
    shared pulses and a list of pulses for each segment.
    """
    time_ps = table["time"] * 1e12
    value = table["out"]
    steps = int(round(ui_ps / grid_ps))
    end = int((time_ps[-1] - ui_ps) // ui_ps)
    rows = []
    for first, last, streams in segments:
        last = end if last is None else last
        if last > end:
            raise ExtractError("a pulse fit runs past the end of its waveform")
        rows.append(np.arange(first, last))
        own = sum(span for _, span in streams) + 1
        if 2 * rows[-1].size < 3 * own:
            raise ExtractError(f"{rows[-1].size} bits for {own} unknowns in a pulse fit segment")
    k = np.concatenate(rows)
    if np.unique(k).size != k.size:
        raise ExtractError("pulse fit segments overlap")
    unknowns = sum(span for _, span in shared) + sum(sum(span for _, span in streams) + 1
                                                     for _, _, streams in segments)
    if 2 * k.size < 3 * unknowns:
        raise ExtractError(f"{k.size} bits for {unknowns} unknowns in a pulse fit")
    for bits, _ in shared + [stream for _, _, streams in segments for stream in streams]:
        if len(bits) <= k.max():
            raise ExtractError("a bit stream ends before the waveform")

    columns, slices = [], []

    def add(bits, span, inside=None):
        slices.append(slice(len(columns), len(columns) + span))
        for d in range(span):
            column = symbols_at(bits, k - d)
            columns.append(column if inside is None else np.where(inside, column, 0.0))

    for bits, span in shared:
        add(bits, span)
    for index, (_, _, streams) in enumerate(segments):
        inside = np.concatenate([np.full(row.size, index == other) for other, row in enumerate(rows)])
        for bits, span in streams:
            add(bits, span, inside)
        columns.append(inside.astype(float))
    matrix = np.array(columns).T
    if np.linalg.matrix_rank(matrix) < unknowns:
        raise ExtractError("the bit streams do not separate the cursors")

    pulses = [np.zeros((part.stop - part.start) * steps) for part in slices]
    for g in range(steps):
        samples = np.interp(k * ui_ps + g * grid_ps, time_ps, value)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        for pulse, part in zip(pulses, slices):
            pulse[g::steps] = solution[part]
    own, start = [], len(shared)
    for _, _, streams in segments:
        own.append(pulses[start:start + len(streams)])
        start += len(streams)
    return pulses[:len(shared)], own


def fitted_pulses(table, streams, spans, first_bit, last_bit=None, grid_ps=GRID_PS, ui_ps=UI_PS):
    """Pulse responses of streams acting over bits first_bit up to last_bit, and a constant."""
    found, _ = segment_pulses(table, list(zip(streams, spans)), [(first_bit, last_bit, [])], grid_ps, ui_ps)
    return found


def crossing_times(time_ps, signal):
    above = signal > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time_ps[index] + -v0 / (v1 - v0) * (time_ps[index + 1] - time_ps[index])


def edge_delays(table, count):
    """Mean delay of each tap after the source over the last count edges."""
    time_ps = table["time"] * 1e12
    source = crossing_times(time_ps, table["source"])
    delays = []
    for tap in ("tap0", "tap1", "tap2"):
        out = crossing_times(time_ps, table[tap])
        if out.size != source.size:
            raise ExtractError(f"{tap}: {out.size} edges for {source.size} at the source")
        delays.append(float(np.mean(out[-count:] - source[-count:])))
    return delays


def clock_instants(table, after_ps):
    time_ps = table["time"] * 1e12
    found = {}
    for name in ("clock", "monitor"):
        signal = table[name]
        above = signal > 0
        index = np.nonzero(~above[:-1] & above[1:])[0]
        v0, v1 = signal[index], signal[index + 1]
        rising = time_ps[index] + -v0 / (v1 - v0) * (time_ps[index + 1] - time_ps[index])
        rising = rising[rising > after_ps]
        if rising.size < 2:
            raise ExtractError(f"{name} has fewer than two rising edges")
        found[name] = rising
    return found


def periodic_mean(times, period):
    """Mean position of edges within a period, in 0 to period."""
    angle = np.asarray(times, dtype=float) * 2 * np.pi / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * period / (2 * np.pi)) % period


def sweep_table(path):
    """Sweep and `out` columns of a DC wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if "out" not in names or data.shape[1] != len(names) or data.shape[0] < 4:
        raise ExtractError(f"{path}: unexpected columns {names}")
    return data[:, 0], data[:, names.index("out")]


def expand(codes, values, low, high):
    """A value for every code from low to high by linear interpolation."""
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(codes)
    return np.interp(np.arange(low, high + 1), codes[order], np.asarray(values, dtype=float)[order])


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


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(folder, header, netlist, corner, temperature_c, vdd, rerun=True):
    timing = bench_timing()
    runner = Runner(folder, header, netlist)
    if rerun:
        simulate(runner, timing, vdd)
    else:
        names = ["responses", "gains", "delay", "comparator", "clock", "monitor"]
        for name in names:
            text = (runner.folder / f"{name}.log").read_text()
            check_log(name, text)
            runner.logs[name] = text
    return reduce(runner, timing, corner, temperature_c), sum(runner.cpu_s.values())


def response_bits():
    """Victim, connector aggressor and serialiser streams of the response run."""
    bench = tomllib.loads(LANE_CODES.read_text())["bench"]
    count = BASE_BITS + 3 * TAP_BITS
    victim = patterns.prbs7(BASE_BITS, seed=bench["victim_seed"]) + [0] * (3 * TAP_BITS)
    return (victim, patterns.prbs31(count, seed=bench["aggressor_seed"]),
            patterns.prbs31(count, seed=SERIALISER_SEED))


def tap_weights():
    weights = []
    for tap in range(3):
        taps = [0, 0, 0]
        taps[tap] = TAP_REF_WEIGHT
        weights.append(taps)
    return weights


def response_segments(serialiser):
    """Fitted bits of the base segment and of each tap's segment, with the tap stream in the latter."""
    segments = [(FIRST_BIT, BASE_BITS, [])]
    for tap in range(3):
        start = BASE_BITS + tap * TAP_BITS
        segments.append((start + STEP_BITS, start + TAP_BITS if tap < 2 else None, [(serialiser, TAP_SPAN)]))
    return segments


def simulate(runner, timing, vdd):
    # One run carries all five responses: victim and NEXT with every weight
    # at zero, then each tap in turn with the victim quiet. The serialiser
    # copy carries a stream independent of the connector's, so NEXT and the
    # taps separate in one fit. With the victim, NEXT and a tap all active
    # the slicer input reached the 1 dB compression level, and two runs that
    # differed only in the length of the start differed by 5 to 25 mV rms,
    # so the victim is quiet during the taps.
    victim, aggressor, serialiser = response_bits()
    weights = tap_weights()
    segments = [((BASE_BITS + tap * TAP_BITS) * UI_PS, weights[tap]) for tap in range(3)]
    responses = front_deck(base_codes(), vdd, victim, aggressor, timing,
                           transient(len(victim) * UI_PS * 1e-3, "responses.txt"), slicers=True,
                           segments=segments, serialiser_bits=serialiser)
    delay_text, _ = delay_deck(vdd)
    jobs = [("responses", responses), ("gains", gain_deck(vdd, timing)), ("delay", delay_text),
            ("clock", clock_deck(vdd, timing, 0)), ("monitor", monitor_deck(vdd, timing)),
            ("comparator", comparator_deck())]
    runner.run(jobs)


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


def reduce(runner, timing, corner, temperature_c):
    # gains
    found = records(runner.logs["gains"])
    weight = np.array(found.get("weight", []))
    victim = np.array(found.get("victim", []))
    if weight.shape != (len(WEIGHT_CODES), 2) or victim.shape != (len(VICTIM_CODES), 2):
        raise ExtractError("the gain run printed too few records")
    weight, victim = mirrored(weight), mirrored(victim, zero=0.0)
    # The tap VGA compresses toward full scale, so one LSB is the slope about
    # code 0 and weight_gain(31) falls well short of 31.
    zero = np.interp(0, *weight.T)
    lsb = (np.interp(4, *weight.T) - np.interp(-4, *weight.T)) / 8
    weight_gain = expand(weight[:, 0], (weight[:, 1] - zero) / lsb, -31, 31)
    positive = victim[victim[:, 0] > 0]
    unity = int(positive[np.argmin(np.abs(positive[:, 1] - 1.0)), 0])
    victim_gain = expand(victim[:, 0], victim[:, 1] / np.interp(unity, *victim.T), -31, 31)
    if not np.all(np.diff(weight_gain) > 0) or not np.all(np.diff(victim_gain) > 0):
        raise ExtractError("a gain does not rise with its code")
    linear = compression_level(*sweep_table(runner.folder / "linear.txt"))

    # responses, scaled from code UNITY to the unity code
    ui = UI_PS
    scale = np.interp(unity, np.arange(-31, 32), victim_gain) / np.interp(UNITY, np.arange(-31, 32), victim_gain)
    victim_bits, aggressor_bits, serialiser_bits = response_bits()
    (victim_pulse, next_pulse), taps = segment_pulses(
        runner.table("responses.txt"), [(victim_bits, VICTIM_SPAN), (aggressor_bits, AGGRESSOR_SPAN)],
        response_segments(serialiser_bits))
    reference = np.interp(TAP_REF_WEIGHT, np.arange(-31, 32), weight_gain)
    tap_pulses = [scale * pulse / reference for (pulse,) in taps[1:]]
    victim_pulse, next_pulse = scale * victim_pulse, scale * next_pulse

    # delay line
    line = []
    for code in DELAY_CODES:
        line.append(edge_delays(runner.table(f"delay_{code}.txt"), 8))
    line = np.array(line)
    delay_ps = expand(DELAY_CODES, line[:, 0] - line[0, 0], 0, 127)
    spacing = float(np.mean(np.concatenate([line[:, 1] - line[:, 0], line[:, 2] - line[:, 1]])))

    # clocks
    phase = timing["clock_delay_ps"]
    edges = clock_instants(runner.table("clock.txt"), 400.0)
    aperture = periodic_mean(edges["clock"] - phase, 200.0)
    # The retimer and the CMOS 1:4 pair mon[j] with the monitor decision of
    # the clock edge MONITOR_SLOT periods after the edge of data bit 8j.
    first = periodic_mean(edges["monitor"] - phase, 200.0) + MONITOR_SLOT * 200.0
    monitor = []
    for code in MONITOR_CODES:
        edges = clock_instants(runner.table(f"monitor_{code}.txt"), 400.0)
        monitor.append(periodic_mean(edges["monitor"] - phase, 200.0))
    # A delay that runs past one clock period would show as a jump of -200 ps.
    monitor = np.unwrap((np.array(monitor) - monitor[0]) * 2 * np.pi / 200.0) * 200.0 / (2 * np.pi)
    mon_delay = expand(MONITOR_CODES, monitor, 0, 127)

    # comparator
    comp = {key: value[0][0] for key, value in records(runner.logs["comparator"]).items()}
    for key in ("preamp_gm", "tail_a", "threshold_unit_a", "trim_unit_a", "injected_a", "tail_gm_over_id"):
        if key not in comp:
            raise ExtractError(f"the comparator run printed no {key}")
    thr_lsb = abs(2 * comp["threshold_unit_a"] / comp["preamp_gm"])
    trim_lsb = abs(2 * comp["trim_unit_a"] / comp["preamp_gm"])

    result = {
        "corner": corner, "ui_ps": ui, "grid_ps": GRID_PS, **timing, "aperture_ps": aperture,
        "victim_t0_ps": 0.0, "victim_pulse": victim_pulse,
        "next_t0_ps": 0.0, "next_pulse": next_pulse,
        "tap_ref_delay_code": TAP_REF_DELAY, "delay_ps": delay_ps, "mon_delay_ps": mon_delay,
        "mon_aperture_ps": first, "tap_spacing_ps": spacing, "weight_gain": weight_gain,
        "victim_gain": victim_gain, "unity_code": unity, "trim_lsb_mv": 1e3 * trim_lsb,
        "thr_lsb_mv": 1e3 * thr_lsb, "linear_mv": 1e3 * linear,
        "offset_sigma_mv": 1e3 * offset_sigma(comp, temperature_c), "ctle_peak": PEAK,
    }
    for tap in range(3):
        result[f"tap{tap}_t0_ps"] = 0.0
        result[f"tap{tap}_pulse"] = tap_pulses[tap]
    return pf.check(result)


def main(argv=None):
    folder, header, netlist = sim.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rerun = "--reduce" not in (argv or sys.argv[1:])
    try:
        result, _ = extract(folder, header, netlist, corner, temperature, vdd, rerun)
    except (ExtractError, pf.ParamError, sim.BenchError, OSError, KeyError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    pf.write(folder / "model_params.txt", result, [f"written by model/extract.py at corner {corner}, {temperature:g} C"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
