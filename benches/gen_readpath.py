#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_readpath.py    writes the read path bench deck
# ---------------------------------------------------------------------------

import os
import sys

ROWS = 16
COLUMNS = 16

# Column 0 reads a mixed word pattern, column 1 alternates, the rest are tied stacks.
CELL_COLUMNS = [0, 1]
PATTERN = [0xB4E1, 0x5555, 0x3C96, 0xD20F, 0x6A39, 0x91C7, 0x0FF0, 0xE58A,
           0x4B1D, 0xA6D2, 0x7308, 0xC9E4, 0x1F6B, 0x8D35, 0x56AC, 0x2E97]

PFET_CURRENT = "msky130_fd_pr__pfet_01v8[id]"
BITLINE_PULL_UPS = ("xmpc", "xmpk", "xmps")

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "readpath.sp")


def rule():
    return "* " + "-" * 75


def section(title):
    return [rule(), f"* {title}", rule(), ""]


def bit(row, col):
    return (PATTERN[col] >> row) & 1


def column_bits(col):
    return " ".join(str(bit(row, col)) for row in range(ROWS))


def nfet(name, drain, gate, source, width=0.42, length=0.15):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (
        f"{name:<10} {drain:<7} {gate:<7} {source:<7} vss  sky130_fd_pr__nfet_01v8 "
        f"W={width:g} L={length:g} nf=1 ad={area:.4g} as={area:.4g} "
        f"pd={perimeter:.4g} ps={perimeter:.4g}"
    )


def pwl(levels):
    """Source levels per cycle, switched 0.45 ns after each rising edge."""
    points = ["0 0"]
    last = 0
    for cycle, level in enumerate(levels):
        if level == last:
            continue
        time = 10 + 20 * cycle + 0.45
        before = "{vdd}" if last else "0"
        after = "{vdd}" if level else "0"
        points.append(f"{time:g}n {before}")
        points.append(f"{time + 0.1:g}n {after}")
        last = level
    return "PWL(" + " ".join(points) + ")"


# ---------------------------------------------------------------------------
# Supplies and sequencer
# ---------------------------------------------------------------------------

def supplies():
    out = section("Supplies")
    out += [
        "* The decoder, the readout and the array get their own sources so that",
        "* their energies read apart.",
        "VSS      vss     0       0",
        "VDEC     vdddec  vss     {vdd}",
        "VREAD    vddread vss     {vdd}",
        "VARRAY   vpuf    vss     {vdd}",
        "VWELL    vnw     vss     {vdd}",
        "",
    ]
    return out


def sequencer():
    out = section("Sequencer side")
    out += [
        "* Rising edges at 10 ns + n * 20 ns. A and REN are launched 0.5 ns after",
        "* each edge, word n in cycle n, and REN falls with the edge after word 15.",
        "VCLK     clks    vss     PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)",
        "RCLK     clks    clk     {rsource}",
    ]
    for address in range(4):
        levels = [(word >> address) & 1 for word in range(ROWS)] + [0]
        out.append(f"VA{address}      as{address}     vss     {pwl(levels)}")
        out.append(f"RA{address}      as{address}     a{address}      {{rsource}}")
    out.append(f"VREN     rens    vss     {pwl([1] * ROWS + [0])}")
    out.append("RREN     rens    ren     {rsource}")
    out.append("")
    return out


# ---------------------------------------------------------------------------
# Decoder, readout and array
# ---------------------------------------------------------------------------

def blocks():
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    bitlines = " ".join(f"rbl{col}" for col in range(COLUMNS))
    outputs = " ".join(f"dout{col}" for col in range(COLUMNS))
    out = section("Decoder and readout")
    out += [
        f"xdec  vdddec  vss a0 a1 a2 a3 wlen {word_lines} hakpuf_decoder",
        f"xread vddread vss clk ren {bitlines} wlen {outputs} hakpuf_readout",
        "",
        "* Sequencer flip-flop input and wire, estimate",
    ]
    for col in range(COLUMNS):
        out.append(f"CD{col:<6} dout{col:<3} vss     10f")
    out.append("")
    return out


def array():
    out = section("Array columns")
    out += [
        "* Columns 0 and 1 hold real cells on a steady rail, with DIS low. The other",
        "* columns are read stacks with MR1's gate tied to the pattern, so that every",
        "* word line and bitline carries its full load.",
        "",
    ]
    for col in range(COLUMNS):
        out.append(f"* column {col}")
        for row in range(ROWS):
            if col in CELL_COLUMNS:
                cell = f"xr{row}c{col}"
                out.append(f"{cell:<9} rbl{col:<4} wl{row:<4} vss vpuf vnw vss hakpuf_cell")
            else:
                gate = "vpuf" if bit(row, col) else "vss"
                stack = f"s{row}c{col}"
                out.append(nfet(f"XMA{row}c{col}", f"rbl{col}", f"wl{row}", stack))
                out.append(nfet(f"XMB{row}c{col}", stack, gate, "vss"))
        out.append("")

    out.append("* Word-line and bitline wire in the core, estimate")
    for row in range(ROWS):
        out.append(f"CWWL{row:<4} wl{row:<4} vss     12.5f")
    for col in range(COLUMNS):
        out.append(f"CWRBL{col:<3} rbl{col:<3} vss     8.6f")
    out.append("")

    out.append("* Cell states")
    states = []
    for col in CELL_COLUMNS:
        for row in range(ROWS):
            q, qb = (1.5, 0) if bit(row, col) else (0, 1.5)
            states.append(f"v(xr{row}c{col}.q)={q:g} v(xr{row}c{col}.qb)={qb:g}")
    for k in range(0, len(states), 2):
        out.append(".ic " + " ".join(states[k:k + 2]))
    out.append("")
    return out


# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

def saves():
    names = ["v(clk)", "v(wlen)", "v(xread.le)", "v(xread.pchb)", "v(rbl0)", "v(rbl1)",
             "i(vdec)", "i(vread)", "v(vddread)"]
    names += [f"v(dout{col})" for col in range(COLUMNS)]
    names += [f"v(wl{row})" for row in range(ROWS)]
    names += [f"@m.xread.{device}{col}.{PFET_CURRENT}"
              for col in range(COLUMNS) for device in BITLINE_PULL_UPS]
    names += [f"v(xr{row}c{col}.q) v(xr{row}c{col}.qb)"
              for col in CELL_COLUMNS for row in range(ROWS)]
    out = []
    line = "save"
    for name in names:
        if len(line) + len(name) > 78:
            out.append(line)
            line = "save"
        line += " " + name
    out.append(line)
    return out


def phase_checks():
    return [
        "* Phase order at every edge of the 16 reads",
        "let gap_le_wlen = 1",
        "let gap_wlen_pchb = 1",
        "let gap_pchb_wlen = 1",
        "let n = 1",
        "while n <= 16",
        "  let t0 = 10n + n * 20n - 2n",
        "  let t1 = t0 + 6n",
        "  let tle = -1",
        "  let twf = -1",
        "  let tpf = -1",
        "  meas tran tle when v(xread.le)=$&half fall=1 from=$&t0 to=$&t1",
        "  meas tran twf when v(wlen)=$&half fall=1 from=$&t0 to=$&t1",
        "  meas tran tpf when v(xread.pchb)=$&half fall=1 from=$&t0 to=$&t1",
        "  if (tle < 0) | (twf < 0) | (tpf < 0)",
        "    echo phase edge missing at rising edge $&n",
        "    let gap_le_wlen = -1",
        "  end",
        "  let gap_le_wlen = min(gap_le_wlen, twf - tle)",
        "  let gap_wlen_pchb = min(gap_wlen_pchb, tpf - twf)",
        "  let n = n + 1",
        "end",
        "let n = 0",
        "while n < 16",
        "  let t0 = 20n + n * 20n - 2n",
        "  let t1 = t0 + 6n",
        "  let tpr = -1",
        "  let twr = -1",
        "  meas tran tpr when v(xread.pchb)=$&half rise=1 from=$&t0 to=$&t1",
        "  meas tran twr when v(wlen)=$&half rise=1 from=$&t0 to=$&t1",
        "  if (tpr < 0) | (twr < 0)",
        "    echo phase edge missing at falling edge $&n",
        "    let gap_pchb_wlen = -1",
        "  end",
        "  let gap_pchb_wlen = min(gap_pchb_wlen, twr - tpr)",
        "  let n = n + 1",
        "end",
        "let phase_gap = min(gap_le_wlen, min(gap_wlen_pchb, gap_pchb_wlen))",
        "",
    ]


def swing_checks():
    out = [
        "* Bitline swing from WLEN to half VDD for every 1 read from the cells",
        "let swing = 0",
        "let reads = 0",
    ]
    for col in CELL_COLUMNS:
        out.append(f"compose ones{col} values {column_bits(col)}")
    out += [
        "let n = 0",
        "while n < 16",
        "  let t0 = 20n + n * 20n",
        "  let t1 = t0 + 10n",
        "  let twr = -1",
        "  meas tran twr when v(wlen)=$&half rise=1 from=$&t0 to=$&t1",
    ]
    for col in CELL_COLUMNS:
        out += [
            f"  if ones{col}[n] > 0.5",
            "    let tbl = -1",
            f"    meas tran tbl when v(rbl{col})=$&half fall=1 from=$&twr to=$&t1",
            "    if tbl < 0",
            "      let swing = 20n",
            "    else",
            "      let swing = max(swing, tbl - twr)",
            "    end",
            "    let reads = reads + 1",
            "  end",
        ]
    out += ["  let n = n + 1", "end", ""]
    return out


def glitch_and_energy():
    out = [
        "* Pulses on the next word line at each rising edge",
        "let glitch = 0",
        "let n = 1",
        "while n < 16",
        "  let t0 = 10n + n * 20n",
        "  let t1 = t0 + 4n",
        "  set row = \"$&n\"",
        "  meas tran wlmax max v(wl$row) from=$&t0 to=$&t1",
        "  let glitch = max(glitch, wlmax)",
        "  let n = n + 1",
        "end",
        "let glitch = glitch * 1e3",
        "",
        "* Energy over the 16 reads",
        "meas tran qdec integ i(vdec) from=10n to=330n",
        "meas tran qread integ i(vread) from=10n to=330n",
        "let energy_dec = -qdec * supply * 1e12",
        "let energy_read = -qread * supply * 1e12",
        "* Bitline share from the precharge, half-keeper and sense pull-up currents",
        "let qbit = 0",
    ]
    for col in range(COLUMNS):
        for device in BITLINE_PULL_UPS:
            out.append(f"meas tran qdev integ @m.xread.{device}{col}.{PFET_CURRENT} from=10n to=330n")
            out.append("let qbit = qbit + abs(qdev)")
    out += [
        "let energy_bit = qbit * supply * 1e12",
        "let energy_phase = energy_read - energy_bit",
        "let phase_gap = phase_gap * 1e9",
        "let gap_le_wlen = gap_le_wlen * 1e9",
        "let gap_wlen_pchb = gap_wlen_pchb * 1e9",
        "let gap_pchb_wlen = gap_pchb_wlen * 1e9",
        "let swing = swing * 1e9",
        "echo phase_gap_ns = $&phase_gap",
        "echo le_wlen_gap_ns = $&gap_le_wlen",
        "echo wlen_pchb_gap_ns = $&gap_wlen_pchb",
        "echo pchb_wlen_gap_ns = $&gap_pchb_wlen",
        "echo rbl_swing_ns = $&swing",
        "echo energy_decoder_pj = $&energy_dec",
        "echo energy_readout_pj = $&energy_read",
        "echo energy_bitline_pj = $&energy_bit",
        "echo energy_phase_pj = $&energy_phase",
        "echo wordline_glitch_mv = $&glitch",
        "",
    ]
    return out


def output_checks():
    vectors = [f"v(dout{col})" for col in range(COLUMNS)]
    vectors += [f"v(xr{row}c{col}.q) v(xr{row}c{col}.qb)"
                for col in CELL_COLUMNS for row in range(ROWS)]
    out = [
        "* Output bits against the cells, 5 ns after each rising edge",
        "set supply_text = \"$&supply\"",
        "linearize " + " ".join(vectors),
        "let dt = 0.5n",
        "let supply = $supply_text",
        "let half = supply / 2",
        "let bit_errors = 0",
        "let unsettled = 0",
        "let flips = 0",
        "let spread = 0",
    ]
    for col in range(COLUMNS):
        if col not in CELL_COLUMNS:
            out.append(f"compose want{col} values {column_bits(col)}")

    for col in range(COLUMNS):
        out.append(f"* column {col}")
        if col in CELL_COLUMNS:
            # Cell columns compare against the state each cell holds at the read.
            out.append(f"compose set{col} values {column_bits(col)}")
            out.append(f"let want{col} = set{col} * 0")
            for row in range(ROWS):
                out += [
                    f"let k = floor((35n + {row} * 20n) / dt + 0.5)",
                    f"let e = v(xr{row}c{col}.q)[k] - v(xr{row}c{col}.qb)[k]",
                    f"let want{col}[{row}] = e gt 0",
                    "let unsettled = unsettled + (abs(e) lt half)",
                    f"let flips = flips + (want{col}[{row}] ne set{col}[{row}])",
                ]
        out += [
            "let n = 0",
            "while n < 16",
            "  let k = floor((35n + n * 20n) / dt + 0.5)",
            f"  let d = v(dout{col})[k]",
            f"  let bit_errors = bit_errors + ((d gt half) ne want{col}[n])"
            " + (abs(d - half) lt 0.3 * supply)",
            "  let spread = max(spread, abs(d - half))",
            "  let n = n + 1",
            "end",
        ]
    out += [
        "",
        "echo bit_errors = $&bit_errors",
        "echo unsettled_cells = $&unsettled",
        "echo state_flips = $&flips",
        "echo dout_margin_v = $&spread",
    ]
    return out


def analysis():
    out = section("Analysis")
    out += [".option klu", ".tran 0.5n 340n", "", ".control"]
    out += saves()
    out += [
        "run",
        "meas tran supply find v(vddread) at=1n",
        "let half = supply / 2",
        "",
    ]
    out += phase_checks()
    out += swing_checks()
    out += glitch_and_energy()
    out += output_checks()
    out += ["rusage time", ".endc", "", ".end", ""]
    return out


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck():
    out = [
        "readpath: decoder, readout and two columns of cells over 16 reads",
        rule(),
        "* readpath.sp    read path over 16 words, with timing and energy",
        "* generated by benches/gen_readpath.py, do not edit by hand",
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
        sys.stderr.write("usage: gen_readpath.py [OUTPUT]\n")
        return 2
    target = argv[1] if len(argv) > 1 else OUTPUT
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(deck())
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
