#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_readout.py    writes the hakpuf_readout netlist
# ---------------------------------------------------------------------------

import os
import sys

COLUMNS = 16

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "hakpuf_readout.spice")


def rule():
    return "* " + "-" * 75


def section(title):
    return [rule(), f"* {title}", rule(), ""]


def only_first(first, note):
    return note if first else ""


def mos(name, drain, gate, source, body, kind, width, length, note=""):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (
        f"{name:<8} {drain:<7} {gate:<7} {source:<7} {body:<4} {MODELS[kind]} "
        f"W={width:<4g} L={length:<4g} nf=1 ad={area:<6.4g} as={area:<6.4g} "
        f"pd={perimeter:<5.4g} ps={perimeter:<5.4g}"
    )
    if note:
        line = line.rstrip() + f"  $ {note}"
    return line.rstrip()


def inverter(name, output, gate, p_width, n_width, length=0.15, p_note="", n_note=""):
    return [
        mos(f"XMP{name}", output, gate, "VDD", "VDD", "p", p_width, length, p_note),
        mos(f"XMN{name}", output, gate, "VSS", "VSS", "n", n_width, length, n_note),
    ]


def ports():
    words = ["VDD", "VSS", "CLK", "REN"]
    words += [f"RBL{col}" for col in range(COLUMNS)]
    words += ["WLEN"]
    words += [f"DOUT{col}" for col in range(COLUMNS)]
    return words


def wrap(head, words, width=78):
    lines = []
    line = head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Phase generator
# ---------------------------------------------------------------------------

def phase_generator():
    out = section("Phase generator")

    out.append("* Input buffers")
    out += inverter("CK1", "CLKB", "CLK", 0.84, 0.42, p_note="small load on the clock tree",
                    n_note="half the pull-up, balanced edges")
    out += inverter("CK2", "CLKI", "CLKB", 1.68, 0.84, p_note="LE and PCHB gates and the chain")
    out += inverter("RN1", "RENB", "REN", 0.84, 0.42, p_note="small load on REN")
    out.append("")

    out += [
        "* Clock delay chain",
        "* Each half sets one phase gap. Long channels keep the gap above 0.3 ns at",
        "* ff without a long string of stages.",
    ]
    previous = "CLKI"
    stages = ["D1A", "D1B", "D1C", "CLKD1", "D2A", "D2B", "D2C", "CLKD2"]
    for k, stage in enumerate(stages):
        out += inverter(f"D{k}", stage, previous, 0.84, 0.42, length=0.5,
                        p_note=only_first(k == 0, "four stages give 0.46 ns at ff"),
                        n_note=only_first(k == 0, "minimum width"))
        previous = stage
    out.append("")

    out += [
        "* REN hold delay",
        "* REN falls half a nanosecond after the last rising edge, before CLKD2 has",
        "* turned precharge on. RENB would then start precharge under a raised word",
        "* line, so the precharge path sees REN only after this delay.",
    ]
    previous = "RENB"
    for k, stage in enumerate(["RD1", "RD2", "RD3", "RENBD"]):
        out += inverter(f"RD{k}", stage, previous, 0.42, 0.42, length=1.0,
                        p_note=only_first(k == 0, "L=1, the chain outlasts CLKD2"))
        previous = stage
    out.append("")

    out += [
        "* LE, CLK low and REN, closes first",
        mos("XMLA", "LEM", "CLKI", "VDD", "VDD", "p", 1.68, 0.15, "NOR pull-up, two in series"),
        mos("XMLB", "LEN", "RENB", "LEM", "VDD", "p", 1.68, 0.15),
        mos("XMLC", "LEN", "CLKI", "VSS", "VSS", "n", 0.42, 0.15, "NOR pull-down, fast fall"),
        mos("XMLD", "LEN", "RENB", "VSS", "VSS", "n", 0.42, 0.15),
    ]
    out += inverter("L1", "LEB", "LEN", 1.68, 0.84, p_note="16 latch gates and LE driver")
    out += inverter("L2", "LE", "LEB", 3.36, 1.68, p_note="32 latch gates and 20 fF wire")
    out.append("")

    out += [
        "* PCHB, not (CLK and CLKD2) and REN, falls last and rises first",
        mos("XMAA", "PCHN", "CLKI", "PAM", "VDD", "p", 1.26, 0.15, "AOI21 pull-up, two deep"),
        mos("XMAB", "PCHN", "CLKD2", "PAM", "VDD", "p", 1.26, 0.15),
        mos("XMAC", "PAM", "RENBD", "VDD", "VDD", "p", 1.26, 0.15),
        mos("XMAD", "PCHN", "CLKI", "PAN", "VSS", "n", 0.84, 0.15, "AOI21 pull-down, two in series"),
        mos("XMAE", "PAN", "CLKD2", "VSS", "VSS", "n", 0.84, 0.15),
        mos("XMAF", "PCHN", "RENBD", "VSS", "VSS", "n", 0.42, 0.15, "single device, minimum"),
    ]
    out += inverter("P1", "PCHI", "PCHN", 1.68, 0.84, p_note="stage ratio about 3")
    out += inverter("P2", "PCHB", "PCHI", 4.0, 2.0, p_note="16 precharge gates and 20 fF wire")
    out.append("")

    out += [
        "* WLEN, PCHB high and CLKD1 low",
        "* WLEN senses PCHB itself, so a word line never rises into precharge.",
    ]
    out += inverter("W0", "PCHS", "PCHB", 0.84, 0.42, p_note="one NOR input")
    out += [
        mos("XMWA", "WLM", "CLKD1", "VDD", "VDD", "p", 1.68, 0.15, "NOR pull-up, two in series"),
        mos("XMWB", "WLN", "PCHS", "WLM", "VDD", "p", 1.68, 0.15),
        mos("XMWC", "WLN", "CLKD1", "VSS", "VSS", "n", 0.42, 0.15, "NOR pull-down, fast fall"),
        mos("XMWD", "WLN", "PCHS", "VSS", "VSS", "n", 0.42, 0.15),
    ]
    out += inverter("W1", "WLI", "WLN", 1.68, 0.84, p_note="stage ratio about 3")
    out += inverter("W2", "WLEN", "WLI", 4.0, 2.0, p_note="16 NAND3 gates and 20 fF wire")
    out.append("")

    out += [
        "* Phase wires across 16 columns, estimate",
        "CPCHB    PCHB    VSS  20f",
        "CLE      LE      VSS  20f",
        "CLEB     LEB     VSS  20f",
        "CWLEN    WLEN    VSS  20f",
        "",
    ]
    return out


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

def columns():
    out = section("Columns")
    out += [
        "* The sense inverter trips at about 0.56 VDD at tt (0.47 at ss, 0.65 at ff).",
        "* A plain inverter of pfet_01v8 cannot reach 0.7 VDD, since its pull-up is",
        "* near threshold there, and the read needs no more than this.",
        "",
    ]
    for col in range(COLUMNS):
        first = col == 0
        bitline = f"RBL{col}"
        sense = f"SO{col}"
        latch = f"LD{col}"
        latch_bar = f"LB{col}"
        out.append(f"* column {col}" if first else f"* column {col}, sized as column 0")
        out += [
            mos(f"XMPC{col}", bitline, "PCHB", "VDD", "VDD", "p", 0.84, 0.15,
                only_first(first, "25 fF bitline, ample margin at ss")),
            mos(f"XMPK{col}", bitline, sense, "VDD", "VDD", "p", 0.42, 1.0,
                only_first(first, "half-keeper, weak against one read stack")),
            mos(f"XMPS{col}", sense, bitline, "VDD", "VDD", "p", 2.0, 0.15,
                only_first(first, "wide pull-up raises the trip point")),
            mos(f"XMNS{col}", sense, bitline, "VSS", "VSS", "n", 0.42, 1.0,
                only_first(first, "long pull-down raises the trip point")),
            mos(f"XMTN{col}", latch, "LE", sense, "VSS", "n", 0.42, 0.15,
                only_first(first, "latch pass gate, minimum")),
            mos(f"XMTP{col}", latch, "LEB", sense, "VDD", "p", 0.42, 0.15),
            mos(f"XMLP{col}", latch_bar, latch, "VDD", "VDD", "p", 0.84, 0.15,
                only_first(first, "latch inverter, drives the output stage")),
            mos(f"XMLN{col}", latch_bar, latch, "VSS", "VSS", "n", 0.42, 0.15),
            mos(f"XMFP{col}", f"FP{col}", latch_bar, "VDD", "VDD", "p", 0.42, 0.15,
                only_first(first, "clocked feedback, off while open")),
            mos(f"XMFQ{col}", latch, "LE", f"FP{col}", "VDD", "p", 0.42, 0.15),
            mos(f"XMFR{col}", latch, "LEB", f"FN{col}", "VSS", "n", 0.42, 0.15),
            mos(f"XMFN{col}", f"FN{col}", latch_bar, "VSS", "VSS", "n", 0.42, 0.15),
            mos(f"XMOP{col}", f"DOUT{col}", latch_bar, "VDD", "VDD", "p", 1.68, 0.15,
                only_first(first, "10 fF flip-flop input and wire")),
            mos(f"XMON{col}", f"DOUT{col}", latch_bar, "VSS", "VSS", "n", 0.84, 0.15),
            "",
        ]
    return out


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist():
    out = [
        rule(),
        "* hakpuf_readout.spice    read phases, bitline sense and output latches",
        "* generated by cells/gen_readout.py, do not edit by hand",
        rule(),
        "",
    ]
    out += wrap(".subckt hakpuf_readout", ports())
    out.append("")
    out += phase_generator()
    out += columns()
    out += [".ends hakpuf_readout", ""]
    return "\n".join(out)


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: gen_readout.py [OUTPUT]\n")
        return 2
    target = argv[1] if len(argv) > 1 else OUTPUT
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(netlist())
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
