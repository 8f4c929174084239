"""`tune` bench: band-pass centre at each of the 16 codes, and its departure from the line through the ends."""
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .response import peak

CODES = range(16)


def line_error_pct(f0):
    """Largest departure, in % of the line's value, from the straight line through the first and last points."""
    f0 = np.asarray(f0, float)
    if len(f0) < 3 or np.any(f0 <= 0):
        raise DataError("need three or more positive centre frequencies")
    n = np.arange(len(f0))
    line = f0[0] + (f0[-1] - f0[0]) * n / (len(f0) - 1)
    if np.any(line <= 0):
        raise DataError("the line through the ends is not positive at every code")
    return float(np.max(np.abs(f0 - line) / line) * 100)


def main(folder):
    folder = Path(folder)
    f0 = []
    for code in CODES:
        freq, (mag,) = read_wrdata(folder / f"tune_c{code}.dat", 1)
        f, _ = peak(freq, mag)
        f0.append(f)
        emit(f"f0_c{code}_mhz", f / 1e6)
    emit("f0_lo_mhz", f0[0] / 1e6)
    emit("f0_hi_mhz", f0[-1] / 1e6)
    emit("lin_err_pct", line_error_pct(f0))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"tune: {err}")
