#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_agreement.py    writes the model agreement deck
# ---------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from hakpuf.cell import DECIDE_LEVEL, TIE_STEP  # noqa: E402

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
TEMPERATURES = (25, -40, 85)
SETTLED = "0.5*vdd"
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
            "* Copies of the gated rail and the clamp gate under the names the tables carry",
            "EVPUF vpuf 0 xmacro.vpuf 0 1",
            "ECLR  clr  0 xmacro.clr  0 1",
            "",
            "* Cells past 0.5 VDD, which ends the free power-up once every cell has resolved"]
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
           "  save vdd vpuf clr settled"]
    out += [f"  save v({net(index, 'q')}) v({net(index, 'qb')})" for index in range(CELLS)]
    out += [f"  stop when v(settled) > {last}",
            "  tran 1n 5u",
            "  let last = length(time) - 1",
            f"  if v(settled)[last] lt {last}",
            "    echo error: not every cell settled by 5 us at $celsius C",
            "    quit",
            "  end"]
    out += [f"  let d{index} = v({net(index, 'q')}) - v({net(index, 'qb')})" for index in range(CELLS)]
    out += ["  wrdata free_{$celsius}.txt v(vpuf) v(clr) $imbalance",
            "  let supply = v(vdd)[0]",
            "  echo vdd = $&supply > supply.txt",
            "",
            "* Deciding rail, from the first point of each cell past the level. |Q - QB|",
            "* only grows once past it and VPUF only rises, so the count of points at or",
            "* under the level indexes that point. The tied ramps run past the last",
            "* cell's rail, so that every cell's regeneration is weighted whole.",
            "  let railsum = 0",
            "  let railtop = 0",
            "  foreach k $cells",
            f"    let under = abs(d{{$k}}) le {DECIDE_LEVEL}",
            "    let here = v(vpuf)[mean(under) * length(under)]",
            "    let railsum = railsum + here",
            "    if here gt railtop",
            "      let railtop = here",
            "    end",
            "  end",
            f"  let rail = railsum / {CELLS}",
            f"  let top = railtop + {RAIL_MARGIN}",
            "  set top = $&top",
            "",
            "* Tie pulse from where VPUF passes the mean deciding rail",
            "  let middle = -1",
            "  meas tran middle when v(vpuf) = $&rail rise = 1",
            "  if middle lt 0",
            "    echo error: VPUF never reaches the deciding rail at $celsius C",
            "    quit",
            "  end",
            "  let rise = middle + 1n",
            "  let fall = middle + 2n",
            "  set middle = $&middle",
            "  set rise = $&rise",
            "  set fall = $&fall"]
    return out


def tied_ramp(name, pulsed):
    step, peak = f"{1e3 * TIE_STEP:g}m", f"{2e3 * TIE_STEP:g}m"
    out = ["  reset",
           "  option temp = $celsius",
           "  option method = gear"]
    if pulsed:
        out += ["  foreach k $cells",
                f"    alter vt{{$k}} dc = {step}",
                f"    alter @vt{{$k}}[pwl] = [ 0 {step} $middle {step} $rise {peak} $fall {step} ]",
                "  end"]
    out += ["  delete all",
            "  save vpuf" + (f" {net(0, 'q')} t0" if pulsed else ""),
            "  foreach k $cells",
            "    save i(vt{$k})",
            "  end",
            "  stop when v(vpuf) > $top",
            "  tran 1n 5u"]
    if pulsed:
        out += [f"  let tie = v({net(0, 'q')}) - v(t0)",
                f"  wrdata {name}_{{$celsius}}.txt v(vpuf) tie $ties"]
    else:
        out += [f"  wrdata {name}_{{$celsius}}.txt v(vpuf) $ties"]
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
    out += ["", f"* Tied ramp to {1e3 * RAIL_MARGIN:.0f} mV past the last deciding rail"]
    out += tied_ramp("tied", False)
    out += ["", "* Tied ramp with 1 mV across each tie. A 1 mV triangle on every tie, 2 ns",
            "* long, measures each cell's node capacitance where the cells decide."]
    out += tied_ramp("tied_1mv", True)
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
