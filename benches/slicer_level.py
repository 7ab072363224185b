#!/usr/bin/env python3
# ==============================================================================
# slicer_level.py  slicer bench beside the lane's summation output level
# ==============================================================================
"""Run a slicer bench deck at the summation node's level, beside the lane's.

The deck drives its comparators through `sumnode_copy`, the summation node
of the bench's own netlist with its summing loads brought out as ports, which
this script writes beside the netlist. The deck prints its own input level as
`input_cm_v` and the cell's own output level at the same idle inputs and codes
as `lane_cm_v`, and this script adds `level_error_mv`, the first less the
second. A deck that prints the input tails' currents at balance and at the
bottom of the swing also gets `tail_droop_pct`, the larger loss of the two
tails, and `tail_drain_low_v`, the lower drain at the bottom.
"""

import re
import sys

from benches import sim

# ------------------------------------------------------------------------------
# Summation node copy
# ------------------------------------------------------------------------------
CELL = re.compile(r"^\.subckt\s+sumnode\s+(.*?)$(.*?)^\.ends\b[^\n]*$", re.M | re.S | re.I)
LOADS = ("sump", "sumn")


def copy_of_sumnode(netlist_text):
    """The netlist's sumnode cell as sumnode_copy, its summing loads added after outn."""
    found = CELL.findall(netlist_text)
    if len(found) != 1:
        raise sim.BenchError(f"expected one sumnode cell in the netlist, found {len(found)}")
    ports, body = found[0]
    ports = ports.split()
    if "outn" not in ports or any(load in ports for load in LOADS):
        raise sim.BenchError(f"sumnode ports {' '.join(ports)} do not take the summing loads")
    for load in LOADS:
        if not re.search(rf"\b{load}\b", body):
            raise sim.BenchError(f"sumnode has no node {load}")
    at = ports.index("outn") + 1
    ports = ports[:at] + list(LOADS) + ports[at:]
    return f".subckt sumnode_copy {' '.join(ports)}{body}.ends sumnode_copy\n"


def netlist_with_copy(folder, netlist):
    """Path of the cell netlist with the summation node copy appended."""
    text = netlist.read_text()
    path = folder / "cells_with_copy.spice"
    path.write_text(text.rstrip("\n") + "\n\n" + copy_of_sumnode(text))
    return path


def with_lane_level(found):
    """The deck's figures with the bench's distance from the cell's own level."""
    for name in ("input_cm_v", "lane_cm_v"):
        if name not in found:
            raise sim.BenchError(f"the deck printed no {name}")
    result = dict(found)
    result["level_error_mv"] = 1e3 * (found["input_cm_v"] - found["lane_cm_v"])
    return result


# ------------------------------------------------------------------------------
# Input tails
# ------------------------------------------------------------------------------
TAIL_FIGURES = ("tail_p_mid_ua", "tail_p_low_ua", "tail_n_mid_ua", "tail_n_low_ua",
                "drain_p_low_v", "drain_n_low_v")


def with_tail_droop(found):
    """The figures with the worse tail's loss at the bottom of the swing, in %."""
    present = [name for name in TAIL_FIGURES if name in found]
    if not present:
        return dict(found)
    missing = [name for name in TAIL_FIGURES if name not in found]
    if missing:
        raise sim.BenchError(f"the deck printed no {', '.join(missing)}")
    droops = []
    for side in "pn":
        middle, low = found[f"tail_{side}_mid_ua"], found[f"tail_{side}_low_ua"]
        if middle <= 0 or low < 0:
            raise sim.BenchError(f"tail {side} carries {middle} uA at balance and {low} uA at the bottom")
        droops.append(100 * (1 - low / middle))
    result = dict(found)
    result["tail_droop_pct"] = max(droops)
    result["tail_drain_low_v"] = min(found["drain_p_low_v"], found["drain_n_low_v"])
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: slicer_level.py DECK", file=sys.stderr)
        return 2
    try:
        folder, _, netlist = sim.environment()
        found = sim.run(argv[1], netlist=netlist_with_copy(folder, netlist))
        found = with_tail_droop(with_lane_level(found))
    except (sim.BenchError, OSError) as error:
        print(f"slicer_level.py: {error}", file=sys.stderr)
        return 1
    found["cpu_s"] = sim.child_cpu_seconds()
    sim.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
