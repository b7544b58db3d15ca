# ---------------------------------------------------------------------------
# system.py    sequencer RTL and macro in one system run
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys

from . import bits
from .bench import bit_errors, exit_status, figure, logged_figure, parse_outputs, read_text
from .bits import ReadError
from .cell import simulate

TOP = "hakpuf_seq_cosim"
SOURCES = ("tb/hakpuf_seq_cosim.sv", "rtl/hakpuf_seq.sv")
MACRO = "cells/hakpuf.spice"
DECK = "benches/system.sp"
COUNT_BITS = 9
FLAGS = ("id_valid", "health_fail", "wake_timeout") + tuple(f"ones{k}" for k in range(COUNT_BITS))
DECK_FIGURES = ("energy_pj", "wake_us", "pwr_high_us", "launch_ns")


# ---------------------------------------------------------------------------
# Sequencer outputs
# ---------------------------------------------------------------------------

def parse_flags(text, names=FLAGS):
    """Logic levels of the named outputs from 'vdd VOLTS' and 'NAME VOLTS' lines."""
    vdd = None
    volts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReadError(f"flags line {number}: expected 'name volts', got {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ReadError(f"flags line {number}: not a number in {line.strip()!r}") from None
        if fields[0] == "vdd":
            if vdd is not None:
                raise ReadError("second vdd line")
            vdd = value
            continue
        if fields[0] not in names:
            raise ReadError(f"flags line {number}: unknown output {fields[0]!r}")
        if fields[0] in volts:
            raise ReadError(f"flags line {number}: {fields[0]} appears twice")
        volts[fields[0]] = value
    if vdd is None:
        raise ReadError("flags dump has no vdd line")
    missing = [name for name in names if name not in volts]
    if missing:
        raise ReadError(f"flags dump lacks {', '.join(missing)}")
    levels = {}
    for name, value in volts.items():
        level = bits.logic_level(value, vdd)
        if level is None:
            raise ReadError(f"{name} is at {value:.3f} V, neither 0 nor 1")
        levels[name] = level
    return vdd, levels


def ones_count(levels, width=COUNT_BITS):
    """The sequencer's ones count from its bits ones0 (least significant) upwards."""
    return sum(levels[f"ones{k}"] << k for k in range(width))


def id_string(vdd, samples, words=bits.ROWS, width=bits.COLUMNS):
    """The sequencer's identity in read order; an undecided level fails."""
    read = []
    for word in range(words):
        for bit in range(width):
            level = bits.logic_level(samples[word, bit], vdd)
            if level is None:
                raise ReadError(f"id bit {bit} of word {word} is at {samples[word, bit]:.3f} V")
            read.append(str(level))
    return "".join(read)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folder):
    """Bit errors of the sequencer's identity against the settled cells, and its flags."""
    vdd, cells = bits.read_cells_file(os.path.join(folder, "cells.txt"))
    cell_bits = bits.bit_string(vdd, cells)
    id_vdd, samples = parse_outputs(read_text(os.path.join(folder, "ids.txt")))
    flag_vdd, levels = parse_flags(read_text(os.path.join(folder, "flags.txt")))
    if not (abs(id_vdd - vdd) <= 0.01 * vdd and abs(flag_vdd - vdd) <= 0.01 * vdd):
        raise ReadError(f"supplies of the dumps differ: {vdd}, {id_vdd} and {flag_vdd}")
    if levels["wake_timeout"]:
        raise ReadError("the sequencer timed out waiting for WAKE")
    if not levels["id_valid"]:
        raise ReadError("the sequencer ended the run without a valid identity")

    errors, _ = bit_errors(cell_bits, vdd, samples)
    count = ones_count(levels)
    id_ones = id_string(vdd, samples).count("1")
    figure("bit_errors", errors)
    figure("health_fail", levels["health_fail"])
    figure("ones_count", count)
    figure("count_errors", abs(count - id_ones))
    figure("ones_pct", 100 * bits.ones_fraction(cell_bits))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def compile_sequencer(folder, root="."):
    """The sequencer and its port shim, compiled for the Icarus shim of d_cosim."""
    output = os.path.join(folder, f"{TOP}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", output, "-s", TOP,
               *(os.path.join(root, source) for source in SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ReadError(f"can't run iverilog: {error.strerror}") from None
    if result.returncode != 0 or not os.path.isfile(output):
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ReadError(f"iverilog failed: {message[0] if message else result.returncode}")
    return output


def run(folder, root="."):
    compile_sequencer(folder, root)
    log = simulate(folder, "system", os.path.join(root, DECK),
                   includes=[os.path.join(root, MACRO)])
    for name in DECK_FIGURES:
        figure(name, logged_figure(log, name))
    figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.system",
                                     description="System run of the sequencer RTL with the macro.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--figures-only", action="store_true",
                        help="read the dumps of a finished run without simulating")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    action = figures if arguments.figures_only else run
    return exit_status("hakpuf.system", action, os.path.abspath(arguments.folder))


if __name__ == "__main__":
    sys.exit(main())
