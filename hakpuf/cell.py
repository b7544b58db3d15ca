# ---------------------------------------------------------------------------
# cell.py    tied-ramp offsets, cell noise and their ratio
# ---------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys

import numpy as np

from . import bits
from .bench import exit_status, first_crossing, figure, parse_row, read_text
from .bits import ReadError

DECIDE_LEVEL = 0.05
TIE_STEP = 1e-3
RELEASE_SHARE = 0.05
PULSE_GUARD = 1e-9
PULSE_TOLERANCE = 1e-3
MATCH_SPAN = (0.1, 0.95)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def parse_table(text, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    The header must name the scale and then exactly the given vectors.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ReadError("table is empty")
    header = lines[0].split()
    expected = ["time"] + list(names)
    if header != expected:
        raise ReadError(f"table header {header[:4]}... does not match {expected[:4]}...")
    width = len(expected)
    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], start=2):
        numbers = parse_row(line, number, width, "table")
        if columns[0] and numbers[0] <= columns[0][-1]:
            raise ReadError(f"table line {number}: time does not increase")
        for column, value in zip(columns, numbers):
            column.append(value)
    if len(columns[0]) < 2:
        raise ReadError("table holds fewer than two points")
    return dict(zip(expected, columns))


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside it."""
    if not times[0] <= when <= times[-1]:
        raise ReadError(f"time {when:.3e} s is outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def first_above(times, values, level):
    """Time at which |value| first reaches a level, linearly interpolated."""
    for index in range(1, len(times)):
        before, now = abs(values[index - 1]), abs(values[index])
        if before < level <= now:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise ReadError(f"|Q - QB| never reaches {level * 1e3:.0f} mV")


# ---------------------------------------------------------------------------
# Tied ramp
# ---------------------------------------------------------------------------

def deciding_rail(times, vpuf, imbalances, level=DECIDE_LEVEL):
    """Mean VPUF at which the free cells' |Q - QB| reaches the level."""
    rails = [value_at(times, vpuf, first_above(times, split, level)) for split in imbalances]
    if not rails:
        raise ReadError("no cells")
    return sum(rails) / len(rails)


def tie_conductances(first, second, step=TIE_STEP):
    """Tie conductance of each cell from tie currents with 0 and step across the tie."""
    if len(first) != len(second):
        raise ReadError(f"{len(first)} and {len(second)} tie currents")
    if not first:
        raise ReadError("no tie currents")
    return [(stepped - current) / step for current, stepped in zip(first, second)]


def tied_offsets(first, second, step=TIE_STEP):
    """Input-referred offsets in volts from tie currents with 0 and step across the tie.

    Positive means the cell prefers Q high (bit 1). A tie conductance that is
    not positive means the cell was not regenerating at that rail, or that the
    step drowned in the simulator's error: that cell's offset is None, which
    counts as a miss in the sign match and is left out of the spread.
    """
    return [current / conductance if conductance > 0 else None
            for current, conductance in zip(first, tie_conductances(first, second, step))]


def resolved(offsets):
    """The offsets that a positive tie conductance defines; none at all fails."""
    found = [offset for offset in offsets if offset is not None]
    if not found:
        raise ReadError("no cell has a positive tie conductance")
    return found


def clamp_release(times, clamp, vdd, share=RELEASE_SHARE):
    """Time at which the clamp gate falls through a share of the supply."""
    return first_crossing(times, clamp, share * vdd, rising=False)


def release_residues(times, release, imbalances):
    """Q - QB of each free cell at the clamp release."""
    return [value_at(times, split, release) for split in imbalances]


def decision_window(times, release, vpuf, rail):
    """Time from the clamp release to VPUF rising through the deciding rail."""
    window = first_crossing(times, vpuf, rail, after=release) - release
    if not window > 0:
        raise ReadError("VPUF reaches the deciding rail before the clamps release")
    return window


def settled_bits(imbalances, vdd):
    """Bit of each free cell from its final Q - QB; an unsettled cell fails."""
    return [bits.cell_bit(split[-1], 0.0, vdd) for split in imbalances]


def sign_match(offsets, residues, cell_bits):
    """Share of cells whose offset plus residue has the sign of the free bit."""
    if not (len(offsets) == len(residues) == len(cell_bits)) or not offsets:
        raise ReadError("offsets, residues and bits differ in number or are empty")
    matches = sum(1 for offset, residue, bit in zip(offsets, residues, cell_bits)
                  if offset is not None and (offset + residue > 0) == (bit == 1)
                  and offset + residue != 0)
    return matches / len(offsets)


def settle_lead(times, wake, imbalances, vdd):
    """WAKE rising through half the supply, less the time the last cell settles."""
    settled = max(first_above(times, split, 0.5 * vdd) for split in imbalances)
    return first_crossing(times, wake, 0.5 * vdd) - settled


def mean_sigma(values):
    if len(values) < 2:
        raise ReadError("a spread needs at least two values")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def read_supply(path):
    words = read_text(path).split()
    if len(words) != 3 or words[:2] != ["vdd", "="]:
        raise ReadError(f"{path} must hold one line 'vdd = VOLTS'")
    try:
        vdd = float(words[2])
    except ValueError:
        raise ReadError(f"{path}: not a number: {words[2]!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise ReadError(f"{path}: supply {vdd} is not positive")
    return vdd


def read_ramps(folder, free_name, tied_names, cells, free_vectors=("v(vpuf)", "v(clr)"),
               pulsed=False):
    """The free power-up table and the tied-ramp tables of a run folder.

    With pulsed set, the last tied table also carries the tie voltage.
    """
    free = parse_table(read_text(os.path.join(folder, free_name)),
                       list(free_vectors) + [f"d{index}" for index in range(cells)])
    ties = [f"i(vt{index})" for index in range(cells)]
    tied = []
    for number, name in enumerate(tied_names, start=1):
        vectors = ["v(vpuf)"] + (["tie"] if pulsed and number == len(tied_names) else []) + ties
        tied.append(parse_table(read_text(os.path.join(folder, name)), vectors))
    return free, tied


def free_decisions(free, cells, vdd):
    """Deciding rail, decision window and release residues of the free cells."""
    times = free["time"]
    imbalances = [free[f"d{index}"] for index in range(cells)]
    rail = deciding_rail(times, free["v(vpuf)"], imbalances)
    release = clamp_release(times, free["v(clr)"], vdd)
    return {
        "imbalances": imbalances,
        "rail": rail,
        "release": release,
        "release_vpuf": value_at(times, free["v(vpuf)"], release),
        "window": decision_window(times, release, free["v(vpuf)"], rail),
        "residues": release_residues(times, release, imbalances),
    }


# ---------------------------------------------------------------------------
# Offsets weighted over the regeneration
# ---------------------------------------------------------------------------

# With Q - QB = v, the tie current is I0 + g u - Cd du/dt for a tie voltage u,
# where Cd is half of each node's capacitance plus the Q-QB coupling. A free
# cell then follows dv/dt = a (v + x) with a = g / Cd and x = I0 / g, and ends
# with the sign of v0 + integral of a x exp(-integral of a), with v0 the
# residue at the clamp release. Each instant of the tied ramp after the
# release therefore counts by a exp(-integral of a) where g is positive.

def tie_pulse(times, tie, step=TIE_STEP, tolerance=PULSE_TOLERANCE):
    """First and last time of the stepped ramp at which the tie voltage leaves its step."""
    if len(times) != len(tie):
        raise ReadError(f"{len(times)} times and {len(tie)} tie voltages")
    if abs(tie[0] - step) > tolerance * step:
        raise ReadError(f"tie voltage starts at {1e3 * tie[0]:.4f} mV, not at the {1e3 * step:g} mV step")
    moved = [index for index, value in enumerate(tie) if abs(value - step) > tolerance * step]
    if not moved:
        raise ReadError("the tie voltage is never pulsed, so the node capacitance is unknown")
    if moved[-1] == len(tie) - 1:
        raise ReadError("the tie voltage pulse runs past the end of the ramp")
    return times[moved[0] - 1], times[moved[-1] + 1]


def node_capacitances(times, tie, currents):
    """Q-QB capacitance Cd of each tied cell, from its tie current during the pulse.

    Over a pulse that returns to the step, the slow terms I0 and g u leave
    almost nothing in the sum of I du, so Cd = -sum(I du) / sum(du^2 / dt).
    Each interval takes the current at its end, as the implicit integrator
    does, so the edges of the pulse are not smeared.
    """
    times = np.asarray(times, dtype=float)
    tie = np.asarray(tie, dtype=float)
    steps = np.diff(tie)
    energy = float(np.sum(steps ** 2 / np.diff(times)))
    if not energy > 0:
        raise ReadError("the tie voltage never moves, so the node capacitance is unknown")
    found = []
    for index, current in enumerate(currents):
        current = np.asarray(current, dtype=float)
        if current.shape != tie.shape:
            raise ReadError(f"cell {index}: {len(current)} tie currents and {len(tie)} tie voltages")
        capacitance = -float(np.sum(current[1:] * steps)) / energy
        if not capacitance > 0:
            raise ReadError(f"cell {index}: node capacitance {1e15 * capacitance:.3f} fF is not positive")
        found.append(capacitance)
    return found


def patched_conductance(times, conductance, start, stop):
    """Conductance with the pulse window bridged by a straight line."""
    times = np.asarray(times, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    outside = (times < start) | (times > stop)
    if outside.sum() < 2:
        raise ReadError("the pulse covers the whole tied ramp")
    return np.interp(times, times[outside], conductance[outside])


def matched_times(times, vpuf, other_times, other_vpuf, span=MATCH_SPAN):
    """Time of the other tied ramp at each time point of this one, matched by VPUF.

    Two tied ramps of one deck can drift apart by a nanosecond or more, and
    the tie current changes by up to a few pA/ns, so comparing them at equal
    time would put that slope into the conductance. Each time point where
    VPUF rises to a new height within the span of its top is matched to the
    first time the other ramp reaches that height, and the shift is held
    between and beyond those points.
    """
    times = np.asarray(times, dtype=float)
    vpuf = np.asarray(vpuf, dtype=float)
    other_times = np.asarray(other_times, dtype=float)
    other_vpuf = np.asarray(other_vpuf, dtype=float)
    if vpuf.shape != times.shape or other_vpuf.shape != other_times.shape:
        raise ReadError("each tied ramp needs one VPUF value for each time point")
    other_rise = np.maximum.accumulate(other_vpuf)
    fresh = np.concatenate(([True], np.diff(other_rise) > 0))
    heights, reached = other_rise[fresh], other_times[fresh]
    rise = np.maximum.accumulate(vpuf)
    low, high = span[0] * rise[-1], span[1] * rise[-1]
    matched = (np.concatenate(([False], np.diff(rise) > 0)) & (vpuf >= max(low, heights[0]))
               & (vpuf <= min(high, heights[-1])))
    if matched.sum() < 2:
        raise ReadError("the tied ramps share no rising part")
    shift = np.interp(vpuf[matched], heights, reached) - times[matched]
    found = times + np.interp(times, times[matched], shift)
    if not np.all(np.diff(found) > 0):
        raise ReadError("the tied ramps drift apart faster than they run")
    return found


def weighted_offset(times, vpuf, current, conductance, capacitance, begin=None):
    """Offset, rail and settled share of one cell, weighted over its regeneration.

    Only time points from begin on count. The offset is None where the
    conductance is never positive there.
    """
    times = np.asarray(times, dtype=float)
    vpuf = np.asarray(vpuf, dtype=float)
    current = np.asarray(current, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if not capacitance > 0:
        raise ReadError(f"node capacitance {capacitance} is not positive")
    if begin is not None:
        if not times[0] <= begin < times[-1]:
            raise ReadError(f"weighting start {begin:.3e} s is outside the tied ramp")
        later = times > begin
        vpuf, current, conductance = (np.concatenate(([np.interp(begin, times, values)], values[later]))
                                      for values in (vpuf, current, conductance))
        times = np.concatenate(([begin], times[later]))
    regenerating = conductance > 0
    rate = np.where(regenerating, conductance, 0.0) / capacitance
    widths = np.diff(times)
    gained = np.concatenate(([0.0], np.cumsum(0.5 * widths * (rate[1:] + rate[:-1]))))
    decay = np.exp(-gained)

    def integral(values):
        return float(np.sum(0.5 * widths * (values[1:] + values[:-1])))

    settled = integral(rate * decay)
    if not settled > 0:
        return None, None, 0.0
    pulled = integral(np.where(regenerating, current, 0.0) * decay / capacitance)
    rail = integral(rate * decay * vpuf)
    return pulled / settled, rail / settled, float(-np.expm1(-gained[-1]))


def weighted_decisions(free, tied, cells, vdd, step=TIE_STEP):
    """Deciding rail and residues of the free cells, with offsets weighted over
    the regeneration of the tied ones and each cell's node capacitance.

    The stepped table is put on the time points of the unstepped one at equal
    VPUF, and the weighting starts at the VPUF of the clamp release. The
    stepped table carries a pulse of the tie voltage, from which each cell's
    capacitance is measured, and its conductance is bridged over the pulse.
    """
    run = free_decisions(free, cells, vdd)
    base, stepped = tied
    times = np.asarray(base["time"], dtype=float)
    matched = matched_times(times, base["v(vpuf)"], stepped["time"], stepped["v(vpuf)"])
    keep = matched <= stepped["time"][-1]
    if keep.sum() < 2:
        raise ReadError("the stepped ramp ends before the unstepped one starts")
    times, matched = times[keep], matched[keep]
    vpuf = np.asarray(base["v(vpuf)"], dtype=float)[keep]
    start, stop = (float(np.interp(when, matched, times))
                   for when in tie_pulse(stepped["time"], stepped["tie"], step))

    # The weighting starts where the free cells' clamps release, because the
    # release residue stands for everything before it. The tie currents swing
    # fast as CLR falls, so even a fraction of a nanosecond between the tied
    # ramps there reads as a large false conductance.
    begin = first_crossing(list(times), list(vpuf), run["release_vpuf"])
    currents = [stepped[f"i(vt{index})"] for index in range(cells)]
    capacitances = node_capacitances(stepped["time"], stepped["tie"], currents)

    offsets, rails, settled, rail_offsets, conductances = [], [], [], [], []
    when = first_crossing(list(times), list(vpuf), run["rail"])
    for index in range(cells):
        current = np.asarray(base[f"i(vt{index})"], dtype=float)[keep]
        moved = np.interp(matched, stepped["time"], currents[index])
        conductance = patched_conductance(times, (moved - current) / step, start, stop + PULSE_GUARD)
        offset, rail, share = weighted_offset(times, vpuf, current, conductance, capacitances[index],
                                              begin)
        offsets.append(offset)
        rails.append(rail)
        settled.append(share)
        at_rail = float(np.interp(when, times, conductance))
        conductances.append(at_rail)
        rail_offsets.append(float(np.interp(when, times, current)) / at_rail if at_rail > 0 else None)
    found = [rail for rail in rails if rail is not None]
    if not found:
        raise ReadError("no cell has a positive tie conductance")
    run.update(offsets=offsets, rail_offsets=rail_offsets, conductances=conductances,
               capacitances=capacitances, settled=settled,
               weighted_rail=sum(found) / len(found))
    return run


def ramp_figures(folder, cells=64):
    """Figures of the tied-ramp bench from its three tables."""
    vdd = read_supply(os.path.join(folder, "supply.txt"))
    free, tied = read_ramps(folder, "free.txt", ("tied.txt", "tied_1mv.txt"), cells,
                            ("v(vpuf)", "v(clr)", "v(wake)"), pulsed=True)
    run = weighted_decisions(free, tied, cells, vdd)
    offsets, residues, conductances = run["offsets"], run["residues"], run["conductances"]
    cell_bits = settled_bits(run["imbalances"], vdd)

    mean, sigma = mean_sigma(resolved(offsets))
    _, residue_sigma = mean_sigma(residues)
    return {
        "sign_match_pct": 100 * sign_match(offsets, residues, cell_bits),
        "rail_sign_match_pct": 100 * sign_match(run["rail_offsets"], residues, cell_bits),
        "tied_sign_match_pct": 100 * sign_match(offsets, [0.0] * len(offsets), cell_bits),
        "offset_sigma_mv": 1e3 * sigma,
        "offset_mean_mv": 1e3 * mean,
        "residue_sigma_mv": 1e3 * residue_sigma,
        "ones_pct": 100 * sum(cell_bits) / len(cell_bits),
        "deciding_rail_v": run["rail"],
        "decision_window_ns": 1e9 * run["window"],
        "tie_conductance_us": 1e6 * sum(conductances) / len(conductances),
        "unresolved_cells": sum(1 for offset in offsets if offset is None),
        "settle_lead_ns": 1e9 * settle_lead(free["time"], free["v(wake)"], run["imbalances"], vdd),
    }


def ramp(folder):
    for name, value in ramp_figures(folder).items():
        figure(name, value)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def offset_to_noise(sigma, regeneration, reset):
    """Offset spread over the regeneration and reset noise in quadrature."""
    for name, value in (("offset sigma", sigma), ("regeneration noise", regeneration),
                        ("reset noise", reset)):
        if not (math.isfinite(value) and value >= 0):
            raise ReadError(f"{name} {value} is not a non-negative number")
    total = math.hypot(regeneration, reset)
    if total == 0:
        raise ReadError("total noise is zero")
    return sigma / total


# ---------------------------------------------------------------------------
# Command bench: tied ramp, then noise at its deciding rail
# ---------------------------------------------------------------------------

def logged_figures(text):
    """Every 'name = number' line of a run log, as {name: [values]}."""
    values = {}
    for line in text.splitlines():
        left, equals, right = line.partition("=")
        name = left.strip()
        if not equals or not name.isidentifier():
            continue
        try:
            values.setdefault(name, []).append(float(right))
        except ValueError:
            continue
    return values


def one_figure(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise ReadError(f"run log holds {len(found)} values of {name}, expected one")
    return found[0]


# ---------------------------------------------------------------------------
# Wiring loads of the drawn core
# ---------------------------------------------------------------------------

# ngspice's scale suffixes, longest first so that "meg" is not read as "m"
SCALES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
          ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_value(word):
    """A SPICE number such as 4.883e-17, 72.8f or 1.2p, in SI units."""
    text = word.lower()
    for suffix, scale in SCALES:
        if text.endswith(suffix):
            text, factor = text[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        value = float(text) * factor
    except ValueError:
        raise ReadError(f"{word!r} is not a SPICE number") from None
    if not math.isfinite(value):
        raise ReadError(f"{word!r} is not finite")
    return value


def subckt_lines(text, name):
    """Lines of one .subckt of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise ReadError(f"the netlist defines {name} twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            if not body:
                raise ReadError(f"{name} is empty")
        elif inside:
            body.append(words)
    if inside:
        raise ReadError(f"{name} has no .ends")
    if not body:
        raise ReadError(f"the netlist has no subcircuit {name}")
    return body


def wiring_loads(text, nets, cell="hakpuf_core"):
    """Extracted wiring capacitance of some nets of a cell, in F.

    Gives, for each net, its capacitance to every net outside the list (to
    be lumped to ground), and, for each pair of listed nets, the coupling
    between them, keyed (first, second) in the order of the list. Device
    capacitance stays with the devices. A net with no wiring capacitor
    fails: the netlist is then not an extraction of the drawn cell.
    """
    wanted = [net.lower() for net in nets]
    if len(set(wanted)) != len(wanted):
        raise ReadError("a net is listed twice")
    loads = {net: 0.0 for net in wanted}
    loads.update({(a, b): 0.0 for i, a in enumerate(wanted) for b in wanted[i + 1:]})
    counted = {net: 0 for net in wanted}
    for words in subckt_lines(text, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ReadError(f"capacitor line {' '.join(words)!r} has no value")
        first, second = words[1].lower(), words[2].lower()
        value = spice_value(words[3])
        if value < 0:
            raise ReadError(f"capacitor {words[0]} is negative")
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in loads:
                counted[net] += 1
                if other not in loads:
                    loads[net] += value
        if first in loads and second in loads:
            pair = (first, second) if wanted.index(first) < wanted.index(second) else (second, first)
            loads[pair] += value
    missing = [net for net in wanted if not counted[net]]
    if missing:
        raise ReadError(f"{cell} has no wiring capacitance on {', '.join(missing)}")
    return loads


def wiring_params(path, nets, cell="hakpuf_core"):
    """'.param wire_NET' and 'wire_NET_OTHER' values for a deck, from an extracted netlist."""
    loads = wiring_loads(read_text(path), nets, cell)
    return {"wire_" + (key if isinstance(key, str) else "_".join(key)): f"{1e15 * value:.4f}f"
            for key, value in loads.items()}


def deck_text(path, replace=None):
    """Title line and body of a deck, with '.param NAME = ...' lines replaced."""
    lines = read_text(path).splitlines()
    if len(lines) < 2:
        raise ReadError(f"{path} is not a deck")
    replace = dict(replace or {})
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 3 and words[0] == ".param" and words[1] in replace and words[2] == "=":
            lines[index] = f".param {words[1]} = {replace.pop(words[1])}"
    if replace:
        raise ReadError(f"{path} has no .param line for {', '.join(sorted(replace))}")
    return lines[0], "\n".join(lines[1:]) + "\n"


def simulator_files():
    """The model header and the cell netlist that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ReadError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def simulate(folder, name, deck, replace=None, celsius=None, includes=()):
    """Runs a deck on the signoff header, netlist and further includes; returns its log.

    A temperature given here overrides the corner's, because ngspice keeps
    the last .temp line of a deck.
    """
    header, netlist = simulator_files()
    title, body = deck_text(deck, replace)
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    lines = [title] + [f".include {os.path.abspath(item)}" for item in (header, netlist, *includes)]
    with open(path, "w") as handle:
        if celsius is not None:
            lines.append(f".temp {celsius}")
        handle.write("\n".join(lines) + f"\n{body}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = read_text(log)
    failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise ReadError(f"{name} simulation failed ({failed[0] if failed else result.returncode}), see {log}")
    return text


NOISE_FIGURES = ("held_imbalance_mv", "regen_noise_mv", "reset_noise_mv", "node_cap_ff")


def ratio(folder, root="."):
    """Tied ramp, then the held cell at its deciding rail and decision window."""
    simulate(folder, "ramp", os.path.join(root, "benches", "cell_ramp.sp"))
    values = ramp_figures(folder)
    replace = {"decide": f"{values['deciding_rail_v']:.6f}",
               "window": f"{values['decision_window_ns']:.3f}n"}
    noise = logged_figures(simulate(folder, "noise", os.path.join(root, "benches", "cell_noise.sp"),
                                    replace))
    for name in NOISE_FIGURES:
        values[name] = one_figure(noise, name)
    values["offset_to_noise"] = offset_to_noise(values["offset_sigma_mv"],
                                                values["regen_noise_mv"], values["reset_noise_mv"])
    for name, value in values.items():
        figure(name, value)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.cell",
                                     description="Figures of the hakpuf cell benches.")
    parser.add_argument("bench", choices=["ramp", "ratio"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    action = ramp if arguments.bench == "ramp" else ratio
    return exit_status(f"hakpuf.cell {arguments.bench}", action, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
