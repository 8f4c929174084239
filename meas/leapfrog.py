"""`leapfrog` bench: -3 dB frequency, peaking and attenuation at twice the cut-off of the sixth-order low-pass.

For each code the deck writes |lp / iin| against frequency (leapfrog_cN.dat). The sweep is coarse (20 points a
decade, to keep the bench short), so |H| in dB is interpolated by a cubic spline in log f, then read on a fine
grid. The reference is the first sample of the sweep, which must lie a decade or more below the cut-off (a
sixth-order Butterworth is 1e-12 dB off its DC gain there).
- f3db: the first frequency where |H| falls 3.01 dB below the reference.
- ripple: the largest rise of |H| above the reference in the passband (up to f3db): the prototype is a Butterworth,
  monotonic, so its peak-to-valley in the passband is its peaking above DC, 0 dB for the ideal filter.
- droop: the fall below the reference at half the cut-off (0.001 dB for the ideal filter): the integrators' losses.
- att2: the reference over |H| at twice f3db, in dB (36.1 dB for the ideal filter).
A run whose log (run.log, when the folder holds one) shows an operating point that fell back to a transient is
refused: ngspice does so silently, and the AC would then rest on that op.
"""
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .data import DataError, emit, read_wrdata

CODES = (0, 8, 15)
LEVEL_DB = 10 * np.log10(2)     # 3.0103 dB
FINE = 2000                     # grid points a decade for the spline's read-out


def lowpass(freq, mag):
    """Return dict(dc_db, f3db, ripple_db, droop_db, att2_db) of a low-pass |H(f)| sampled on a rising scale."""
    freq = np.asarray(freq, float)
    mag = np.asarray(mag, float)
    if len(freq) < 4 or np.any(freq <= 0) or np.any(mag <= 0):
        raise DataError("need four or more points of positive frequency and magnitude")
    lf = np.log10(freq)
    db = 20 * np.log10(mag)
    ref = db[0]
    below = np.nonzero(db < ref - LEVEL_DB)[0]
    if len(below) == 0:
        raise DataError("|H| does not fall 3 dB below its value at the start of the sweep")
    spline = CubicSpline(lf, db)
    j = below[0]
    # the crossing lies between samples j - 1 and j: the spline's root there, by bisection on the fine grid
    grid = np.linspace(lf[j - 1], lf[j], max(int((lf[j] - lf[j - 1]) * FINE), 8) + 1)
    vals = spline(grid) - (ref - LEVEL_DB)
    k = np.nonzero(vals < 0)[0][0]
    a, b = grid[k - 1], grid[k]
    for _ in range(50):
        m = 0.5 * (a + b)
        if spline(m) - (ref - LEVEL_DB) > 0:
            a = m
        else:
            b = m
    f3 = 10 ** (0.5 * (a + b))
    if f3 < 10 * freq[0]:
        raise DataError(f"the sweep starts at {freq[0]:.4g} Hz, less than a decade below the cut-off {f3:.4g} Hz")
    f2 = 2 * f3
    if f2 > freq[-1]:
        raise DataError(f"the sweep ends at {freq[-1]:.4g} Hz, below twice the cut-off ({f2:.4g} Hz)")
    lf3 = np.log10(f3)
    band = np.linspace(lf[0], lf3, max(int((lf3 - lf[0]) * FINE), 8) + 1)
    peak = max(float(np.max(spline(band))), float(np.max(db[:j])))
    return {
        "dc_db": float(ref),
        "f3db": float(f3),
        "ripple_db": max(peak - ref, 0.0),
        "droop_db": float(ref - spline(lf3 - np.log10(2))),
        "att2_db": float(ref - spline(np.log10(f2))),
    }


def check_log(path):
    """Refuse a run whose ngspice log shows a failed operating point or an error."""
    path = Path(path)
    if not path.is_file():
        return
    for num, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if "Transient op started" in line or "Error:" in line:
            raise DataError(f"{path}:{num}: {line.strip()}")


def main(folder):
    folder = Path(folder)
    check_log(folder / "run.log")
    res = {}
    for code in CODES:
        freq, (mag,) = read_wrdata(folder / f"leapfrog_c{code}.dat", 1)
        r = lowpass(freq, mag)
        res[code] = r
        emit(f"dc_c{code}_db", r["dc_db"])
        emit(f"f3db_c{code}_mhz", r["f3db"] / 1e6)
        emit(f"ripple_c{code}_db", r["ripple_db"])
        emit(f"droop_c{code}_db", r["droop_db"])
        emit(f"att2_c{code}_db", r["att2_db"])
    emit("ripple_max_db", max(r["ripple_db"] for r in res.values()))
    emit("droop_max_db", max(r["droop_db"] for r in res.values()))
    emit("att2_min_db", min(r["att2_db"] for r in res.values()))
    emit("f3db_span", res[15]["f3db"] / res[0]["f3db"])


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"leapfrog: {err}")
