#!/usr/bin/env python3
# ==============================================================================
# make_cmos_demux.py  writes the behavioural CMOS 1:4 stand-in
# ==============================================================================
"""Write cmos_demux.sp: the behavioural 1:4 with the transistor cell's ports.

Eight bits arrive on each rising edge of ck. They shift through four groups,
and on each rising edge of clk312 the groups are copied to word[31:0] in
arrival order (word0 first). clk312 rises on a falling edge of ck, half a
cycle away from the shift.
"""

from pathlib import Path

LEVEL = "0.5*(1+tanh((v({0})-0.5*v(vdd))/0.05))"


def dff(name, d, clk, q):
    master = f"{name}m"
    return [
        f"b{master} gnd {master} i={{500u*(0.5*(1-tanh((v({clk})-0.5*v(vdd))/0.05))*(v({d})-v({master}))"
        f"+0.5*(1+tanh((v({clk})-0.5*v(vdd))/0.05))*(v(vdd)*{LEVEL.format(master)}-v({master})))}}",
        f"c{master} {master} gnd 5f",
        f"b{name} gnd {q} i={{500u*(0.5*(1+tanh((v({clk})-0.5*v(vdd))/0.05))*(v({master})-v({q}))"
        f"+0.5*(1-tanh((v({clk})-0.5*v(vdd))/0.05))*(v(vdd)*{LEVEL.format(q)}-v({q})))}}",
        f"c{name} {q} gnd 5f",
    ]


def main():
    data = [f"d{k}" for k in range(7, -1, -1)]
    words = [f"word{k}" for k in range(31, -1, -1)]
    mons = [f"mon{k}" for k in range(3, -1, -1)]
    ports = data + ["m", "ck"] + words + mons + ["clk312", "vdd", "gnd"]
    lines = [
        "* ==============================================================================",
        "* cmos_demux.sp  behavioural CMOS 1:4, written by make_cmos_demux.py",
        "* ==============================================================================",
        "* Generated file: edit make_cmos_demux.py and run it again.",
        "",
        ".subckt cmos_demux " + " ".join(ports[:12]),
    ]
    rest = ports[12:]
    for start in range(0, len(rest), 12):
        lines.append("+ " + " ".join(rest[start:start + 12]))
    lines += ["", "* divide by four on falling edges",
              f"bckb gnd ckb i={{500u*(v(vdd)*(1-{LEVEL.format('ck')})-v(ckb))}}", "cckb ckb gnd 5f",
              f"bt1b gnd t1b i={{500u*(v(vdd)*(1-{LEVEL.format('t1')})-v(t1b))}}", "ct1b t1b gnd 5f",
              f"bt2b gnd t2b i={{500u*(v(vdd)*(1-{LEVEL.format('clk312')})-v(t2b))}}", "ct2b t2b gnd 5f"]
    lines += dff("xt1", "t1b", "ckb", "t1")
    lines += dff("xt2", "t2b", "t1", "clk312")
    lines += ["", "* four groups of eight data bits and one monitor bit"]
    for group in range(4):
        for bit in range(8):
            source = f"d{bit}" if group == 0 else f"s{group - 1}_{bit}"
            lines += dff(f"xs{group}_{bit}", source, "ck", f"s{group}_{bit}")
        source = "m" if group == 0 else f"sm{group - 1}"
        lines += dff(f"xsm{group}", source, "ck", f"sm{group}")
    lines += ["", "* output registers, oldest group in word[7:0]"]
    for group in range(4):
        for bit in range(8):
            lines += dff(f"xw{8 * group + bit}", f"s{3 - group}_{bit}", "clk312", f"word{8 * group + bit}")
        lines += dff(f"xm{group}", f"sm{3 - group}", "clk312", f"mon{group}")
    lines += ["", ".ends cmos_demux", ""]
    Path(__file__).with_name("cmos_demux.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
