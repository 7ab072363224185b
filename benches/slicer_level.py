#!/usr/bin/env python3
# ==============================================================================
# slicer_level.py  slicer bench beside the lane's summation output level
# ==============================================================================
"""Run a slicer bench deck and print the lane's slicer input level beside its own.

The deck prints its own input level as `input_cm_v`. This script adds
`lane_cm_v`, the summation node's output common level in the lane at the
corner in SIGNOFF_CORNER, and `level_error_mv`, the bench's level less the
lane's. A deck that prints the input tails' currents at balance and at the
bottom of the swing also gets `tail_droop_pct`, the larger loss of the two
tails, and `tail_drain_low_v`, the lower drain at the bottom.
"""

import os
import sys

from benches import sim

# ------------------------------------------------------------------------------
# Lane levels
# ------------------------------------------------------------------------------
# Output common level of the summation node, V, from the out_cm figure of the
# sumnode bench (signoff sim at each corner, schematic). The weight DACs steer
# a constant total current, so the level is the same at the lane's codes.
LANE_CM_V = {
    "tt":        1.2746,
    "slow":      1.1629,
    "fast":      1.4112,
    "fast_hot":  1.2426,
    "slow_bcs":  1.2437,
    "slow_cold": 1.1236,
    "fast_wcs":  1.3236,
}


def lane_level(corner):
    """The lane's summation output level at `corner`, V."""
    if corner not in LANE_CM_V:
        raise sim.BenchError(f"no lane level for corner {corner!r}")
    return LANE_CM_V[corner]


def with_lane_level(found, corner):
    """The deck's figures with the lane's level and the bench's distance from it."""
    if "input_cm_v" not in found:
        raise sim.BenchError("the deck printed no input_cm_v")
    lane = lane_level(corner)
    result = dict(found)
    result["lane_cm_v"] = lane
    result["level_error_mv"] = 1e3 * (found["input_cm_v"] - lane)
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
        corner = os.environ.get("SIGNOFF_CORNER", "")
        lane_level(corner)
        found = with_tail_droop(with_lane_level(sim.run(argv[1]), corner))
    except (sim.BenchError, OSError) as error:
        print(f"slicer_level.py: {error}", file=sys.stderr)
        return 1
    found["cpu_s"] = sim.child_cpu_seconds()
    sim.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
