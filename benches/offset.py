#!/usr/bin/env python3
# ==============================================================================
# offset.py  slicer offset after the logic's trim search
# ==============================================================================
"""Residual slicer offset after the logic's trim search, with mismatch.

The five slicers sit behind the summation node at the calibration codes, as
the lane wires them, and each trip point is the input at the summation node's
output, with that node's offset included. A search that fails is reported as
a calibration failure, and the residual is still measured at the codes the
search left.

Trip points are found by bisection, one clocked decision per step. ngspice
runs as a shared library, and the bisection sets each slicer's input and trim
code through external sources while the transient runs: a stop and resume for
every step cost about 0.3 s on top of the clock cycle it waited for. A
first transient takes two trip points of each slicer for its table, the
logic's search runs on the tables, and a second transient searches the
residual at the codes found. The second starts again from an operating point
balanced at those codes, because the input pair's self-heating still
remembers the first run's inputs some nanoseconds later (about 2 mV of
residual a few cycles after a code step).
"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import sim, waves

ROOT = Path(__file__).resolve().parent.parent
SLICERS = ROOT / "benches/offset/slicers.sp"
TESTBENCH = ROOT / "benches/offset/offset_cal_tb.sv"
SEARCH_RTL = ROOT / "rtl/vx_offset_cal.sv"

UNITS = ("evp", "evn", "odp", "odn", "mnt")
TRIM_BITS = 7
LOWEST = -2 ** (TRIM_BITS - 1)
HIGHEST = 2 ** (TRIM_BITS - 1) - 1
CODES = range(LOWEST, HIGHEST + 1)

# ------------------------------------------------------------------------------
# Search plan
# ------------------------------------------------------------------------------
# Every slicer samples on the rising clock edge. Its input moves 90 ps ahead
# of the edge, with a 10 ps ramp, and its decision is read 110 ps after the
# edge, once the slave holds.
PERIOD = 200e-12
READ_DELAY = 110e-12
RAMP = 10e-12
START = 450e-12
# The slicers power up inside the pseudo-transient of the lane's start. A
# run that stalls is run again, first with a finer pseudo-transient, then
# with a finer time step as well.
ATTEMPTS = ((5e-12, sim.START), (5e-12, sim.start(step=10e-12)), (2.5e-12, sim.start(step=10e-12)))
KICKED = ("ret_p", "dep", "dop")
NOMINAL_LSB = 3.0e-3

# The master's own mismatch puts the clocked trip point more than 40 mV
# from the input that balances the tracking master at the operating point.
FIRST_HALF_WIDTH = 64e-3            # code 0, about the balanced input
FIRST_STEPS = 9
SECOND_STEPS = 8
SECOND_MARGIN = 4e-3
SECOND_SPREAD = 0.3                 # of the predicted shift from code 0
MIN_SECOND_CODE = 4                 # keeps the slope defined when code 0 is best
CHECK_HALF_WIDTH = 8e-3             # chosen code, about the table's trip point
CHECK_STEPS = 7
SETTLE_CYCLES = 2                   # after a code change


class OffsetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def flip_point(decisions, tolerance=0.1e-3):
    """Input at which a slicer's decision turns from 0 to 1.

    decisions is a list of (input, decision) pairs, decision 1 meaning the
    slicer saw the input above its trip point. The flip point lies between the
    highest input decided 0 and the lowest input decided 1. An overlap of the
    two within tolerance (a decision at the trip point itself) is split, a
    larger one is refused.
    """
    lows, highs = [], []
    for value, decision in decisions:
        value = float(value)
        if not math.isfinite(value) or decision not in (0, 1):
            raise OffsetError(f"unreadable decision ({value}, {decision})")
        (highs if decision else lows).append(value)
    if not lows or not highs:
        raise OffsetError("every decision is the same, so the flip point lies outside the inputs tried")
    low, high = max(lows), min(highs)
    if low - high > tolerance:
        raise OffsetError(f"decisions disagree: 0 at {low * 1e3:.3f} mV above 1 at {high * 1e3:.3f} mV")
    return (low + high) / 2


def trip_table(first, second):
    """Trip point at every trim code from two measured (code, trip) pairs.

    The trim DAC adds a fixed step per code, so the trip point is the straight
    line through the two measurements.
    """
    (code_a, trip_a), (code_b, trip_b) = first, second
    for code in (code_a, code_b):
        if code != int(code) or code not in CODES:
            raise OffsetError(f"trim code {code} outside {LOWEST}..{HIGHEST}")
    if code_a == code_b:
        raise OffsetError("both trip points were taken at the same code")
    for trip in (trip_a, trip_b):
        if not math.isfinite(trip):
            raise OffsetError("a trip point is not finite")
    slope = (trip_b - trip_a) / (code_b - code_a)
    if slope <= 0:
        raise OffsetError(f"trip point falls as the code rises ({slope * 1e3:.3f} mV per code)")
    return {code: trip_a + slope * (code - code_a) for code in CODES}


def worst(values):
    """Largest magnitude among the five slicers' values."""
    if sorted(values) != sorted(UNITS):
        raise OffsetError(f"values for {sorted(values)}, not for every slicer")
    for unit, value in values.items():
        if not math.isfinite(value):
            raise OffsetError(f"the value of {unit} is not finite")
    return max(abs(value) for value in values.values())


def majority(table):
    """Majority decision of each code at zero input: 1 where the trip point is below 0."""
    if sorted(table) != list(CODES):
        raise OffsetError(f"the table does not hold every code {LOWEST}..{HIGHEST}")
    return {code: int(table[code] < 0) for code in CODES}


def second_code(trip0, lsb=NOMINAL_LSB):
    """Code near the predicted crossing, at least MIN_SECOND_CODE away from 0."""
    if not math.isfinite(trip0):
        raise OffsetError("the trip point at code 0 is not finite")
    code = max(LOWEST, min(HIGHEST, math.floor(-trip0 / lsb + 0.5)))
    if abs(code) < MIN_SECOND_CODE:
        code = -MIN_SECOND_CODE if trip0 > 0 else MIN_SECOND_CODE
    return code


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

class Bisection:
    """One slicer's searches, one decision per clock cycle.

    The slicer holds the operating-point code until begin() gives the input at
    which its master balanced there. A phase is then a trim code, an input
    window and a number of steps, after settle cycles whose decisions are
    ignored. plan.next(unit, done) gives the next phase from what was found so
    far, or None.
    """

    def __init__(self, unit, plan):
        self.unit = unit
        self.plan = plan
        self.done = {}
        self.log = []
        self.phase = None
        self.code = plan.op_code(unit)
        self.balance = 0.0

    def begin(self, balance):
        if not math.isfinite(balance):
            raise OffsetError(f"{self.unit} has no balanced input at the operating point")
        self.balance = balance
        self.done["balance"] = (self.code, balance)
        self._start(self.plan.next(self.unit, self.done))

    def _start(self, phase):
        self.phase = phase
        if phase is None:
            return
        self.low, self.high = phase["window"]
        self.code = phase["code"]
        self.cycle = 0
        self.decisions = []

    @property
    def finished(self):
        return self.phase is None and len(self.done) > 1

    @property
    def value(self):
        if self.phase is None and len(self.done) < 2:
            return self.balance
        return (self.low + self.high) / 2

    def decide(self, decision):
        """Takes the decision on the current input and moves to the next input."""
        if self.phase is None:
            return
        self.cycle += 1
        if self.cycle <= self.phase["settle"]:
            return
        self.decisions.append((self.value, decision))
        self.log.append((self.phase["name"], self.code, self.value, decision))
        if decision:
            self.high = self.value
        else:
            self.low = self.value
        if len(self.decisions) == self.phase["steps"]:
            try:
                found = flip_point(self.decisions)
            except OffsetError as error:
                raise OffsetError(f"{self.unit} at code {self.code}: {error}") from None
            self.done[self.phase["name"]] = (self.code, found)
            self._start(self.plan.next(self.unit, self.done))


class TablePlan:
    """Code 0 about the balanced input, then a code near the predicted crossing."""

    def op_code(self, unit):
        return 0

    def next(self, unit, done):
        if "code0" not in done:
            centre = done["balance"][1]
            return {"name": "code0", "code": 0, "window": (centre - FIRST_HALF_WIDTH, centre + FIRST_HALF_WIDTH),
                    "steps": FIRST_STEPS, "settle": 0}
        if "second" not in done:
            trip0 = done["code0"][1]
            code = second_code(trip0)
            centre = trip0 + code * NOMINAL_LSB
            half = SECOND_SPREAD * abs(code * NOMINAL_LSB) + SECOND_MARGIN
            return {"name": "second", "code": code, "window": (centre - half, centre + half),
                    "steps": SECOND_STEPS, "settle": SETTLE_CYCLES}
        return None


class CheckPlan:
    """The chosen codes, searched about the table's trip points."""

    def __init__(self, codes, centres):
        self.codes = codes
        self.centres = centres

    def op_code(self, unit):
        return self.codes[unit]

    def next(self, unit, done):
        if "check" in done:
            return None
        centre = self.centres[unit]
        return {"name": "check", "code": self.codes[unit],
                "window": (centre - CHECK_HALF_WIDTH, centre + CHECK_HALF_WIDTH),
                "steps": CHECK_STEPS, "settle": 0}


def cycles_of(plan):
    """Clock cycles a plan takes when each search ends where its window starts."""
    done = {"balance": (plan.op_code(UNITS[0]), 0.0)}
    cycles, phase = 0, plan.next(UNITS[0], done)
    while phase is not None:
        cycles += phase["settle"] + phase["steps"]
        done[phase["name"]] = (phase["code"], sum(phase["window"]) / 2)
        phase = plan.next(UNITS[0], done)
    return cycles


# ------------------------------------------------------------------------------
# Shared ngspice library
# ------------------------------------------------------------------------------

class Transistors:
    """One transient of the slicers, with a Bisection for every slicer."""

    def __init__(self, plan, max_step=ATTEMPTS[0][0], optran=ATTEMPTS[0][1]):
        self.max_step = max_step
        self.optran = optran
        self.searches = {unit: Bisection(unit, plan) for unit in UNITS}
        self.lines = []
        self.exit_status = None
        self.latest = {}
        self.clock = ([], [])
        self.first_edge = None
        self.cycle = 0
        self.changes = {"vservo": (0.0, 1.0, 1.0)}
        for unit, search in self.searches.items():
            self.changes[f"vx_{unit}"] = (0.0, 0.0, 0.0)
            self.changes[f"vcode_{unit}"] = (0.0, search.code, search.code)
        self.failure = None
        self.transient = False
        self.summation_offset = None

    # callbacks
    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exit_status = status
        return 0

    def _data(self, data, count, ident, user):
        values = data.contents
        sample = {}
        for index in range(values.veccount):
            vector = values.vecsa[index].contents
            sample[vector.name.decode().lower()] = vector.creal
        self._feed(sample)
        return 0

    def _feed(self, sample):
        """One accepted time point of the transient."""
        time = sample.get("time")
        if time is None:
            return
        if not self.transient:
            self._release(sample)
        self.transient = True
        self.latest = sample
        if self.first_edge is None:
            self.clock[0].append(time)
            self.clock[1].append(sample["ck2p"] - sample["ck2n"])

    def _source(self, value, time, name, ident, user):
        try:
            if self.transient:
                self._advance(time)
            start, old, new = self.changes[name.decode().lower()]
        except Exception as error:                      # reported after the run
            self.failure = self.failure or error
            value[0] = 0.0
            return 0
        if time <= start:
            value[0] = old
        elif time >= start + RAMP:
            value[0] = new
        else:
            value[0] = old + (new - old) * (time - start) / RAMP
        return 0

    def _release(self, sample):
        """Ends the balance of the operating point and moves to the first inputs."""
        start = sample["time"]
        if "slp" in sample and "sln" in sample:
            self.summation_offset = sample["slp"] - sample["sln"]
        self.changes["vservo"] = (start, 1.0, 0.0)
        for unit, search in self.searches.items():
            balance = sample[f"xt_{unit}"]
            search.begin(balance)
            self.changes[f"vx_{unit}"] = (start, 0.0, search.value)

    # bisection timing
    def _find_edge(self):
        times, clock = self.clock
        rising = [t for t in waves.crossings(times, clock, rising=True) if t < START - 20e-12]
        if len(rising) < 2:
            raise OffsetError("the clock at the slicers shows too few edges before the searches")
        self.first_edge = rising[-1] + PERIOD * math.ceil((START - rising[-1]) / PERIOD)

    def _advance(self, time):
        """Reads every decision whose read instant lies before time."""
        if time <= START:
            return
        if self.first_edge is None:
            self._find_edge()
        while True:
            edge = self.first_edge + self.cycle * PERIOD
            read = edge + READ_DELAY
            if time <= read:
                return
            if self.latest.get("time", 0.0) < read - 2 * self.max_step:
                raise OffsetError(f"no accepted time point just before {read * 1e12:.1f} ps")
            for unit, search in self.searches.items():
                level = self.latest[f"{unit}_p"] - self.latest[f"{unit}_n"]
                old_value, old_code = search.value, search.code
                search.decide(int(level > 0))
                if search.phase is None:
                    continue
                self.changes[f"vx_{unit}"] = (read, old_value, search.value)
                if search.code != old_code:
                    self.changes[f"vcode_{unit}"] = (read, old_code, search.code)
            self.cycle += 1

    def run(self, folder, header, netlist, stop_time):
        library = sim.Library(self._char, self._exit, self._data, self._source)

        deck = folder / "slicers_run.sp"
        kicks = [sim.power_up_kick(f"kick_{node}", node) for node in KICKED]
        deck.write_text("\n".join(["offset bench slicers", f".include {header}", f".include {netlist}",
                                   *sim.power_up(), f".include {SLICERS}", *kicks, ".end", ""]))
        probes = " ".join(f"v({unit}_p) v({unit}_n) v(xt_{unit})" for unit in UNITS)
        commands = [*library.start, f"source {deck}",
                    # The HBT self-heating nodes defeat a plain Newton start,
                    # so the operating point comes from a pseudo-transient.
                    self.optran,
                    f"save v(ck2p) v(ck2n) v(slp) v(sln) {probes}",
                    f"tran 10p {stop_time:g} 0 {self.max_step:g}"]
        for command in commands:
            self.lines.append(f"> {command}")
            library.command(command)
        self.lines.append(f"> simulated to {self.latest.get('time', 0.0):g} s")

    def results(self):
        return {unit: {"done": {name: list(pair) for name, pair in search.done.items()},
                       "log": search.log, "finished": search.finished}
                for unit, search in self.searches.items()}


def tables_of(results):
    """Trip table of every slicer from its code-0 and second trip points."""
    return {unit: trip_table(tuple(found["done"]["code0"]), tuple(found["done"]["second"]))
            for unit, found in results.items()}


def run_transistors(plan_path, result_path):
    """Child process: one transient, results and log to result_path."""
    folder, header, netlist = sim.environment()
    request = json.loads(Path(plan_path).read_text())
    if request["kind"] == "table":
        plan = TablePlan()
    else:
        plan = CheckPlan(request["codes"], request["centres"])

    # The first edge of the searches comes within one period after START.
    max_step = request["max_step"]
    stop_time = START + cycles_of(plan) * PERIOD + READ_DELAY + 2 * max_step
    bench = Transistors(plan, max_step, request["optran"])
    bench.run(folder, header, netlist, stop_time)
    log = "".join(line if line.endswith("\n") else line + "\n" for line in bench.lines)
    result = {"log": log, "results": bench.results(), "exit": bench.exit_status,
              "failure": str(bench.failure) if bench.failure else None,
              "summation_offset": bench.summation_offset}
    Path(result_path).write_text(json.dumps(result))


class StepFailure(OffsetError):
    pass


def transistor_run(folder, name, request):
    """One transient in a child process, again with finer steps if it stalls."""
    for attempt, (max_step, optran) in enumerate(ATTEMPTS):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return _transistor_attempt(folder, label, dict(request, max_step=max_step, optran=optran))
        except StepFailure as error:
            if attempt == len(ATTEMPTS) - 1:
                raise OffsetError(str(error)) from None
            print(f"offset.py: {error}; running again with finer steps", file=sys.stderr)
    raise OffsetError("no time step left to try")


def _transistor_attempt(folder, name, request):
    plan_path = folder / f"{name}_plan.json"
    result_path = folder / f"{name}_result.json"
    plan_path.write_text(json.dumps(request))
    if result_path.exists():
        result_path.unlink()
    child = subprocess.run([sys.executable, "-m", "benches.offset", "--transistors", str(plan_path),
                            str(result_path)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}_child.log").write_text(child.stdout)
    if child.returncode != 0 or not result_path.exists():
        raise OffsetError(f"the {name} run failed; see {folder / (name + '_child.log')}")
    result = json.loads(result_path.read_text())
    (folder / f"{name}.log").write_text(result["log"])
    if result["failure"]:
        raise OffsetError(f"the {name} run failed: {result['failure']}")
    if result["exit"] is not None:
        raise OffsetError(f"ngspice stopped in the {name} run; see {folder / (name + '.log')}")
    if re.search(r"timestep too small", result["log"], re.I):
        raise StepFailure(f"the {name} run stalled (time step too small); see {folder / (name + '.log')}")
    try:
        sim.figures(result["log"] + "\nfigure: ran = 1\n")
    except sim.BenchError as error:
        raise OffsetError(f"the {name} run: {error}") from None
    for unit, found in result["results"].items():
        if not found["finished"]:
            raise OffsetError(f"the {name} run ended before {unit} finished its searches")
    offset = result["summation_offset"]
    if offset is None or not math.isfinite(offset):
        raise OffsetError(f"the {name} run recorded no summation node output")
    return result


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def write_decisions(path, tables):
    """One line per slicer, a majority bit for every code from the highest down."""
    lines = []
    for unit in UNITS:
        bits = majority(tables[unit])
        lines.append("".join(str(bits[code]) for code in reversed(CODES)))
    path.write_text("\n".join(lines) + "\n")


SEARCH_LINE = re.compile(r"^\s*search:\s+(.*)$")


def search_result(text):
    """Codes, done and fail as printed by the search testbench."""
    result = {}
    for line in text.splitlines():
        match = SEARCH_LINE.match(line)
        if not match:
            continue
        for item in match.group(1).split():
            key, _, value = item.partition("=")
            if not value:
                raise OffsetError(f"unreadable search line: {line.strip()}")
            try:
                result[key] = int(value)
            except ValueError:
                raise OffsetError(f"unreadable search line: {line.strip()}") from None
    for key in [*(f"trim_{unit}" for unit in UNITS), "done", "fail"]:
        if key not in result:
            raise OffsetError(f"the search testbench did not report {key}")
    for unit in UNITS:
        if result[f"trim_{unit}"] not in CODES:
            raise OffsetError(f"trim code of {unit} outside {LOWEST}..{HIGHEST}")
    return result


def calibration_failures(search, tables, note=print):
    """1 when the search failed on a unit, 0 when it trimmed every unit.

    A failed search leaves the failing unit at its end code and the units
    after it at 0, as the lane would run, so the bench measures on.
    """
    if search["done"] and not search["fail"]:
        return 0
    if not search["fail"]:
        raise OffsetError("the search testbench reported neither done nor fail")
    if search.get("unit") not in range(len(UNITS)):
        raise OffsetError(f"the search failed on unit {search.get('unit')}, which does not exist")
    unit = UNITS[search["unit"]]
    table = tables[unit]
    note(f"offset.py: the trim search of {unit} failed: its trip point is {table[0] * 1e3:.1f} mV at code 0, "
         f"{table[LOWEST] * 1e3:.1f} mV at {LOWEST} and {table[HIGHEST] * 1e3:.1f} mV at {HIGHEST}",
         file=sys.stderr)
    return 1


def run_search(folder, tables):
    if not SEARCH_RTL.exists():
        raise OffsetError(f"{SEARCH_RTL} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise OffsetError(f"{tool} is not installed")
    write_decisions(folder / "majority.txt", tables)
    binary = folder / "search.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(SEARCH_RTL)],
                           cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "search_build.log").write_text(build.stdout)
    if build.returncode != 0:
        raise OffsetError(f"iverilog failed; see {folder / 'search_build.log'}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "search.log").write_text(run.stdout)
    if run.returncode != 0:
        raise OffsetError(f"the search testbench failed; see {folder / 'search.log'}")
    return search_result(run.stdout)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder, _, _ = sim.environment()
    figures = {}

    table = transistor_run(folder, "table", {"kind": "table"})
    figures["summation_offset_mv"] = table["summation_offset"] * 1e3
    tables = tables_of(table["results"])
    for unit in UNITS:
        figures[f"offset_{unit}_mv"] = table["results"][unit]["done"]["code0"][1] * 1e3
        figures[f"lsb_{unit}_mv"] = (tables[unit][1] - tables[unit][0]) * 1e3

    search = run_search(folder, tables)
    codes = {unit: search[f"trim_{unit}"] for unit in UNITS}
    for unit in UNITS:
        figures[f"trim_{unit}"] = codes[unit]
    figures["calibration_failures"] = calibration_failures(search, tables)

    centres = {unit: tables[unit][codes[unit]] for unit in UNITS}
    check = transistor_run(folder, "check", {"kind": "check", "codes": codes, "centres": centres})
    residual = {unit: check["results"][unit]["done"]["check"][1] for unit in UNITS}
    for unit in UNITS:
        figures[f"residual_{unit}_mv"] = residual[unit] * 1e3
    figures["table_error_mv"] = worst({unit: residual[unit] - centres[unit] for unit in UNITS}) * 1e3
    figures["residual_offset_mv"] = worst(residual) * 1e3
    figures["cpu_s"] = sim.child_cpu_seconds()
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistors", nargs=2, metavar=("PLAN", "RESULT"))
    arguments = parser.parse_args()
    try:
        if arguments.transistors:
            run_transistors(*arguments.transistors)
        else:
            sim.print_figures(main())
    except (OffsetError, sim.BenchError, OSError) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        sys.exit(1)
