# ---------------------------------------------------------------------------
# __init__.py    hakpuf bit strings, distances and bench figures
# ---------------------------------------------------------------------------

from .bits import (ReadError, UnsettledCell, bit_string, cell_bit, fractional_distance,
                   hamming_distance, ones_fraction, parse_cells)

__all__ = ["ReadError", "UnsettledCell", "bit_string", "cell_bit", "fractional_distance",
           "hamming_distance", "ones_fraction", "parse_cells"]
