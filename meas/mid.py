"""`mid` bench: band-pass Q at mid code, Q = f0 / (-3 dB bandwidth of bp)."""
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .response import bandpass


def main(folder):
    freq, (bp, lp) = read_wrdata(Path(folder) / "mid.dat", 2)
    f0, pk, q = bandpass(freq, bp)
    emit("f0_mhz", f0 / 1e6)
    emit("q", q)
    emit("bp_peak_db", pk)
    emit("lp_dc_db", 20 * np.log10(lp[0]))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"mid: {err}")
