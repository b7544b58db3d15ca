#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_agreement.py    writes the model agreement deck
# ---------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from hakpuf.cell import DECIDE_LEVEL  # noqa: E402

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
TEMPERATURES = (25, -40, 85)
SETTLED = "0.6*vdd"
RAIL_MARGIN = 0.01

SOURCE = os.path.join(HERE, "temperature.sp")
OUTPUT = os.path.join(HERE, "agreement.sp")


def rule():
    return "* " + "-" * 75


def section(title):
    return ["", rule(), f"* {title}", rule(), ""]


def net(index, node):
    row, column = divmod(index, COLUMNS)
    return f"xmacro.xcore.xr{row}c{column}_{node}"


def cells():
    return " ".join(str(index) for index in range(CELLS))


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

def circuit():
    """The temperature bench's circuit lines, between its banner and its options."""
    with open(SOURCE) as handle:
        lines = handle.read().splitlines()
    rules = [index for index, line in enumerate(lines) if line == rule()]
    if len(rules) < 2 or ".option klu" not in lines:
        raise SystemExit(f"{SOURCE}: no banner or no '.option klu' line")
    body = lines[rules[1] + 1:lines.index(".option klu")]
    while body and not body[0].strip():
        body.pop(0)
    while body and not body[-1].strip():
        body.pop()
    return body


def counter(name, node, level):
    terms = [f"u(abs(v({net(index, 'q')}) - v({net(index, 'qb')})) - {level})"
             for index in range(CELLS)]
    lines = [f"{name} {node} 0 V = {terms[0]}"]
    lines += [f"+ + {term}" for term in terms[1:]]
    return lines


def probes():
    out = section("Ties, rail copies and counters, after every device")
    out += ["* Nothing here draws mismatch, and placed after the macro it leaves the",
            "* draw of the temperature bench unchanged. Each tie is a zero-volt probe",
            "* in series with RT, 1 ohm when tied; the control block raises every RT",
            "* to 1 Tohm for the free power-ups.",
            ""]
    out += [f"VT{index} {net(index, 'q')} t{index} 0" for index in range(CELLS)]
    out += [""]
    out += [f"RT{index} t{index} {net(index, 'qb')} 1" for index in range(CELLS)]
    out += ["",
            "* Copies of the gated rail and DIS under the names the tables carry",
            "EVPUF vpuf 0 xmacro.vpuf 0 1",
            "EDIS  dis  0 xmacro.dis  0 1",
            "",
            "* Cells past 0.6 VDD, which ends the free power-up with every bit readable"]
    out += counter("BSET", "settled", "{settle}")
    return out


# ---------------------------------------------------------------------------
# Control
# ---------------------------------------------------------------------------

def free_powerup():
    last = CELLS - 0.5
    out = ["* Free power-up until every cell has settled, as the temperature bench runs it",
           "  reset",
           "  option temp = $celsius",
           "  option method = trap",
           "  foreach k $cells",
           "    alter rt{$k} = 1e12",
           "  end",
           "  delete all",
           "  save vdd vpuf dis settled"]
    out += [f"  save v({net(index, 'q')}) v({net(index, 'qb')})" for index in range(CELLS)]
    out += [f"  stop when v(settled) > {last}",
            "  tran 1n 5u",
            "  let last = length(time) - 1",
            f"  if v(settled)[last] lt {last}",
            "    echo error: not every cell settled by 5 us at $celsius C",
            "    quit",
            "  end"]
    out += [f"  let d{index} = v({net(index, 'q')}) - v({net(index, 'qb')})" for index in range(CELLS)]
    out += ["  wrdata free_{$celsius}.txt v(vpuf) v(dis) $imbalance",
            "  let supply = v(vdd)[0]",
            "  echo vdd = $&supply > supply.txt",
            "",
            "* Deciding rail, from the first point of each cell past the level. |Q - QB|",
            "* only grows once past it and VPUF only rises, so the count of points at or",
            "* under the level indexes that point, and the mean lies at or above the",
            "* interpolated one that the offsets are taken at.",
            "  let railsum = 0",
            "  foreach k $cells",
            f"    let under = abs(d{{$k}}) le {DECIDE_LEVEL}",
            "    let railsum = railsum + v(vpuf)[mean(under) * length(under)]",
            "  end",
            f"  let top = railsum / {CELLS} + {RAIL_MARGIN}",
            "  set top = $&top"]
    return out


def tied_ramp(name, step):
    out = ["  reset",
           "  option temp = $celsius",
           "  option method = gear"]
    if step:
        out += ["  foreach k $cells",
                f"    alter vt{{$k}} dc = {step}",
                "  end"]
    out += ["  delete all",
            "  save vpuf",
            "  foreach k $cells",
            "    save i(vt{$k})",
            "  end",
            "  stop when v(vpuf) > $top",
            "  tran 1n 5u",
            f"  wrdata {name}_{{$celsius}}.txt v(vpuf) $ties"]
    return out


def control():
    out = section("Power-ups at each temperature")
    out += [".option klu",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"set cells = ( {cells()} )",
            "set imbalance = ( )",
            "set ties = ( )",
            "foreach k $cells",
            "  set imbalance = ( $imbalance d{$k} )",
            "  set ties = ( $ties i(vt{$k}) )",
            "end",
            "",
            "* reset drops the temperature and the altered ties and keeps the mismatch",
            "* draw; delete all drops the stop condition and the save list. The free",
            "* power-ups keep the trapezoidal rule of the temperature bench, so that they",
            "* give its bits. The tied ramps use gear, because trapezoidal ringing of the",
            "* node currents swamps the tie conductance (doc/failures.rst).",
            f"foreach celsius {' '.join(str(celsius) for celsius in TEMPERATURES)}",
            ""]
    out += free_powerup()
    out += ["", f"* Tied ramp to {1e3 * RAIL_MARGIN:.0f} mV past the deciding rail"]
    out += tied_ramp("tied", None)
    out += ["", "* Tied ramp with 1 mV across each tie"]
    out += tied_ramp("tied_1mv", "1m")
    out += ["end",
            ".endc",
            "",
            ".end"]
    return out


def deck():
    out = ["hakpuf model offsets against the array's power-ups at three temperatures",
           rule(),
           "* agreement.sp    tied and free power-ups at three temperatures",
           "* generated by benches/gen_agreement.py, do not edit by hand",
           rule(),
           "",
           ".param settle = {" + SETTLED + "}",
           ""]
    out += circuit()
    out += probes()
    out += control()
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: gen_agreement.py [OUTPUT]\n")
        return 2
    target = argv[1] if len(argv) > 1 else OUTPUT
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(deck())
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
