#!/usr/bin/env python3
# ==============================================================================
# fanout_tree.py  buffer trees on the high-fanout nets of a netlist
# ==============================================================================
"""Rewrites a flat Yosys netlist of kit cells so that no net drives more than
--fanout input pins, as the flow's repair would before placement. The clock
nets are left alone, because they are ideal in the estimate."""

import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^  (sg13g2_\w+) (\\\S+ |\S+) \((.*?)\n  \);\n", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)")
PIN_START = re.compile(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)")
DIRECTION = re.compile(r"\bdirection\s*:\s*\"?(\w+)\"?\s*;")


class NetlistError(ValueError):
    pass


def pin_directions(liberty_text):
    """Direction of every pin of every cell in a Liberty file."""
    directions, cell, pin = {}, None, None
    for line in liberty_text.splitlines():
        match = CELL.match(line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = PIN_START.match(line)
        if match and cell:
            pin = match.group(1)
        match = DIRECTION.search(line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    return directions


def parse(netlist_text):
    instances = []
    for match in INSTANCE.finditer(netlist_text):
        pins = [(name, net.strip()) for name, net in PIN.findall(match.group(3))]
        instances.append([match.group(1), match.group(2).strip(), pins])
    if not instances:
        raise NetlistError("no kit cell instances in the netlist")
    first = INSTANCE.search(netlist_text).start()
    end = netlist_text.rfind("endmodule")
    if end < first:
        raise NetlistError("no endmodule after the instances")
    return netlist_text[:first], instances


def token(net):
    """A net name as it must be written, escaped names with their space."""
    return net + " " if net.startswith("\\") and not net.endswith(" ") else net


def buffer_trees(netlist_text, directions, fanout, buffer_cell, clocks):
    header, instances = parse(netlist_text)
    loads = {}
    for index, (cell, _, pins) in enumerate(instances):
        if cell not in directions:
            raise NetlistError(f"cell {cell} is not in the Liberty file")
        for position, (pin, net) in enumerate(pins):
            if directions[cell].get(pin) == "input" and net and not net[0].isdigit() and net not in clocks:
                loads.setdefault(net, []).append((index, position))

    wires, buffers, count = [], [], 0
    for net, sinks in loads.items():
        level = sinks
        while len(level) > fanout:
            groups = [level[start:start + fanout] for start in range(0, len(level), fanout)]
            parents = []
            for group in groups:
                name = f"fanout_{count}"
                count += 1
                wires.append(f"  wire {name};\n")
                buffers.append([buffer_cell, f"{name}_buffer", [("A", net), ("X", name)]])
                for index, position in group:
                    if index >= 0:
                        instances[index][2][position] = (instances[index][2][position][0], name)
                    else:
                        buffers[-index - 1][2][0] = ("A", name)
                parents.append((-len(buffers), 0))
            level = parents

    lines = [header, *wires]
    for cell, name, pins in instances + buffers:
        connections = ",\n".join(f"    .{pin}({token(net)})" for pin, net in pins)
        lines.append(f"  {cell} {token(name)} (\n{connections}\n  );\n")
    lines.append("endmodule\n")
    return "".join(lines), count


def main(argv=None):
    parser = argparse.ArgumentParser(description="buffer trees on high-fanout nets")
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("output")
    parser.add_argument("--fanout", type=int, default=12)
    parser.add_argument("--buffer", default="sg13g2_buf_4")
    parser.add_argument("--clock", action="append", default=[])
    args = parser.parse_args(argv)
    directions = pin_directions(Path(args.liberty).read_text())
    if args.buffer not in directions:
        raise SystemExit(f"fanout_tree.py: no cell {args.buffer} in {args.liberty}")
    text, count = buffer_trees(Path(args.netlist).read_text(), directions, args.fanout, args.buffer,
                               set(args.clock))
    Path(args.output).write_text(text)
    print(f"buffers = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"fanout_tree.py: {error}", file=sys.stderr)
        sys.exit(1)
