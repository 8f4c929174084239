"""Band-pass response figures: centre frequency, peak and -3 dB bandwidth from sampled |H(f)|."""
import numpy as np

from .data import DataError


class NoPeak(DataError):
    """The sampled |H| has no band-pass peak: its largest sample is at an end of the sweep, or it does not fall
    by the asked level on both sides of it inside the sweep. A measured outcome (a response that does not
    filter), not a garbled file."""


def peak(freq, mag):
    """Return (f0, peak_db) of the largest sample of |H|, refined by a parabola in (log f, dB)."""
    freq = np.asarray(freq, float)
    db = 20 * np.log10(np.asarray(mag, float))
    k = int(np.argmax(db))
    if k == 0 or k == len(db) - 1:
        raise NoPeak(f"peak at the edge of the sweep ({freq[k]:.4g} Hz): widen the sweep")
    x = np.log10(freq[k - 1:k + 2])
    y = db[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return freq[k], db[k]
    xv = -b / (2 * a)
    return 10 ** (x[1] + xv), c - b * b / (4 * a)


def edges(freq, mag, level_db):
    """Return the frequencies below and above the peak where |H| in dB falls to `level_db`."""
    freq = np.asarray(freq, float)
    db = 20 * np.log10(np.asarray(mag, float))
    k = int(np.argmax(db))
    lo = np.nonzero(db[:k] < level_db)[0]
    hi = np.nonzero(db[k:] < level_db)[0]
    if len(lo) == 0 or len(hi) == 0:
        raise NoPeak(f"|H| does not fall to {level_db:.2f} dB on both sides of the peak")
    i = lo[-1]          # last sample below the level, left of the peak
    j = k + hi[0]       # first sample below the level, right of the peak
    lf = np.log10(freq)

    def cross(a, b):
        t = (level_db - db[a]) / (db[b] - db[a])
        return 10 ** (lf[a] + t * (lf[b] - lf[a]))

    return cross(i, i + 1), cross(j - 1, j)


def bandpass(freq, mag):
    """Return (f0, peak_db, q) of a band-pass response: Q = f0 / (-3 dB bandwidth)."""
    f0, pk = peak(freq, mag)
    fl, fh = edges(freq, mag, pk - 3.0103)
    return f0, pk, f0 / (fh - fl)
