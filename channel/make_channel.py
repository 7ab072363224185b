#!/usr/bin/env python3
# ==============================================================================
# make_channel.py  writes the backplane and connector model
# ==============================================================================
"""Generate channel/backplane.sp from the design values below.

Loss branches sit only after every third 6 ps section to save elements. Their
18 ps spacing puts the Bragg ripple of the lumps near 28 GHz, above the band
that matters. Spacing them 24 ps apart gave an 8 dB ripple near 20 GHz.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "backplane.sp"

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

Z0 = 50.0                    # Ohm, each side to ground
SECTION_DELAY = 6e-12        # s, LC section of the trace
SECTIONS = 168               # 1.0 ns of trace
SECTIONS_PER_LOSS = 3        # loss branches after every third section
DC_RESISTANCE = 2.5          # Ohm per side
DC_TAPS = 5                  # DC resistance split over this many resistors
TARGET_LOSS_DB = 15.75       # victim insertion loss at 5 GHz
SKIN_SHARE = 0.62            # part of the trace loss at 5 GHz from the skin effect
SKIN_CORNERS = (0.6e9, 3.5e9, 20e9)
DIELECTRIC_CORNERS = (4e9, 40e9)
FIT_BAND = (0.2e9, 20e9)
REFERENCE_FREQUENCY = 5e9    # line impedance and delay are exact here

STUB_IMPEDANCE = 45.0        # Ohm
STUB_SECTIONS = 3
STUB_NOTCH = 17e9            # Hz, quarter-wave notch of the open stub
STUB_DAMPING = 6.0           # Ohm, stub radiation and plane loss, sets the notch depth

CONNECTOR_IMPEDANCE = 50.0   # Ohm, victim pin with its aggressor neighbour quiet
CONNECTOR_SECTIONS = 4
CONNECTOR_DELAY = 20e-12     # s one way, so the NEXT pulse lasts 40 ps
COUPLING = 0.205             # Lm/L = Cm/(Cg + Cm) between neighbouring pins


# ------------------------------------------------------------------------------
# Loss fits
# ------------------------------------------------------------------------------

def nonnegative_fit(matrix, target):
    """Least squares with every weight >= 0, by dropping the worst negative."""
    active = list(range(matrix.shape[1]))
    while active:
        solution, *_ = np.linalg.lstsq(matrix[:, active], target, rcond=None)
        if (solution >= 0).all():
            weights = np.zeros(matrix.shape[1])
            weights[active] = solution
            return weights
        active.pop(int(np.argmin(solution)))
    raise ValueError("no nonnegative fit")


def fit_skin(loss_db_at_reference):
    """Resistances of the skin branches (whole trace, one side), corners fixed."""
    frequency = np.geomspace(*FIT_BAND, 200)
    corners = np.array(SKIN_CORNERS)
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    basis = 8.686 * ratio / (1 + ratio) / (2 * Z0)
    target = loss_db_at_reference * np.sqrt(frequency / REFERENCE_FREQUENCY)
    resistance = nonnegative_fit(basis, target)
    inductance = resistance / (2 * np.pi * corners)
    return resistance, inductance


def fit_dielectric(loss_db_at_reference):
    """Capacitances and resistances of the dielectric branches (whole trace)."""
    frequency = np.geomspace(*FIT_BAND, 200)
    omega = 2 * np.pi * frequency
    corners = np.array(DIELECTRIC_CORNERS)
    tau = 1 / (2 * np.pi * corners)
    basis = 8.686 * Z0 / 2 * (omega[:, None] ** 2 * tau) / (1 + (omega[:, None] * tau) ** 2)
    target = loss_db_at_reference * frequency / REFERENCE_FREQUENCY
    capacitance = nonnegative_fit(basis, target)
    return capacitance, tau / np.maximum(capacitance, 1e-30)


# ------------------------------------------------------------------------------
# Element lists
# ------------------------------------------------------------------------------

class Design:
    """Element values of one side of the trace, the stub and the connector."""

    def __init__(self, loss_scale):
        pieces = SECTIONS // SECTIONS_PER_LOSS
        trace_loss_db = loss_scale * TARGET_LOSS_DB
        self.skin_r, self.skin_l = fit_skin(SKIN_SHARE * trace_loss_db)
        self.dielectric_c, self.dielectric_r = fit_dielectric((1 - SKIN_SHARE) * trace_loss_db)
        self.pieces = pieces
        self.piece_skin = [(r / pieces, l / pieces) for r, l in zip(self.skin_r, self.skin_l) if r > 0]
        self.piece_dielectric = [(c / pieces, r * pieces)
                                 for c, r in zip(self.dielectric_c, self.dielectric_r) if c > 0]

        # The branches add internal inductance and dielectric capacitance, so
        # take their share at the reference frequency out of the ladder to keep
        # 50 Ohm and 8 ps per section there.
        omega = 2 * np.pi * REFERENCE_FREQUENCY
        added_l = sum(l / (1 + (omega * l / r) ** 2) for r, l in self.piece_skin)
        added_c = sum(c / (1 + (omega * r * c) ** 2) for c, r in self.piece_dielectric)
        self.section_l = Z0 * SECTION_DELAY - added_l / SECTIONS_PER_LOSS
        self.section_c = SECTION_DELAY / Z0 - added_c / SECTIONS_PER_LOSS
        if self.section_l <= 0 or self.section_c <= 0:
            raise ValueError("loss branches exceed the ladder's own L or C")

        # A lumped stub resonates below its quarter-wave frequency, so move
        # its delay until the series resonance falls on the notch frequency.
        stub_delay = 1 / (4 * STUB_NOTCH)
        for _ in range(4):
            self.stub_l = STUB_IMPEDANCE * stub_delay / STUB_SECTIONS
            self.stub_c = stub_delay / STUB_IMPEDANCE / STUB_SECTIONS
            stub_delay *= stub_resonance(self) / STUB_NOTCH

        # Homogeneous coupling (equal inductive and capacitive ratios) gives
        # backward crosstalk Kb = COUPLING / 2 and no forward crosstalk.
        delay = CONNECTOR_DELAY / CONNECTOR_SECTIONS
        self.connector_l = CONNECTOR_IMPEDANCE * delay
        total_c = delay / CONNECTOR_IMPEDANCE
        self.connector_cm = COUPLING * total_c
        self.connector_cg = total_c - self.connector_cm

    def trace_items(self):
        """Series and shunt items of one side, input to output, for the ABCD model."""
        items = []
        dc_every = self.pieces // DC_TAPS
        for section in range(1, SECTIONS + 1):
            items.append(("series_l", self.section_l))
            items.append(("shunt_c", self.section_c))
            if section % SECTIONS_PER_LOSS == 0:
                piece = section // SECTIONS_PER_LOSS
                items.append(("skin", self.piece_skin))
                items.append(("dielectric", self.piece_dielectric))
                if piece % dc_every == dc_every // 2:
                    items.append(("series_r", DC_RESISTANCE / DC_TAPS))
        return items


# ------------------------------------------------------------------------------
# ABCD prediction of the victim path (aggressor quiet, coupling ignored)
# ------------------------------------------------------------------------------

def series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * z, one]])


def shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * y], [y, one]])


def chain(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def stub_impedance(design, omega):
    """Input impedance of the open ladder, damping resistor left out."""
    s = 1j * omega
    admittance = s * design.stub_c
    for index in range(STUB_SECTIONS):
        impedance = s * design.stub_l + 1 / admittance
        admittance = 1 / impedance + (s * design.stub_c if index < STUB_SECTIONS - 1 else 0)
    return 1 / admittance


def stub_resonance(design):
    frequency = np.linspace(0.5, 2.0, 3001) * STUB_NOTCH
    reactance = stub_impedance(design, 2 * np.pi * frequency).imag
    crossing = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0][0]
    return frequency[crossing]


def stub_admittance(design, omega):
    return 1 / (STUB_DAMPING + stub_impedance(design, omega))


def victim_s21(design, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega
    total = np.array([[np.ones_like(s), 0 * s], [0 * s, np.ones_like(s)]])
    for kind, value in design.trace_items():
        if kind == "series_l":
            step = series(s * value)
        elif kind == "shunt_c":
            step = shunt(s * value)
        elif kind == "series_r":
            step = series(value + 0 * s)
        elif kind == "skin":
            step = series(sum(r * s * l / (r + s * l) for r, l in value))
        else:
            step = shunt(sum(s * c / (1 + s * r * c) for c, r in value))
        total = chain(total, step)
    total = chain(total, shunt(stub_admittance(design, omega)))
    for _ in range(CONNECTOR_SECTIONS):
        total = chain(total, series(s * design.connector_l))
        total = chain(total, shunt(s * (design.connector_cg + design.connector_cm)))
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def calibrated_design():
    """Scale the trace loss until the predicted S21 at 5 GHz hits the target."""
    scale = 1.0
    for _ in range(8):
        design = Design(scale)
        loss = -20 * np.log10(abs(victim_s21(design, [REFERENCE_FREQUENCY])[0]))
        if abs(loss - TARGET_LOSS_DB) < 0.005:
            break
        scale *= TARGET_LOSS_DB / loss
    return design, loss


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(number):
    return f"{number:.6g}"


def trace_netlist(design):
    lines = [".subckt trace in out"]
    node = "in"
    count = 0
    for index, (kind, item) in enumerate(design.trace_items(), start=1):
        if kind == "shunt_c":
            lines.append(f"c{index} {node} 0 {value(item)}")
            count += 1
            continue
        if kind == "dielectric":
            for branch, (c, r) in enumerate(item, start=1):
                lines.append(f"rd{index}_{branch} {node} d{index}_{branch} {value(r)}")
                lines.append(f"cd{index}_{branch} d{index}_{branch} 0 {value(c)}")
                count += 2
            continue
        following = f"n{index}"
        if kind == "series_l":
            lines.append(f"l{index} {node} {following} {value(item)}")
            count += 1
        elif kind == "series_r":
            lines.append(f"r{index} {node} {following} {value(item)}")
            count += 1
        else:
            inner = node
            for branch, (r, l) in enumerate(item, start=1):
                outer = following if branch == len(item) else f"s{index}_{branch}"
                lines.append(f"rs{index}_{branch} {inner} {outer} {value(r)}")
                lines.append(f"ls{index}_{branch} {inner} {outer} {value(l)}")
                inner = outer
                count += 2
        node = following
    last = re.compile(rf" {node}\b")
    lines = [last.sub(" out", line) for line in lines]
    lines.append(".ends trace")
    return lines, count


def stub_netlist(design):
    lines = [".subckt via_stub tap", f"rdamp tap s0 {value(STUB_DAMPING)}"]
    count = 1
    for index in range(1, STUB_SECTIONS + 1):
        lines.append(f"l{index} s{index - 1} s{index} {value(design.stub_l)}")
        lines.append(f"c{index} s{index} 0 {value(design.stub_c)}")
        count += 2
    lines.append(".ends via_stub")
    return lines, count


def connector_netlist(design):
    lines = [".subckt connector inp inn outp outn aggp aggn aggoutp aggoutn"]
    count = 0
    ends = {"v": ("inp", "outp"), "w": ("inn", "outn"), "a": ("aggoutp", "aggp"), "b": ("aggoutn", "aggn")}
    for index in range(1, CONNECTOR_SECTIONS + 1):
        for line, (start, finish) in ends.items():
            left = start if index == 1 else f"{line}{index - 1}"
            right = finish if index == CONNECTOR_SECTIONS else f"{line}{index}"
            lines.append(f"l{line}{index} {left} {right} {value(design.connector_l)}")
            lines.append(f"c{line}{index} {right} 0 {value(design.connector_cg)}")
            count += 2
        lines.append(f"cm{index}p {'outp' if index == CONNECTOR_SECTIONS else f'v{index}'} "
                     f"{'aggp' if index == CONNECTOR_SECTIONS else f'a{index}'} {value(design.connector_cm)}")
        lines.append(f"cm{index}n {'outn' if index == CONNECTOR_SECTIONS else f'w{index}'} "
                     f"{'aggn' if index == CONNECTOR_SECTIONS else f'b{index}'} {value(design.connector_cm)}")
        lines.append(f"k{index}p lv{index} la{index} {value(COUPLING)}")
        lines.append(f"k{index}n lw{index} lb{index} {value(COUPLING)}")
        count += 4
    lines.append(".ends connector")
    return lines, count


def netlist(design, loss_db):
    trace, trace_count = trace_netlist(design)
    stub, stub_count = stub_netlist(design)
    connector, connector_count = connector_netlist(design)
    total = 2 * trace_count + 2 * stub_count + connector_count + 1
    skin = "  ".join(f"{value(r)} Ohm/{value(f / 1e9)} GHz" for r, f in zip(design.skin_r, SKIN_CORNERS))
    dielectric = "  ".join(f"{value(c * 1e12)} pF/{value(f / 1e9)} GHz"
                           for c, f in zip(design.dielectric_c, DIELECTRIC_CORNERS))
    rule = "* " + "=" * 78
    header = [
        "* backplane.sp  generated by channel/make_channel.py, never edit by hand",
        rule,
        "*",
        f"* Trace, one side       50 Ohm, {SECTIONS} sections of {value(SECTION_DELAY * 1e12)} ps",
        f"* Skin branches         {skin} (whole trace)",
        f"* Dielectric branches   {dielectric} (whole trace)",
        f"* DC resistance         {value(DC_RESISTANCE)} Ohm per side",
        f"* Via stub              {value(STUB_IMPEDANCE)} Ohm, notch near {value(STUB_NOTCH / 1e9)} GHz, "
        f"{value(STUB_DAMPING)} Ohm damping",
        f"* Connector             {value(CONNECTOR_DELAY * 1e12)} ps, coupling {value(COUPLING)} to the aggressor pin",
        f"* Predicted loss        {loss_db:.2f} dB at 5 GHz, 50 Ohm source to 100 Ohm load",
        f"* Elements              {total}",
        "*",
        "* The trace keeps the loss of a long legacy backplane but only 1 ns of",
        "* its delay, which keeps the element count and the lane run time down.",
        "* Node 0 is the reference of every line.",
        "",
    ]
    body = trace + [""] + stub + [""] + connector + [""]
    top = [
        "* victim trace and via",
        ".subckt backplane inp inn outp outn",
        "xtracep inp outp trace",
        "xtracen inn outn trace",
        "xstubp outp via_stub",
        "xstubn outn via_stub",
        ".ends backplane",
        "",
        "* whole channel, pad side",
        "* The aggressor leaves through the connector into its own matched trace,",
        "* which is its 100 Ohm differential load here.",
        ".subckt channel inp inn padp padn aggp aggn",
        "xback inp inn viap vian backplane",
        "xconn viap vian padp padn aggp aggn aggoutp aggoutn connector",
        "raggload aggoutp aggoutn 100",
        ".ends channel",
    ]
    return "\n".join(header + body + top) + "\n", total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="print the prediction, write nothing")
    args = parser.parse_args(argv)

    design, loss = calibrated_design()
    text, count = netlist(design, loss)
    frequency = np.array([1e9, 2.5e9, 5e9, 10e9, 15e9, 20e9])
    predicted = -20 * np.log10(np.abs(victim_s21(design, frequency)))
    for f, l in zip(frequency, predicted):
        print(f"{f / 1e9:5.1f} GHz  {l:6.2f} dB")
    print(f"elements {count}")
    if not args.check:
        OUTPUT.write_text(text)
        print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
