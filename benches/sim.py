#!/usr/bin/env python3
# ==============================================================================
# sim.py  runs one ngspice deck under a signoff corner
# ==============================================================================
"""Run a bench deck with the corner header and cell netlist that signoff gives.

The deck's first line is its title. `$ROOT` in the deck is replaced by the
project root. Figures are printed by the deck as `echo "figure: name = value"`
and passed on as `name = value`. A log with an error, a failed measure or no
figure makes the run fail.
"""

import os
import re
import resource
import subprocess
import sys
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


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def compose(template, header, netlist):
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{template}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def spiceinit(folder):
    text = KIT_INIT.read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$PDK", "ihp-sg13g2")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def figures(log_text, may_fail=()):
    found = {}
    for line in log_text.splitlines():
        if any(name in line for name in may_fail):
            continue
        for pattern in FAILURES:
            if pattern.search(line) and not line.lstrip().startswith("figure:"):
                raise BenchError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if not NUMBER.match(value):
                raise BenchError(f"figure {name} is not a number: {value}")
            found[name] = float(value)
    return found


def run(template, name=None, may_fail=(), netlist=None):
    folder, header, given = environment()
    netlist = netlist or given
    name = name or Path(template).stem
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(template, header, netlist))
    spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    found = figures(result.stdout, may_fail)
    if not found:
        raise BenchError(f"{deck.name} printed no figure; see {log}")
    return found


def print_figures(found):
    for key, value in found.items():
        print(f"{key} = {value:.6g}")


def main(argv):
    if len(argv) < 2:
        print("usage: sim.py DECK [--may-fail NAME ...]", file=sys.stderr)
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
