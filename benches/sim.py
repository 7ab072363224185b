#!/usr/bin/env python3
# ==============================================================================
# sim.py  runs one ngspice deck under a signoff corner
# ==============================================================================
"""Run a bench deck with the corner header and cell netlist that signoff gives.

Every ngspice run of the project starts here, as a batch process or, for the
offset bench, as a shared library. The deck's first line is its title.
`$ROOT` in the deck is replaced by the project root, and `$POWER_UP` and
`$START` by the power-up network and the pseudo-transient line of the start
below. A template's other `$NAME` placeholders are filled by fill(). Figures
are printed by the deck as `echo "figure: name = value"` and passed on as
`name = value`. A log with an error, a failed measure or no figure makes the
run fail. A deck whose pseudo-transient operating point fails is run again
with a smaller optran step.
"""

import ctypes
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

FIGURE = re.compile(r"^\s*figure:\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURES = (
    re.compile(r"^\s*Error\b"),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"aborted", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (subckt|model|parameter)", re.I),
    re.compile(r"no such vector", re.I),
)
# Kept apart because some bench decks recover from them on their own.
STRICT_FAILURES = (re.compile(r"singular matrix", re.I), re.compile(r"no convergence", re.I))


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------
# A deck powers up inside its pseudo-transient when its supplies, reference,
# clocks, data and codes are scaled by the power node. The node rises through
# two 0.3 ns RC poles, about as fast as the bias bench's ramp, and holds at
# 1 V within 1e-14 afterwards, so no node steps at the first time point and
# the transient sees the plain sources.
#
# optran's own ramp argument must stay 0: ngspice 45 ramps only current
# sources with it, as a raised cosine that does not stop at the ramp time,
# and leaves the last factor on them for the transient.

POWER = "power"
POWER_UP_TAU = 0.3e-9
START_STEP = 20e-12
START_TIME = 15e-9


def start(time=START_TIME, step=START_STEP):
    """The pseudo-transient line of a deck that holds the power-up network."""
    return f"optran 0 0 0 {step * 1e12:.4g}p {time * 1e9:.4g}n 0"


START = start()


def power_up(node=POWER, tau=POWER_UP_TAU):
    """Lines of the soft-start network that drives `node`."""
    farads = f"{tau / 1e3:.6g}"
    return [f"vpower_in {node}_in 0 1",
            f"rpower_a {node}_in {node}_a 1k",
            f"cpower_a {node}_a 0 {farads}",
            f"epower_b {node}_b 0 {node}_a 0 1",
            f"rpower_b {node}_b {node} 1k",
            f"cpower_b {node} 0 {farads}"]


def power_up_kick(name, node, peak=20e-6):
    """Current into `node` that peaks at half power and is below 1e-18 A once the power node holds."""
    return f"b{name} 0 {node} i={4 * peak:.6g}*v({POWER})*(1-v({POWER}))"


# ------------------------------------------------------------------------------
# Retries
# ------------------------------------------------------------------------------

OPTRAN = re.compile(r"^(\s*optran(?:\s+\S+){3}\s+)(\S+)", re.M | re.I)
START_FAILED = re.compile(r"transient op failed", re.I)
START_RETRIES = 2
TRAN = re.compile(r"^([ \t]*tran(?:[ \t]+\S+){3}[ \t]+)(\S+)", re.M | re.I)
STEP_COLLAPSED = re.compile(r"timestep too small;\s*time\s*=", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Run:
    def __init__(self, text, returncode, cpu_s, step_ps, attempts):
        self.text, self.returncode, self.cpu_s = text, returncode, cpu_s
        self.step_ps, self.attempts = step_ps, attempts


def seconds(value):
    """A SPICE time such as 20p, 1e-11 or 0.02n, in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", value.strip(), re.I)
    if not match:
        raise BenchError(f"unreadable time {value!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def optran_step_ps(deck_text):
    """Step of the deck's pseudo-transient operating point in ps, or None without one.

    A deck may start several analyses the same way, and a retry then halves
    every start, so their steps must agree.
    """
    steps = {round(1e12 * seconds(step), 6) for _, step in OPTRAN.findall(deck_text)}
    if len(steps) > 1:
        raise BenchError(f"optran lines with different steps: {sorted(steps)} ps")
    return steps.pop() if steps else None


def with_optran_step(deck_text, step_ps):
    return OPTRAN.sub(lambda match: f"{match.group(1)}{step_ps:g}p", deck_text)


def start_failed(log_text):
    """True when the pseudo-transient operating point gave up (after a NaN, as a rule)."""
    return bool(START_FAILED.search(log_text))


def tran_max_step_ps(deck_text):
    """Largest step of the deck's transient in ps, or None unless the deck runs one transient that sets it."""
    if len(re.findall(r"^[ \t]*tran[ \t]", deck_text, re.M | re.I)) != 1:
        return None
    steps = TRAN.findall(deck_text)
    return 1e12 * seconds(steps[0][1]) if steps else None


def with_tran_max_step(deck_text, step_ps):
    return TRAN.sub(lambda match: f"{match.group(1)}{step_ps:g}p", deck_text)


def step_collapsed(log_text):
    """True when a transient stopped after its start with its time step collapsed."""
    return bool(STEP_COLLAPSED.search(log_text))


def ngspice(deck, env=None, retries=START_RETRIES, note=print):
    """Run a deck in its folder into NAME.log, halving the optran step after a failed start.

    The pseudo-transient start of the latch-bearing decks fails at some steps
    and solvers with a NaN in the temperature limiting function, and a smaller
    step has always found the point, so the deck is run again at half the step,
    at most `retries` times. The same NaN can stop the transient itself when a
    Newton iteration pushes an HBT's thermal node below absolute zero, which a
    deck with one transient survives at half its largest step, so it is run
    once more at that step. Each failed log is kept as NAME.startK.log or
    NAME.stepK.log.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    original = deck.read_text()
    step = optran_step_ps(original)
    max_step = tran_max_step_ps(original)
    halved = False
    env = env or dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    cpu_s = 0.0
    attempt = 0
    runs = 0
    while True:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu_s += usage.ru_utime + usage.ru_stime
        runs += 1
        text = log.read_text()
        if step is not None and attempt < retries and start_failed(text):
            attempt += 1
            log.rename(deck.with_name(f"{deck.stem}.start{attempt}.log"))
            step /= 2
            deck.write_text(with_optran_step(original, step))
            continue
        if max_step is not None and not halved and not start_failed(text) and step_collapsed(text):
            halved = True
            log.rename(deck.with_name(f"{deck.stem}.step1.log"))
            max_step /= 2
            current = deck.read_text()
            deck.write_text(with_tran_max_step(current, max_step))
            continue
        break
    if attempt:
        outcome = "failed again" if start_failed(text) else "found the operating point"
        note(f"note: {deck.stem} {outcome} with the optran step cut to {step:g} ps")
    if halved:
        outcome = "stopped again" if step_collapsed(text) else "ran to its end"
        note(f"note: {deck.stem} {outcome} with its largest time step cut to {max_step:g} ps")
    return Run(text, process.returncode, cpu_s, step, runs)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)\b")
STANDARD = ("ROOT", "POWER_UP", "START")


def fill(text, values):
    """Template text with its $NAME placeholders replaced by values.

    $ROOT, $POWER_UP and $START are left to expand(). A placeholder that no
    value fills, and a value that no placeholder takes, are refused, so a
    misspelt name fails before ngspice sees the deck.
    """
    wanted = set(PLACEHOLDER.findall(text)) - set(STANDARD)
    missing, unused = wanted - set(values), set(values) - wanted
    if missing or unused:
        raise BenchError("template placeholders " + ", ".join(
            [f"{name} without a value" for name in sorted(missing)]
            + [f"{name} not in the template" for name in sorted(unused)]))
    return PLACEHOLDER.sub(lambda match: str(values.get(match.group(1), match.group(0))), text)


def expand(body):
    """Text with $ROOT, $POWER_UP and $START replaced."""
    body = body.replace("$ROOT", str(ROOT))
    return body.replace("$POWER_UP", "\n".join(power_up())).replace("$START", START)


def compose_text(text, header, netlist, source="deck"):
    """Deck text with the corner header and cell netlist after its title."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{source}: no title line")
    body = expand("\n".join(lines[1:]))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def compose(template, header, netlist):
    return compose_text(Path(template).read_text(), header, netlist, template)


def write_deck(folder, name, text, header=None, netlist=None, values=None):
    """NAME.sp in folder from template text, filled, behind header and netlist when given.

    Without a header and netlist the text is a whole deck, written once
    filled and expanded.
    """
    if values is not None:
        text = fill(text, values)
    if (header is None) != (netlist is None):
        raise BenchError(f"{name}: a deck takes both a header and a netlist, or neither")
    if header is not None:
        text = compose_text(text, header, netlist, name)
    else:
        title, _, body = text.partition("\n")
        if not title.strip():
            raise BenchError(f"{name}: no title line")
        text = f"{title}\n{expand(body)}"
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def spiceinit(folder):
    text = KIT_INIT.read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$PDK", "ihp-sg13g2")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def check_log(log_text, may_fail=(), strict=False):
    """Refuse a log with an error or a failed measure; strict also refuses a singular matrix.

    Lines that a deck prints itself (figure: and record:) and lines naming a
    measure in may_fail are not read.
    """
    patterns = FAILURES + (STRICT_FAILURES if strict else ())
    for line in log_text.splitlines():
        if any(name in line for name in may_fail) or line.lstrip().startswith(("figure:", "record:")):
            continue
        for pattern in patterns:
            if pattern.search(line):
                raise BenchError(f"ngspice reported: {line.strip()}")


def figures(log_text, may_fail=()):
    check_log(log_text, may_fail)
    found = {}
    for line in log_text.splitlines():
        if any(name in line for name in may_fail):
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if not NUMBER.match(value):
                raise BenchError(f"figure {name} is not a number: {value}")
            found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_decks(decks, jobs=1, note=print, check=None):
    """Run deck files, at most `jobs` ngspice processes at a time, in the order given.

    Each runs as ngspice() runs it, retries included, in its own folder,
    which must hold its .spiceinit. The Runs come back in the same order.
    check(deck, run), when given, judges each run as it ends, and once it
    raises no further deck starts and its error is raised when the running
    ones have ended. Without it failed runs come back too.
    """
    if jobs < 1:
        raise BenchError("at least one ngspice run at a time")
    decks = list(decks)
    runs = [None] * len(decks)
    failures = []

    def work(index):
        if failures:
            return
        runs[index] = ngspice(decks[index], note=note)
        if check is not None:
            try:
                check(decks[index], runs[index])
            except Exception as error:
                failures.append(error)

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(work, range(len(decks))))
    if failures:
        raise failures[0]
    return runs


def checked(run, deck, may_fail=(), strict=False):
    """The log of a finished run, refused on a non-zero exit or an error in it."""
    log = Path(deck).with_suffix(".log")
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {Path(deck).stem}; see {log}")
    check_log(run.text, may_fail, strict)
    return run.text


def run(template, name=None, may_fail=(), netlist=None):
    folder, header, given = environment()
    netlist = netlist or given
    name = name or Path(template).stem
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(template, header, netlist))
    spiceinit(folder)
    result = ngspice(deck)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    found = figures(result.text, may_fail)
    if not found:
        raise BenchError(f"{deck.name} printed no figure; see {log}")
    return found


# ------------------------------------------------------------------------------
# Shared library
# ------------------------------------------------------------------------------
# The offset bench steers its sources from Python while a transient runs, so
# it loads ngspice into its own process in place of a batch run.

class VectorValue(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class VectorValues(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(VectorValue)))]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VectorValues), ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                              ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def kit_commands():
    """The kit's ngspice start-up commands (model paths and OSDI devices)."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    commands = []
    for line in KIT_INIT.read_text().splitlines():
        line = line.strip()
        if line.startswith(("setcs", "osdi")):
            commands.append(line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2"))
    if not any(line.startswith("osdi") for line in commands):
        raise BenchError(f"{KIT_INIT} loads no OSDI device")
    return commands


class Library:
    """libngspice in this process, with the caller's output, data and source callbacks.

    The start commands load the kit and hold ngspice to one thread, and must
    be sent before the deck.
    """

    def __init__(self, on_char, on_exit, on_data, on_source):
        self.start = kit_commands() + ["set num_threads=1"]
        self.library = ctypes.CDLL("libngspice.so")
        callbacks = (SEND_CHAR(on_char), SEND_STAT(lambda *args: 0), EXIT(on_exit),
                     SEND_DATA(on_data), SEND_INIT(lambda *args: 0), BG_RUNNING(lambda *args: 0))
        source = GET_SOURCE(on_source)
        current = GET_SOURCE(lambda *args: 0)
        self._keep = (callbacks, source, current)
        self.library.ngSpice_Init(*callbacks, None)
        ident = ctypes.c_int(0)
        self.library.ngSpice_Init_Sync(source, current, None, ctypes.byref(ident), None)

    def command(self, text):
        self.library.ngSpice_Command(text.encode())


def print_figures(found):
    for key, value in found.items():
        print(f"{key} = {value:.6g}")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m benches.sim DECK [--may-fail NAME ...]", file=sys.stderr)
        return 2
    may_fail = argv[argv.index("--may-fail") + 1:] if "--may-fail" in argv else []
    try:
        found = run(argv[1], may_fail=may_fail)
    except (BenchError, OSError) as error:
        print(f"sim.py: {error}", file=sys.stderr)
        return 1
    found["cpu_s"] = child_cpu_seconds()
    print_figures(found)
    return 0


def child_cpu_seconds():
    """User and system CPU time of every simulation this process has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main(sys.argv))
