# ---------------------------------------------------------------------------
# bits.py    settled cell states, bit strings and distances
# ---------------------------------------------------------------------------

import math

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS


class ReadError(ValueError):
    """A dump, a bit string or a cell state that can't be read as asked."""


class UnsettledCell(ReadError):
    """A cell whose storage nodes are within half a supply of balance."""


# ---------------------------------------------------------------------------
# Single cells
# ---------------------------------------------------------------------------

def cell_bit(q, qb, vdd):
    """1 when Q exceeds QB by half the supply, 0 for the reverse."""
    if not (math.isfinite(q) and math.isfinite(qb)):
        raise ReadError(f"storage node is not a number: q={q} qb={qb}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ReadError(f"supply must be a positive number, got {vdd}")
    split = q - qb
    if split > 0.5 * vdd:
        return 1
    if split < -0.5 * vdd:
        return 0
    raise UnsettledCell(f"cell not settled: q - qb = {split * 1e3:.1f} mV at vdd = {vdd} V")


def logic_level(value, vdd):
    """A digital output read at 0.2 and 0.8 of the supply; None in between."""
    if not math.isfinite(value):
        raise ReadError(f"output is not a number: {value}")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


# ---------------------------------------------------------------------------
# Bit strings
# ---------------------------------------------------------------------------

def check_bits(bits):
    """The string itself, if it holds only 0 and 1 and is not empty."""
    if not isinstance(bits, str):
        raise ReadError(f"a bit string must be str, got {type(bits).__name__}")
    if not bits:
        raise ReadError("empty bit string")
    stray = set(bits) - {"0", "1"}
    if stray:
        raise ReadError(f"bit string holds {''.join(sorted(stray))!r}, not only 0 and 1")
    return bits


def ones_fraction(bits):
    check_bits(bits)
    return bits.count("1") / len(bits)


def hamming_distance(first, second):
    check_bits(first)
    check_bits(second)
    if len(first) != len(second):
        raise ReadError(f"bit strings differ in length: {len(first)} and {len(second)}")
    return sum(a != b for a, b in zip(first, second))


def fractional_distance(first, second):
    return hamming_distance(first, second) / len(first)


# ---------------------------------------------------------------------------
# Array dumps
# ---------------------------------------------------------------------------

def parse_grid(text, rows, columns, layout, kind):
    """Supply and per-position values of a 'vdd VOLTS' plus 'ROW COLUMN VALUES' dump.

    Each line other than the vdd line holds a row, a column and as many
    numbers as the layout names after them; lines starting with '#' are
    comments. Every position must appear exactly once.
    """
    vdd = None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "vdd" and len(words) == 2:
                if vdd is not None:
                    raise ReadError("second vdd line")
                vdd = float(words[1])
                continue
            if len(words) != len(layout.split()):
                raise ReadError(f"expected '{layout}', got {line.strip()!r}")
            row, column = int(words[0]), int(words[1])
            values = tuple(float(word) for word in words[2:])
        except ValueError as error:
            raise ReadError(f"line {number}: {error}") from None
        if not (0 <= row < rows and 0 <= column < columns):
            raise ReadError(f"line {number}: {kind} {row},{column} is outside the array")
        if (row, column) in found:
            raise ReadError(f"line {number}: {kind} {row},{column} appears twice")
        found[row, column] = values
    if vdd is None:
        raise ReadError(f"{kind} dump has no vdd line")
    missing = rows * columns - len(found)
    if missing:
        raise ReadError(f"{kind} dump lacks {missing} of {rows * columns} {kind}s")
    return vdd, found


def parse_cells(text, rows=ROWS, columns=COLUMNS):
    """Supply and (q, qb) of every cell from a dump written by a bench."""
    return parse_grid(text, rows, columns, "row column q qb", "cell")


def bit_string(vdd, cells, rows=ROWS, columns=COLUMNS):
    """Bits in read order: word 0 bit 0 first, bit index fastest."""
    bits = []
    for row in range(rows):
        for column in range(columns):
            q, qb = cells[row, column]
            try:
                bits.append(str(cell_bit(q, qb, vdd)))
            except UnsettledCell as error:
                raise UnsettledCell(f"cell {row},{column}: {error}") from None
    return "".join(bits)


def mean_split(cells):
    """Mean |q - qb| over the array, in volts."""
    return sum(abs(q - qb) for q, qb in cells.values()) / len(cells)


def read_cells_file(path, rows=ROWS, columns=COLUMNS):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReadError(f"can't read {path}: {error.strerror}") from None
    try:
        return parse_cells(text, rows, columns)
    except ReadError as error:
        raise ReadError(f"{path}: {error}") from None
