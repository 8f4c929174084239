"""`compress` bench: band-pass input level at f0 for 1 dB compression, and the low-pass DC input range, per code."""
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .envelope import lockin

CODES = (0, 8, 15)
AMPS_UA = (1, 2, 4, 8, 16, 32)


def amplitude(t, x, freq, periods=3):
    """Mean lock-in amplitude over the last `periods` whole periods."""
    c, a = lockin(t, x, freq)
    keep = c >= c[-1] - (periods - 1) / freq
    return float(np.mean(a[keep]))


def compression_point(amps, gains, drop_db=1.0):
    """Input level where the gain first falls `drop_db` below the smallest input's gain (log interpolation).

    Returns (level, reached): where the gain never falls that far, the largest level with reached = False.
    """
    amps = np.asarray(amps, float)
    gains = np.asarray(gains, float)
    if len(amps) < 2 or np.any(np.diff(amps) <= 0) or np.any(gains <= 0):
        raise DataError("need two or more rising input levels with positive gains")
    rel = 20 * np.log10(gains / gains[0])
    below = np.nonzero(rel <= -drop_db)[0]
    if len(below) == 0:
        return amps[-1], False
    k = below[0]
    x0, x1 = np.log(amps[k - 1]), np.log(amps[k])
    y0, y1 = rel[k - 1], rel[k]
    return float(np.exp(x0 + (-drop_db - y0) * (x1 - x0) / (y1 - y0))), True


def dc_range(iin, ilp, drop_db=1.0):
    """Largest |DC input| about zero where the low-pass DC gain stays within drop_db of its value at 0; (range, inside)."""
    iin = np.asarray(iin, float)
    ilp = np.asarray(ilp, float)
    if len(iin) < 5 or np.any(np.diff(iin) <= 0) or not (iin[0] < 0 < iin[-1]):
        raise DataError("DC sweep must rise through zero")
    g = np.abs(np.gradient(ilp, iin))
    g0 = float(np.interp(0.0, iin, g))
    if g0 <= 0:
        raise DataError("no low-pass DC gain at zero input")
    bad = np.abs(20 * np.log10(np.maximum(g, 1e-30) / g0)) > drop_db
    lo = iin[(iin < 0) & bad]
    hi = iin[(iin > 0) & bad]
    neg = -lo.max() if len(lo) else -iin[0]
    pos = hi.min() if len(hi) else iin[-1]
    return float(min(neg, pos)), bool(len(lo) and len(hi))


def main(folder):
    folder = Path(folder)
    for code in CODES:
        f0_file = folder / f"compress_f0_c{code}.txt"
        if not f0_file.is_file():
            raise DataError(f"{f0_file}: no such file")
        try:
            f0 = float(f0_file.read_text().split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{f0_file}: no frequency in it") from None
        gains = []
        for a in AMPS_UA:
            t, (ibp,) = read_wrdata(folder / f"compress_c{code}_a{a}.dat", 1)
            gains.append(amplitude(t, ibp, f0) / (a * 1e-6))
        level, reached = compression_point(AMPS_UA, gains)
        if not reached:
            print(f"note: code {code}: the band-pass gain at f0 stays within 1 dB up to {AMPS_UA[-1]} uA; "
                  f"p1db_c{code}_ua is that level, a lower bound")
        emit(f"f0_c{code}_mhz", f0 / 1e6)
        emit(f"gain_small_c{code}_db", 20 * np.log10(gains[0]))
        emit(f"p1db_c{code}_ua", level)
        iin, (ilp,) = read_wrdata(folder / f"compress_dc_c{code}.dat", 1)
        span, inside = dc_range(iin, ilp)
        if not inside:
            print(f"note: code {code}: the low-pass DC gain holds to the end of the sweep on one side; "
                  f"dc_range_c{code}_ua is a lower bound there")
        emit(f"dc_range_c{code}_ua", span * 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"compress: {err}")
