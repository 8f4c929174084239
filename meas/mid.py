"""`mid` bench: band-pass Q, f0 and peak, Q = f0 / (-3 dB bandwidth of bp), and the low-pass DC gain.

The low-pass DC gain (the sweep's first point, 0.5 MHz) is printed first. `bp_peak_found` is 1 when |bp / iin|
has a peak inside the sweep with both -3 dB points inside it, and then f0, Q and the peak follow; it is 0 when
the response has no such peak (a part that does not filter at that code), and then they are not printed, so a
row on them finds no value there. A missing or garbled data file fails the post.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .response import NoPeak, bandpass


def main(folder):
    freq, (bp, lp) = read_wrdata(Path(folder) / "mid.dat", 2)
    emit("lp_dc_db", 20 * np.log10(lp[0]))
    try:
        f0, pk, q = bandpass(freq, bp)
    except NoPeak as err:
        print(f"mid: no band-pass peak: {err}")
        emit("bp_peak_found", 0)
        return
    emit("bp_peak_found", 1)
    emit("f0_mhz", f0 / 1e6)
    emit("q", q)
    emit("bp_peak_db", pk)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"mid: {err}")
