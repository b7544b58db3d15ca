# ---------------------------------------------------------------------------
# checkerboard.py    writes the powered checkerboard state of the array
# ---------------------------------------------------------------------------
"""Writes benches/checkerboard.ic, the .ic lines of a powered array.

Cell (row, column) holds Q high where row + column is even. The
discharge bench starts from this state instead of a power-up.
"""

from pathlib import Path

ROWS = COLUMNS = 16


def lines(prefix="xdie.xcore"):
    yield "* checkerboard.ic    powered array in a checkerboard"
    yield "* written by benches/checkerboard.py, do not edit"
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("q", "qb") if (row + column) % 2 == 0 else ("qb", "q")
            cell = f"{prefix}.xr{row}c{column}"
            yield f".ic v({cell}.{high})={{vdd}} v({cell}.{low})=0"


if __name__ == "__main__":
    target = Path(__file__).with_name("checkerboard.ic")
    target.write_text("\n".join(lines()) + "\n")
