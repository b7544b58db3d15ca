# ---------------------------------------------------------------------------
# bench.py    figures of the array benches from their dumps
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

from . import bits
from .bits import ReadError


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def parse_row(line, number, width, kind):
    """The numbers of one line of a table, which must all be finite."""
    words = line.split()
    if len(words) != width:
        raise ReadError(f"{kind} line {number}: {len(words)} columns, expected {width}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise ReadError(f"{kind} line {number}: not a number in {line.strip()[:40]!r}") from None
    if not all(math.isfinite(value) for value in numbers):
        raise ReadError(f"{kind} line {number}: value is not finite")
    return numbers


def parse_wrdata(text, names):
    """Columns of an ngspice wrdata file as {name: (times, values)}.

    wrdata writes a time and a value column for each vector, in the order
    the vectors were named.
    """
    width = 2 * len(names)
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.split():
            continue
        numbers = parse_row(line, number, width, "wrdata")
        if times and numbers[0] < times[-1]:
            raise ReadError(f"wrdata line {number}: time runs backwards")
        times.append(numbers[0])
        for index, column in enumerate(columns):
            column.append(numbers[2 * index + 1])
    if len(times) < 2:
        raise ReadError("wrdata file holds fewer than two points")
    return {name: (times, column) for name, column in zip(names, columns)}


def first_crossing(times, values, level, rising=True, after=-math.inf):
    """Time at which the waveform first crosses a level, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    edge = "rise" if rising else "fall"
    raise ReadError(f"waveform does not {edge} through {level:.3f}")


def running_dip(times, values, start, stop):
    """Largest fall below the running peak between two times, in volts."""
    peak = -math.inf
    dip = 0.0
    seen = 0
    for time, value in zip(times, values):
        if time < start or time > stop:
            continue
        seen += 1
        peak = max(peak, value)
        dip = max(dip, peak - value)
    if seen < 2:
        raise ReadError("ramp window holds fewer than two points")
    return dip


RAIL = ("pwr", "dis", "vpuf", "wake")


def ramp_dip(rail, vdd):
    """Dip of VPUF during the Miller-controlled ramp.

    The ramp is under Miller control from DIS falling through half the
    supply after PWR rises, when HON has released the rail discharge, to
    WAKE rising. The turn-on step before it is judged on its own.
    """
    power = first_crossing(*rail["pwr"], 0.5 * vdd)
    start = first_crossing(*rail["dis"], 0.5 * vdd, rising=False, after=power)
    stop = first_crossing(*rail["wake"], 0.5 * vdd, after=start)
    return running_dip(*rail["vpuf"], start, stop)


# ---------------------------------------------------------------------------
# Readout
# ---------------------------------------------------------------------------

def parse_outputs(text, words=bits.ROWS, width=bits.COLUMNS):
    """Supply and sampled DOUT voltages from 'vdd VOLTS' and 'WORD BIT VOLTS' lines."""
    vdd, found = bits.parse_grid(text, words, width, "word bit volts", "output")
    return vdd, {position: values[0] for position, values in found.items()}


def bit_errors(cell_bits, vdd, samples, words=bits.ROWS, width=bits.COLUMNS):
    """Output bits that differ from their cells, and the smallest margin in volts.

    An output between 0.2 and 0.8 of the supply counts as an error. The
    margin is the closest approach of a sample to half the supply, signed
    negative where the sample lies on the wrong side.
    """
    bits.check_bits(cell_bits)
    if len(cell_bits) != words * width:
        raise ReadError(f"{len(cell_bits)} cell bits for {words * width} outputs")
    errors = 0
    margin = math.inf
    for word in range(words):
        for bit in range(width):
            expected = int(cell_bits[word * width + bit])
            volts = samples[word, bit]
            if bits.logic_level(volts, vdd) != expected:
                errors += 1
            signed = volts - 0.5 * vdd if expected else 0.5 * vdd - volts
            margin = min(margin, signed)
    return errors, margin


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

SUPPLIES = ("1.62", "1.80", "1.98")
TEMPERATURES = ("-40", "25", "85")


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def powerup(folder):
    reads = {name: bits.read_cells_file(os.path.join(folder, f"cells_{name}.txt"))
             for name in SUPPLIES}
    strings = {name: bits.bit_string(*reads[name]) for name in SUPPLIES}
    for name in SUPPLIES:
        figure("ones_pct", 100 * bits.ones_fraction(strings[name]))
    for name in ("1.62", "1.98"):
        figure("supply_distance_pct", 100 * bits.fractional_distance(strings[name], strings["1.80"]))
    figure("split_mv", 1e3 * bits.mean_split(reads["1.80"][1]))
    release_figures(folder, SUPPLIES)


def temperature_distances(folder):
    """Cell dumps of the three temperatures, and the distance in % of -40 and 85 C from 25 C."""
    reads = {name: bits.read_cells_file(os.path.join(folder, f"cells_{name}.txt"))
             for name in TEMPERATURES}
    strings = {name: bits.bit_string(*reads[name]) for name in TEMPERATURES}
    return reads, {name: 100 * bits.fractional_distance(strings[name], strings["25"])
                   for name in ("-40", "85")}


def read_release(path):
    """VPUF and the largest |Q - QB| of any cell, in volts, before the clamps let go."""
    words = read_text(path).split()
    if len(words) != 3 or words[0] != "release":
        raise ReadError(f"{path} must hold one line 'release VPUF SPLIT'")
    try:
        vpuf, split = float(words[1]), float(words[2])
    except ValueError:
        raise ReadError(f"{path}: not a number: {' '.join(words[1:])!r}") from None
    if not (math.isfinite(vpuf) and math.isfinite(split) and split >= 0):
        raise ReadError(f"{path}: VPUF {vpuf} and split {split} are not a rail and a magnitude")
    return vpuf, split


def temperature_releases(folder):
    """VPUF and the largest |Q - QB| at the clamp release of each temperature's power-up."""
    return {name: read_release(os.path.join(folder, f"release_{name}.txt")) for name in TEMPERATURES}


def temperature(folder):
    reads, distances = temperature_distances(folder)
    for name in ("-40", "85"):
        figure("distance_pct", distances[name])
    figure("split_mv", 1e3 * bits.mean_split(reads["25"][1]))
    release_figures(folder, TEMPERATURES)


def release_values(releases):
    """|VPUF| and the largest |Q - QB| of (VPUF, split) releases, as named figures in mV."""
    values = []
    for vpuf, split in releases:
        values += [("release_vpuf_mv", 1e3 * abs(vpuf)), ("release_split_mv", 1e3 * split)]
    return values


def release_figures(folder, names):
    """|VPUF| and the largest |Q - QB| at the clamp release of each power-up, in mV."""
    releases = [read_release(os.path.join(folder, f"release_{name}.txt")) for name in names]
    for name, value in release_values(releases):
        figure(name, value)


def uniqueness(folder):
    reads = [bits.read_cells_file(os.path.join(folder, f"cells_die{die}.txt"))
             for die in (1, 2)]
    strings = [bits.bit_string(*read) for read in reads]
    figure("between_pct", 100 * bits.fractional_distance(*strings))
    for string in strings:
        figure("ones_pct", 100 * bits.ones_fraction(string))
    figure("split_mv", 1e3 * bits.mean_split(reads[0][1]))


def discharge(folder):
    vdd, cells = bits.read_cells_file(os.path.join(folder, "cells_off.txt"))
    rail = read_text(os.path.join(folder, "rail_off.txt")).split()
    if len(rail) != 2 or rail[0] != "vpuf":
        raise ReadError("rail_off.txt must hold one line 'vpuf VOLTS'")
    try:
        vpuf = float(rail[1])
    except ValueError:
        raise ReadError(f"rail_off.txt: not a number: {rail[1]!r}") from None
    nodes = [vpuf] + [value for pair in cells.values() for value in pair]
    if not all(math.isfinite(value) for value in nodes):
        raise ReadError("residual is not a number")
    figure("residual_mv", 1e3 * max(abs(value) for value in nodes))


RESOLVED = "row column q qb lowest highest"

# ngspice echoes six significant digits, so Q - QB from the printed Q and QB
# can miss its own printed bound by a few uV.
PRINT_TOLERANCE = 1e-4


def parse_resolved(text, rows=bits.ROWS, columns=bits.COLUMNS):
    """Supply and (q, qb, lowest, highest) of every cell at the moment the array resolved.

    Q and QB are taken at that moment, and lowest and highest bound Q - QB
    from there to the last read.
    """
    vdd, found = bits.parse_grid(text, rows, columns, RESOLVED, "cell")
    for (row, column), values in found.items():
        if not all(math.isfinite(value) for value in values):
            raise ReadError(f"cell {row},{column}: value is not finite")
        q, qb, lowest, highest = values
        if not lowest - PRINT_TOLERANCE <= q - qb <= highest + PRINT_TOLERANCE:
            raise ReadError(f"cell {row},{column}: q - qb lies outside its own range")
    return vdd, found


def resolved_changes(vdd, resolved, settled):
    """Cells that change state after every cell has resolved, and the smallest |q - qb| then.

    A cell changes state when Q - QB reaches zero or the other sign between
    the moment and the last read, or when its bit at the last read differs.
    Every cell must have resolved at the moment itself.
    """
    if set(resolved) != set(settled):
        raise ReadError("the resolved and settled dumps hold different cells")
    changes = 0
    smallest = math.inf
    for position, (q, qb, lowest, highest) in sorted(resolved.items()):
        try:
            bit = bits.cell_bit(q, qb, vdd)
        except bits.UnsettledCell:
            raise ReadError(f"cell {position[0]},{position[1]} has not resolved at the moment") from None
        crossed = lowest <= 0 if bit else highest >= 0
        if crossed or bits.cell_bit(*settled[position], vdd) != bit:
            changes += 1
        smallest = min(smallest, abs(q - qb))
    return changes, smallest


def same_supply(vdd, other):
    """Two dumps of one run must give the same supply, within 1 %."""
    if not math.isclose(vdd, other, rel_tol=0.01):
        raise ReadError(f"supplies of the two dumps differ: {vdd} and {other}")


def readout(folder):
    vdd, cells = bits.read_cells_file(os.path.join(folder, "cells.txt"))
    cell_bits = bits.bit_string(vdd, cells)
    out_vdd, samples = parse_outputs(read_text(os.path.join(folder, "dout.txt")))
    same_supply(vdd, out_vdd)
    errors, margin = bit_errors(cell_bits, vdd, samples)
    figure("bit_errors", errors)
    figure("dout_margin_mv", 1e3 * margin)
    rail = parse_wrdata(read_text(os.path.join(folder, "rail.txt")), RAIL)
    figure("ramp_dip_mv", 1e3 * ramp_dip(rail, vdd))
    figure("ones_pct", 100 * bits.ones_fraction(cell_bits))
    resolved_vdd, resolved = parse_resolved(read_text(os.path.join(folder, "cells_resolved.txt")))
    same_supply(vdd, resolved_vdd)
    changes, smallest = resolved_changes(vdd, resolved, cells)
    figure("resolved_changes", changes)
    figure("resolved_split_mv", 1e3 * smallest)


def identity(folder):
    """The identity read at DOUT and the energy of the run, as the main job shows them."""
    vdd, samples = parse_outputs(read_text(os.path.join(folder, "dout.txt")))
    read = []
    for word in range(bits.ROWS):
        for bit in range(bits.COLUMNS):
            level = bits.logic_level(samples[word, bit], vdd)
            if level is None:
                raise ReadError(f"DOUT{bit} of word {word} is at {samples[word, bit]:.3f} V")
            read.append(str(level))
    string = "".join(read)
    energy = logged_figure(read_text(os.path.join(folder, "run.log")), "energy_pj")
    print(f"identity       {int(string, 2):064x}")
    print(f"ones fraction  {100 * bits.ones_fraction(string):.1f} %")
    print(f"energy         {energy:.1f} pJ")


def logged_figure(text, name):
    """The one value printed as 'name = number' in a run log."""
    values = []
    for line in text.splitlines():
        left, equals, right = line.partition("=")
        if equals and left.strip() == name:
            try:
                values.append(float(right))
            except ValueError:
                raise ReadError(f"{name} is not a number: {right.strip()!r}") from None
    if len(values) != 1:
        raise ReadError(f"run log holds {len(values)} values of {name}, expected one")
    return values[0]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReadError(f"can't read {path}: {error.strerror}") from None


def exit_status(label, action, *arguments):
    """Runs a command; a read error is printed under the label and returns 1."""
    try:
        action(*arguments)
    except ReadError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


BENCHES = {
    "powerup": powerup,
    "temperature": temperature,
    "uniqueness": uniqueness,
    "discharge": discharge,
    "readout": readout,
    "identity": identity,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.bench",
                                     description="Figures of a hakpuf bench from its dumps.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return exit_status(f"hakpuf.bench {arguments.bench}", BENCHES[arguments.bench], arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
