#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_keeper.py    writes the half-keeper bench deck
# ---------------------------------------------------------------------------

import os
import sys

ROWS = 16
COLUMNS = 16
CELL_COLUMNS = 2

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "keeper.sp")


def rule():
    return "* " + "-" * 75


def section(title):
    return [rule(), f"* {title}", rule(), ""]


# ---------------------------------------------------------------------------
# Stimulus and blocks
# ---------------------------------------------------------------------------

def supplies():
    return section("Supplies") + [
        "VDEC     vdddec  0       {vdd}",
        "VREAD    vddread 0       {vdd}",
        "VARRAY   vpuf    0       {vdd}",
        "VWELL    vnw     0       {vdd}",
        "",
    ]


def sequencer():
    out = section("Sequencer side")
    out += [
        "* One rising edge at 10 ns launches word 0 and REN, then the clock falls at",
        "* 20 ns and stays low for 10 us, so word line 0 stays up.",
        "VCLK     clks    0       PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)",
        "RCLK     clks    clk     {rsource}",
    ]
    for address in range(4):
        out.append(f"RA{address}      a{address}      0       {{rsource}}")
    out += [
        "VREN     rens    0       PWL(0 0 10.45n 0 10.55n {vdd})",
        "RREN     rens    ren     {rsource}",
        "",
    ]
    return out


def blocks():
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    bitlines = " ".join(f"rbl{col}" for col in range(COLUMNS))
    outputs = " ".join(f"dout{col}" for col in range(COLUMNS))
    out = section("Decoder and readout")
    out += [
        f"xdec  vdddec  0 a0 a1 a2 a3 wlen {word_lines} hakpuf_decoder",
        f"xread vddread 0 clk ren {bitlines} wlen {outputs} hakpuf_readout",
        "",
        "* Sequencer flip-flop input and wire, estimate",
    ]
    for col in range(COLUMNS):
        out.append(f"CD{col:<6} dout{col:<3} 0       10f")
    out.append("")
    return out


def array():
    out = section("Array columns")
    out += [
        "* Column 0 holds the leakage case: cell 0 reads 0 and the 15 unselected",
        "* cells hold Q high. Column 1 holds the pull-down case: cell 0 reads 1",
        "* alone against the half-keeper.",
        "",
    ]
    for col in range(CELL_COLUMNS):
        out.append(f"* column {col}")
        for row in range(ROWS):
            cell = f"xr{row}c{col}"
            out.append(f"{cell:<9} rbl{col:<4} wl{row:<4} 0 vpuf vnw 0 hakpuf_cell")
        out.append("")

    out.append("* Word-line and bitline wire in the core, estimate")
    for row in range(ROWS):
        out.append(f"CWWL{row:<4} wl{row:<4} 0       12.5f")
    for col in range(COLUMNS):
        out.append(f"CWRBL{col:<3} rbl{col:<3} 0       8.6f")
    out.append("")

    out.append("* Cell states")
    states = []
    for row in range(ROWS):
        q = 0 if row == 0 else 1.5
        states.append(f"v(xr{row}c0.q)={q:g} v(xr{row}c0.qb)={1.5 - q:g}")
    for row in range(ROWS):
        q = 1.5 if row == 0 else 0
        states.append(f"v(xr{row}c1.q)={q:g} v(xr{row}c1.qb)={1.5 - q:g}")
    for k in range(0, len(states), 2):
        out.append(".ic " + " ".join(states[k:k + 2]))
    out.append("")
    return out


# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

def analysis():
    out = section("Analysis")
    out += [
        ".option klu",
        ".tran 5n 10.02u",
        "",
        ".control",
        "save v(vddread) v(wlen) v(rbl0) v(rbl1) v(xread.so0) v(xread.so1) v(dout0) v(dout1)",
        "save v(xr0c0.q) v(xr0c0.qb) v(xr1c0.q) v(xr1c0.qb) v(xr0c1.q) v(xr0c1.qb)",
        "run",
        "meas tran supply find v(vddread) at=1n",
        "let half = supply / 2",
        "let twr = -1",
        "meas tran twr when v(wlen)=$&half rise=1 from=20n to=30n",
        "let t10 = twr + 10n",
        "",
        "* Column 0 hold",
        "meas tran rbl_start find v(rbl0) at=$&twr",
        "meas tran rbl_low_10ns min v(rbl0) from=$&twr to=$&t10",
        "meas tran rbl_low min v(rbl0) from=$&twr to=10.02u",
        "meas tran rbl_end find v(rbl0) at=10.02u",
        "meas tran sense_high max v(xread.so0) from=$&twr to=10.02u",
        "meas tran dout_high max v(dout0) from=$&twr to=10.02u",
        "let droop_10ns = (supply - rbl_low_10ns) * 1e3",
        "let droop = (supply - rbl_low) * 1e3",
        "let droop_end = (supply - rbl_end) * 1e3",
        "let false_ones = (sense_high gt half) + (dout_high gt half)",
        "",
        "* Column 1 pull-down",
        "let tso = -1",
        "meas tran tso when v(xread.so1)=$&half rise=1 from=$&twr to=10.02u",
        "meas tran dout_one find v(dout1) at=10.02u",
        "let pull = (tso - twr) * 1e9",
        "if tso < 0",
        "  let pull = 1e4",
        "end",
        "let missed_ones = dout_one lt half",
        "",
        "* Cell states at the end",
        "let diff0 = v(xr0c0.qb) - v(xr0c0.q)",
        "let diff1 = v(xr1c0.q) - v(xr1c0.qb)",
        "let diff2 = v(xr0c1.q) - v(xr0c1.qb)",
        "meas tran hold0 find diff0 at=10.02u",
        "meas tran hold1 find diff1 at=10.02u",
        "meas tran hold2 find diff2 at=10.02u",
        "let lost_states = (hold0 lt half) + (hold1 lt half) + (hold2 lt half)",
        "",
        "echo droop_10ns_mv = $&droop_10ns",
        "echo droop_mv = $&droop",
        "echo droop_end_mv = $&droop_end",
        "echo false_ones = $&false_ones",
        "echo pull_ns = $&pull",
        "echo missed_ones = $&missed_ones",
        "echo lost_states = $&lost_states",
        "rusage time",
        ".endc",
        "",
        ".end",
        "",
    ]
    return out


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck():
    out = [
        "keeper: bitline hold against 15 leaking cells with the clock stopped low",
        rule(),
        "* keeper.sp    half-keeper hold and pull-down with the clock stopped",
        "* generated by benches/gen_keeper.py, do not edit by hand",
        rule(),
        "",
        ".param rsource = 500",
        "",
    ]
    out += supplies()
    out += sequencer()
    out += blocks()
    out += array()
    out += analysis()
    return "\n".join(out)


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: gen_keeper.py [OUTPUT]\n")
        return 2
    target = argv[1] if len(argv) > 1 else OUTPUT
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(deck())
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
