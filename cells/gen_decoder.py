#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_decoder.py    writes the hakpuf_decoder netlist
# ---------------------------------------------------------------------------

import os
import sys

WORDS = 16
ADDRESS_BITS = 4

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "hakpuf_decoder.spice")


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
        f"{name:<8} {drain:<6} {gate:<6} {source:<6} {body:<4} {MODELS[kind]} "
        f"W={width:<4g} L={length:<4g} nf=1 ad={area:<6.4g} as={area:<6.4g} "
        f"pd={perimeter:<5.4g} ps={perimeter:<5.4g}"
    )
    if note:
        line = line.rstrip() + f"  $ {note}"
    return line.rstrip()


def ports():
    words = ["VDD", "VSS"] + [f"A{bit}" for bit in range(ADDRESS_BITS)] + ["WLEN"]
    words += [f"WL{row}" for row in range(WORDS)]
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
# Address buffers
# ---------------------------------------------------------------------------

def address_buffers():
    out = section("Address buffers")
    out += [
        "* A is launched half a nanosecond after the rising edge, while WLEN is",
        "* still high. The long-channel pair holds the old address until WLEN has",
        "* fallen, so that no other word line pulses at the edge. It tracks the",
        "* phase chain of the readout over corners.",
        "",
    ]
    for bit in range(ADDRESS_BITS):
        first = bit == 0
        out.append(f"* A{bit}" if first else f"* A{bit}, sized as A0")
        out += [
            mos(f"XMPI{bit}", f"AN{bit}", f"A{bit}", "VDD", "VDD", "p", 0.84, 0.15,
                only_first(first, "small load on the sequencer")),
            mos(f"XMNI{bit}", f"AN{bit}", f"A{bit}", "VSS", "VSS", "n", 0.42, 0.15,
                only_first(first, "minimum")),
            mos(f"XMPH{bit}", f"AH{bit}", f"AN{bit}", "VDD", "VDD", "p", 0.42, 1.0,
                only_first(first, "hold delay, 1.3 ns with the pair at tt")),
            mos(f"XMNH{bit}", f"AH{bit}", f"AN{bit}", "VSS", "VSS", "n", 0.42, 1.0),
            mos(f"XMPG{bit}", f"AB{bit}", f"AH{bit}", "VDD", "VDD", "p", 0.84, 1.0,
                only_first(first, "hold delay, wider for two loads")),
            mos(f"XMNG{bit}", f"AB{bit}", f"AH{bit}", "VSS", "VSS", "n", 0.42, 1.0),
            mos(f"XMPT{bit}", f"AT{bit}", f"AB{bit}", "VDD", "VDD", "p", 0.84, 0.15,
                only_first(first, "two NAND2 inputs")),
            mos(f"XMNT{bit}", f"AT{bit}", f"AB{bit}", "VSS", "VSS", "n", 0.42, 0.15,
                only_first(first, "minimum")),
            "",
        ]
    return out


# ---------------------------------------------------------------------------
# Predecoders
# ---------------------------------------------------------------------------

def predecoders():
    out = section("Predecoders")
    out.append("* P0 to P3 decode A1 A0, Q0 to Q3 decode A3 A2.")
    for group, low_bit, high_bit in (("P", 0, 1), ("Q", 2, 3)):
        for k in range(4):
            low = f"AT{low_bit}" if k & 1 else f"AB{low_bit}"
            high = f"AT{high_bit}" if (k >> 1) & 1 else f"AB{high_bit}"
            nand = f"{group}B{k}"
            middle = f"{group}M{k}"
            first = group == "P" and k == 0
            out.append(f"* {group}{k}" if first else f"* {group}{k}, sized as P0")
            out += [
                mos(f"XM{group}{k}A", nand, low, "VDD", "VDD", "p", 0.84, 0.15,
                    only_first(first, "NAND2 pull-up")),
                mos(f"XM{group}{k}B", nand, high, "VDD", "VDD", "p", 0.84, 0.15),
                mos(f"XM{group}{k}C", nand, low, middle, "VSS", "n", 0.84, 0.15,
                    only_first(first, "two in series, balanced edges")),
                mos(f"XM{group}{k}D", middle, high, "VSS", "VSS", "n", 0.84, 0.15),
                mos(f"XM{group}{k}E", f"{group}{k}", nand, "VDD", "VDD", "p", 1.68, 0.15,
                    only_first(first, "four NAND3 inputs and wire")),
                mos(f"XM{group}{k}F", f"{group}{k}", nand, "VSS", "VSS", "n", 0.84, 0.15),
                "",
            ]
    return out


# ---------------------------------------------------------------------------
# Word-line gates and drivers
# ---------------------------------------------------------------------------

def word_lines():
    out = section("Word-line gates and drivers")
    out += [
        "* A word line carries 16 MR2 gates (about 16 fF) and the core's 12.5 fF of",
        "* wire. WLEN is the input nearest the output, since it arrives last.",
        "",
    ]
    for row in range(WORDS):
        low = f"P{row & 3}"
        high = f"Q{row >> 2}"
        nand = f"WB{row}"
        upper = f"WM{row}"
        lower = f"WN{row}"
        first = row == 0
        out.append(f"* WL{row}" if first else f"* WL{row}, sized as WL0")
        out += [
            mos(f"XMG{row}A", nand, "WLEN", "VDD", "VDD", "p", 0.63, 0.15,
                only_first(first, "NAND3 pull-up, one of three")),
            mos(f"XMG{row}B", nand, low, "VDD", "VDD", "p", 0.63, 0.15),
            mos(f"XMG{row}C", nand, high, "VDD", "VDD", "p", 0.63, 0.15),
            mos(f"XMG{row}D", nand, "WLEN", upper, "VSS", "n", 1.26, 0.15,
                only_first(first, "NAND3 pull-down, three in series")),
            mos(f"XMG{row}E", upper, low, lower, "VSS", "n", 1.26, 0.15),
            mos(f"XMG{row}F", lower, high, "VSS", "VSS", "n", 1.26, 0.15),
            mos(f"XMW{row}P", f"WL{row}", nand, "VDD", "VDD", "p", 2.0, 0.15,
                only_first(first, "30 fF word line in about 0.2 ns")),
            mos(f"XMW{row}N", f"WL{row}", nand, "VSS", "VSS", "n", 1.0, 0.15,
                only_first(first, "fall only has to beat precharge")),
            "",
        ]
    return out


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist():
    out = [
        rule(),
        "* hakpuf_decoder.spice    static 4-to-16 word-line decoder",
        "* generated by cells/gen_decoder.py, do not edit by hand",
        rule(),
        "",
    ]
    out += wrap(".subckt hakpuf_decoder", ports())
    out.append("")
    out += address_buffers()
    out += predecoders()
    out += word_lines()
    out += [".ends hakpuf_decoder", ""]
    return "\n".join(out)


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: gen_decoder.py [OUTPUT]\n")
        return 2
    target = argv[1] if len(argv) > 1 else OUTPUT
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(netlist())
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
