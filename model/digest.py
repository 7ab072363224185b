#!/usr/bin/env python3
# ==============================================================================
# digest.py  digest of the sources that model runs read
# ==============================================================================
"""A committed file made from model runs carries the digest of the tree that
the runs read, so a unit test can tell when it must be made again.

EXTRACTION covers what the block extraction reads (the parameter files of
the logic bench), TRAINING adds the logic, the model and the corners' parameter files (the
codes file of the suppression bench). Paths are globs from the project root.
"""

import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

EXTRACTION = [
    "spice/*.sp", "spice/levels/*.sp", "channel/backplane.sp",
    "model/extract.py", "model/params.py", "model/decks/*.sp",
    "benches/lane.py", "benches/lanecheck.py", "benches/patterns.py", "benches/sim.py", "benches/waves.py",
    "lane/lane_tt_codes.toml", "signoff/vanext.limits.toml",
]
TRAINING = EXTRACTION + [
    "rtl/*.sv", "model/vx_model.sv", "model/tb_model.sv", "model/apb_master.svh",
    "model/superpose.py", "benches/model.py", "model/corners/*.txt",
]

LINE = re.compile(r"^#.*\bdigest sha256:([0-9a-f]{64})\b", re.M)
NETLIST_LINE = re.compile(r"^# netlist sha256:([0-9a-f]{64})\b", re.M)


class DigestError(RuntimeError):
    pass


def files(patterns, root=ROOT):
    root = Path(root)
    found = set()
    for pattern in patterns:
        matches = [path for path in root.glob(pattern) if path.is_file()]
        if not matches:
            raise DigestError(f"no file matches {pattern} under {root}")
        found.update(matches)
    return sorted(found, key=lambda path: path.relative_to(root).as_posix())


def digest(patterns, root=ROOT):
    """sha256 over each file's path from the root and its bytes, in path order."""
    root = Path(root)
    total = hashlib.sha256()
    for path in files(patterns, root):
        name = path.relative_to(root).as_posix().encode()
        body = path.read_bytes()
        total.update(len(name).to_bytes(4, "big") + name)
        total.update(len(body).to_bytes(8, "big") + body)
    return total.hexdigest()


def stamp(patterns, root=ROOT):
    """Comment line for the head of a generated file."""
    return f"# digest sha256:{digest(patterns, root)} of the files that its model runs read (model/digest.py)"


def recorded(text):
    """The digest that a generated file records."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise DigestError(f"expected one digest line, found {len(found)}")
    return found[0]


def netlist(text):
    """sha256 of a cell netlist without its comment lines, one of which names the bench."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def netlist_stamp(text):
    return f"# netlist sha256:{netlist(text)} of the cells it simulated"


def recorded_netlist(text):
    """The netlist digest that a parameter file records."""
    found = NETLIST_LINE.findall(text)
    if len(found) != 1:
        raise DigestError(f"expected one netlist line, found {len(found)}")
    return found[0]


def main(argv=None):
    names = argv if argv is not None else sys.argv[1:]
    sets = {"extraction": EXTRACTION, "training": TRAINING}
    if len(names) != 1 or names[0] not in sets:
        print("usage: digest.py extraction|training", file=sys.stderr)
        return 2
    print(digest(sets[names[0]]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
